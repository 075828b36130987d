.subckt sl_driver key care eval sl slb vdd vss
* key complement
xkey_up key_n key vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one nand3 input, settles in precharge
xkey_down key_n key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one nand3 input, settles in precharge

* sl gate and driver
* eval sits at the top of the stack, so with care low the inner nodes stay charged and eval sees little channel
xsl_gate_p1 sl_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, eval toggles every cycle
xsl_gate_p2 sl_n care vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as p1
xsl_gate_p3 sl_n key vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as p1
xsl_gate_n1 sl_n eval sl_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; eval last to arrive, nearest the output
xsl_gate_n2 sl_mid1 care sl_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xsl_gate_n3 sl_mid2 key vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xsl_up sl sl_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 18 mismatching rows in budget at ss
xsl_down sl sl_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast fall, precharge waits for it

* slb gate and driver
xslb_gate_p1 slb_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, eval toggles every cycle
xslb_gate_p2 slb_n care vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as p1
xslb_gate_p3 slb_n key_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as p1
xslb_gate_n1 slb_n eval slb_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; eval last to arrive, nearest the output
xslb_gate_n2 slb_mid1 care slb_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xslb_gate_n3 slb_mid2 key_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xslb_up slb slb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 18 mismatching rows in budget at ss
xslb_down slb slb_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast fall, precharge waits for it
.ends
