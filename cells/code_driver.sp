.subckt code_driver code0 code1 code2 ken_n0 ken_n1 ken_n2 vdd vss

* bit 0
xa0p a0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on the code input
xa0n a0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the code input
xb0p b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper of four to the last stage
xb0n b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper of four to the last stage
xc0p ken_n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss
xc0n ken_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss

* bit 1
xa1p a1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on the code input
xa1n a1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the code input
xb1p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper of four to the last stage
xb1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper of four to the last stage
xc1p ken_n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss
xc1n ken_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss

* bit 2
xa2p a2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on the code input
xa2n a2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the code input
xb2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper of four to the last stage
xb2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper of four to the last stage
xc2p ken_n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss
xc2n ken_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles 0.7 pF of leg gates and wire in 2 ns at ss

* wires
cw_ken_n0 ken_n0 vss 20f ; outside the drawn segments, which carry the code lines up each segment column: along the array's edge across four columns and to the driver, 130 um
cw_ken_n1 ken_n1 vss 20f ; outside the drawn segments, which carry the code lines up each segment column: along the array's edge across four columns and to the driver, 130 um
cw_ken_n2 ken_n2 vss 20f ; outside the drawn segments, which carry the code lines up each segment column: along the array's edge across four columns and to the driver, 130 um
.ends
