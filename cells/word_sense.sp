.subckt word_sense miss0 miss1 miss2 miss3 eval2_n match en vdd vdd_stage vss

* pull-down, one per segment
xn0 match miss0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls the flag within 0.5 ns at ss
xn1 match miss1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls the flag within 0.5 ns at ss
xn2 match miss2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls the flag within 0.5 ns at ss
xn3 match miss3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls the flag within 0.5 ns at ss

* pull-up stack
xp0 p0 miss0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the flag only rises in precharge
xp1 p1 miss1 p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the flag only rises in precharge
xp2 p2 miss2 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the flag only rises in precharge
xp3 match miss3 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the flag only rises in precharge

* stage gate, en = eval2 and not miss0
xen_p1 en_mid eval2_n vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three footers and the en track in 0.15 ns at ss
xen_p2 en miss0 en_mid vdd_stage sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as p1
xen_n1 en eval2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, en falls in precharge
xen_n2 en miss0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, a late miss0 only saves energy

* wires, with the word sense at the array edge beside segment 0
* segment 0 discharges in most searches and the flag in almost every one, so their wires are the short ones
cw_miss0 miss0 vss 1f
cw_miss1 miss1 vss 4f ; over segment 0, 26 um
cw_miss2 miss2 vss 8f ; two segments
cw_miss3 miss3 vss 12f ; three segments
cw_match match vss 1f
cw_en en vss 13f ; along the row to the footers of segments 1 to 3, 87 um
.ends
