.subckt stage_timer t_miss eval cal eval2_n eval2_rep_n vdd vss

* margin delay after the timing segment's miss
xdelay1_up t_late_n t_miss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, sets most of the margin
xdelay1_down t_late_n t_miss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, sets most of the margin
xdelay2_up t_late t_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; long as well, so the margin holds at ff with a slow miss edge
xdelay2_down t_late t_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long as well

* eval2 for the table rows, falls with eval
xrow_p1 eval2_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends stage 2 at the falling edge
xrow_p2 eval2_n t_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as p1
xrow_n1 eval2_n t_late row_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 stage gates and the column wire
xrow_n2 row_mid eval vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series

* eval2 for the replica rows, only while cal is high
xrep_p1 eval2_rep_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two stage gates
xrep_p2 eval2_rep_n t_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two stage gates
xrep_p3 eval2_rep_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the replicas off after calibration
xrep_n1 eval2_rep_n t_late rep_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xrep_n2 rep_mid1 eval rep_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series
xrep_n3 rep_mid2 cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series

* wires
cw_eval2_n eval2_n vss 14f ; down the word-sense column, 16 rows of 4.4 um
cw_eval2_rep_n eval2_rep_n vss 2f ; two replica rows
cw_t_miss t_miss vss 3f ; from the timing segment
.ends
