critical row: keeper calibration over codes 0 to 7, then one-bit-mismatch search at the trimmed and default codes

.include cells/tcam_row.sp

vsupply supply 0 {vdd}

* phases through 100 ohm with 150 ps edges
* the clock rises near 0.8 ns and falls at 5.8 ns, where the flags are sampled
vpre pre_source 0 pwl(0 {vdd} 1.0n {vdd} 1.15n 0)
rpre pre_source pre 100
vpre_n pre_n_source 0 pwl(0 0 1.0n 0 1.15n {vdd})
rpre_n pre_n_source pre_n 100
veval eval_source 0 pwl(0 0 1.3n 0 1.45n {vdd})
reval eval_source eval 100

* keeper code, applied in precharge by the control loop
vken0 ken_n0_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken0 ken_n0_source ken_n0 100
vken1 ken_n1_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken1 ken_n1_source ken_n1 100
vken2 ken_n2_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken2 ken_n2_source ken_n2 100

* rows 16 (R0), 17 (R1) and 0, bit lines precharged, word lines low
xrow16 0 supply supply supply supply sl0 slb0 supply supply supply supply sl1
+ slb1 supply supply supply supply sl2 slb2 supply supply supply supply sl3
+ slb3 supply supply supply supply sl4 slb4 supply supply supply supply sl5
+ slb5 supply supply supply supply sl6 slb6 supply supply supply supply sl7
+ slb7 supply supply supply supply sl8 slb8 supply supply supply supply sl9
+ slb9 supply supply supply supply sl10 slb10 supply supply supply supply sl11
+ slb11 supply supply supply supply sl12 slb12 supply supply supply supply sl13
+ slb13 supply supply supply supply sl14 slb14 supply supply supply supply sl15
+ slb15 pre pre_n ken_n0 ken_n1 ken_n2 match16 supply supply supply 0 tcam_row
xrow17 0 supply supply supply supply sl0 slb0 supply supply supply supply sl1
+ slb1 supply supply supply supply sl2 slb2 supply supply supply supply sl3
+ slb3 supply supply supply supply sl4 slb4 supply supply supply supply sl5
+ slb5 supply supply supply supply sl6 slb6 supply supply supply supply sl7
+ slb7 supply supply supply supply sl8 slb8 supply supply supply supply sl9
+ slb9 supply supply supply supply sl10 slb10 supply supply supply supply sl11
+ slb11 supply supply supply supply sl12 slb12 supply supply supply supply sl13
+ slb13 supply supply supply supply sl14 slb14 supply supply supply supply sl15
+ slb15 pre pre_n ken_n0 ken_n1 ken_n2 match17 supply supply supply 0 tcam_row
xrow0 0 supply supply supply supply sl0 slb0 supply supply supply supply sl1
+ slb1 supply supply supply supply sl2 slb2 supply supply supply supply sl3
+ slb3 supply supply supply supply sl4 slb4 supply supply supply supply sl5
+ slb5 supply supply supply supply sl6 slb6 supply supply supply supply sl7
+ slb7 supply supply supply supply sl8 slb8 supply supply supply supply sl9
+ slb9 supply supply supply supply sl10 slb10 supply supply supply supply sl11
+ slb11 supply supply supply supply sl12 slb12 supply supply supply supply sl13
+ slb13 supply supply supply supply sl14 slb14 supply supply supply supply sl15
+ slb15 pre pre_n ken_n0 ken_n1 ken_n2 match0 supply supply supply 0 tcam_row

* R0 holds the key (a6c5 hex), R1 the key with trit 3 inverted, row 0 with trit 15 inverted
.ic v(xrow16.xseg0.xc0.z)=0 v(xrow16.xseg0.xc0.z_n)={vdd} v(xrow16.xseg0.xc0.o)={vdd} v(xrow16.xseg0.xc0.o_n)=0 v(xrow16.xseg0.xc1.z)={vdd} v(xrow16.xseg0.xc1.z_n)=0 v(xrow16.xseg0.xc1.o)=0 v(xrow16.xseg0.xc1.o_n)={vdd}
.ic v(xrow16.xseg0.xc2.z)=0 v(xrow16.xseg0.xc2.z_n)={vdd} v(xrow16.xseg0.xc2.o)={vdd} v(xrow16.xseg0.xc2.o_n)=0 v(xrow16.xseg0.xc3.z)={vdd} v(xrow16.xseg0.xc3.z_n)=0 v(xrow16.xseg0.xc3.o)=0 v(xrow16.xseg0.xc3.o_n)={vdd}
.ic v(xrow16.xseg1.xc0.z)={vdd} v(xrow16.xseg1.xc0.z_n)=0 v(xrow16.xseg1.xc0.o)=0 v(xrow16.xseg1.xc0.o_n)={vdd} v(xrow16.xseg1.xc1.z)={vdd} v(xrow16.xseg1.xc1.z_n)=0 v(xrow16.xseg1.xc1.o)=0 v(xrow16.xseg1.xc1.o_n)={vdd}
.ic v(xrow16.xseg1.xc2.z)=0 v(xrow16.xseg1.xc2.z_n)={vdd} v(xrow16.xseg1.xc2.o)={vdd} v(xrow16.xseg1.xc2.o_n)=0 v(xrow16.xseg1.xc3.z)=0 v(xrow16.xseg1.xc3.z_n)={vdd} v(xrow16.xseg1.xc3.o)={vdd} v(xrow16.xseg1.xc3.o_n)=0
.ic v(xrow16.xseg2.xc0.z)={vdd} v(xrow16.xseg2.xc0.z_n)=0 v(xrow16.xseg2.xc0.o)=0 v(xrow16.xseg2.xc0.o_n)={vdd} v(xrow16.xseg2.xc1.z)=0 v(xrow16.xseg2.xc1.z_n)={vdd} v(xrow16.xseg2.xc1.o)={vdd} v(xrow16.xseg2.xc1.o_n)=0
.ic v(xrow16.xseg2.xc2.z)=0 v(xrow16.xseg2.xc2.z_n)={vdd} v(xrow16.xseg2.xc2.o)={vdd} v(xrow16.xseg2.xc2.o_n)=0 v(xrow16.xseg2.xc3.z)={vdd} v(xrow16.xseg2.xc3.z_n)=0 v(xrow16.xseg2.xc3.o)=0 v(xrow16.xseg2.xc3.o_n)={vdd}
.ic v(xrow16.xseg3.xc0.z)={vdd} v(xrow16.xseg3.xc0.z_n)=0 v(xrow16.xseg3.xc0.o)=0 v(xrow16.xseg3.xc0.o_n)={vdd} v(xrow16.xseg3.xc1.z)=0 v(xrow16.xseg3.xc1.z_n)={vdd} v(xrow16.xseg3.xc1.o)={vdd} v(xrow16.xseg3.xc1.o_n)=0
.ic v(xrow16.xseg3.xc2.z)={vdd} v(xrow16.xseg3.xc2.z_n)=0 v(xrow16.xseg3.xc2.o)=0 v(xrow16.xseg3.xc2.o_n)={vdd} v(xrow16.xseg3.xc3.z)=0 v(xrow16.xseg3.xc3.z_n)={vdd} v(xrow16.xseg3.xc3.o)={vdd} v(xrow16.xseg3.xc3.o_n)=0
.ic v(xrow17.xseg0.xc0.z)=0 v(xrow17.xseg0.xc0.z_n)={vdd} v(xrow17.xseg0.xc0.o)={vdd} v(xrow17.xseg0.xc0.o_n)=0 v(xrow17.xseg0.xc1.z)={vdd} v(xrow17.xseg0.xc1.z_n)=0 v(xrow17.xseg0.xc1.o)=0 v(xrow17.xseg0.xc1.o_n)={vdd}
.ic v(xrow17.xseg0.xc2.z)=0 v(xrow17.xseg0.xc2.z_n)={vdd} v(xrow17.xseg0.xc2.o)={vdd} v(xrow17.xseg0.xc2.o_n)=0 v(xrow17.xseg0.xc3.z)=0 v(xrow17.xseg0.xc3.z_n)={vdd} v(xrow17.xseg0.xc3.o)={vdd} v(xrow17.xseg0.xc3.o_n)=0
.ic v(xrow17.xseg1.xc0.z)={vdd} v(xrow17.xseg1.xc0.z_n)=0 v(xrow17.xseg1.xc0.o)=0 v(xrow17.xseg1.xc0.o_n)={vdd} v(xrow17.xseg1.xc1.z)={vdd} v(xrow17.xseg1.xc1.z_n)=0 v(xrow17.xseg1.xc1.o)=0 v(xrow17.xseg1.xc1.o_n)={vdd}
.ic v(xrow17.xseg1.xc2.z)=0 v(xrow17.xseg1.xc2.z_n)={vdd} v(xrow17.xseg1.xc2.o)={vdd} v(xrow17.xseg1.xc2.o_n)=0 v(xrow17.xseg1.xc3.z)=0 v(xrow17.xseg1.xc3.z_n)={vdd} v(xrow17.xseg1.xc3.o)={vdd} v(xrow17.xseg1.xc3.o_n)=0
.ic v(xrow17.xseg2.xc0.z)={vdd} v(xrow17.xseg2.xc0.z_n)=0 v(xrow17.xseg2.xc0.o)=0 v(xrow17.xseg2.xc0.o_n)={vdd} v(xrow17.xseg2.xc1.z)=0 v(xrow17.xseg2.xc1.z_n)={vdd} v(xrow17.xseg2.xc1.o)={vdd} v(xrow17.xseg2.xc1.o_n)=0
.ic v(xrow17.xseg2.xc2.z)=0 v(xrow17.xseg2.xc2.z_n)={vdd} v(xrow17.xseg2.xc2.o)={vdd} v(xrow17.xseg2.xc2.o_n)=0 v(xrow17.xseg2.xc3.z)={vdd} v(xrow17.xseg2.xc3.z_n)=0 v(xrow17.xseg2.xc3.o)=0 v(xrow17.xseg2.xc3.o_n)={vdd}
.ic v(xrow17.xseg3.xc0.z)={vdd} v(xrow17.xseg3.xc0.z_n)=0 v(xrow17.xseg3.xc0.o)=0 v(xrow17.xseg3.xc0.o_n)={vdd} v(xrow17.xseg3.xc1.z)=0 v(xrow17.xseg3.xc1.z_n)={vdd} v(xrow17.xseg3.xc1.o)={vdd} v(xrow17.xseg3.xc1.o_n)=0
.ic v(xrow17.xseg3.xc2.z)={vdd} v(xrow17.xseg3.xc2.z_n)=0 v(xrow17.xseg3.xc2.o)=0 v(xrow17.xseg3.xc2.o_n)={vdd} v(xrow17.xseg3.xc3.z)=0 v(xrow17.xseg3.xc3.z_n)={vdd} v(xrow17.xseg3.xc3.o)={vdd} v(xrow17.xseg3.xc3.o_n)=0
.ic v(xrow0.xseg0.xc0.z)=0 v(xrow0.xseg0.xc0.z_n)={vdd} v(xrow0.xseg0.xc0.o)={vdd} v(xrow0.xseg0.xc0.o_n)=0 v(xrow0.xseg0.xc1.z)={vdd} v(xrow0.xseg0.xc1.z_n)=0 v(xrow0.xseg0.xc1.o)=0 v(xrow0.xseg0.xc1.o_n)={vdd}
.ic v(xrow0.xseg0.xc2.z)=0 v(xrow0.xseg0.xc2.z_n)={vdd} v(xrow0.xseg0.xc2.o)={vdd} v(xrow0.xseg0.xc2.o_n)=0 v(xrow0.xseg0.xc3.z)={vdd} v(xrow0.xseg0.xc3.z_n)=0 v(xrow0.xseg0.xc3.o)=0 v(xrow0.xseg0.xc3.o_n)={vdd}
.ic v(xrow0.xseg1.xc0.z)={vdd} v(xrow0.xseg1.xc0.z_n)=0 v(xrow0.xseg1.xc0.o)=0 v(xrow0.xseg1.xc0.o_n)={vdd} v(xrow0.xseg1.xc1.z)={vdd} v(xrow0.xseg1.xc1.z_n)=0 v(xrow0.xseg1.xc1.o)=0 v(xrow0.xseg1.xc1.o_n)={vdd}
.ic v(xrow0.xseg1.xc2.z)=0 v(xrow0.xseg1.xc2.z_n)={vdd} v(xrow0.xseg1.xc2.o)={vdd} v(xrow0.xseg1.xc2.o_n)=0 v(xrow0.xseg1.xc3.z)=0 v(xrow0.xseg1.xc3.z_n)={vdd} v(xrow0.xseg1.xc3.o)={vdd} v(xrow0.xseg1.xc3.o_n)=0
.ic v(xrow0.xseg2.xc0.z)={vdd} v(xrow0.xseg2.xc0.z_n)=0 v(xrow0.xseg2.xc0.o)=0 v(xrow0.xseg2.xc0.o_n)={vdd} v(xrow0.xseg2.xc1.z)=0 v(xrow0.xseg2.xc1.z_n)={vdd} v(xrow0.xseg2.xc1.o)={vdd} v(xrow0.xseg2.xc1.o_n)=0
.ic v(xrow0.xseg2.xc2.z)=0 v(xrow0.xseg2.xc2.z_n)={vdd} v(xrow0.xseg2.xc2.o)={vdd} v(xrow0.xseg2.xc2.o_n)=0 v(xrow0.xseg2.xc3.z)={vdd} v(xrow0.xseg2.xc3.z_n)=0 v(xrow0.xseg2.xc3.o)=0 v(xrow0.xseg2.xc3.o_n)={vdd}
.ic v(xrow0.xseg3.xc0.z)={vdd} v(xrow0.xseg3.xc0.z_n)=0 v(xrow0.xseg3.xc0.o)=0 v(xrow0.xseg3.xc0.o_n)={vdd} v(xrow0.xseg3.xc1.z)=0 v(xrow0.xseg3.xc1.z_n)={vdd} v(xrow0.xseg3.xc1.o)={vdd} v(xrow0.xseg3.xc1.o_n)=0
.ic v(xrow0.xseg3.xc2.z)={vdd} v(xrow0.xseg3.xc2.z_n)=0 v(xrow0.xseg3.xc2.o)=0 v(xrow0.xseg3.xc2.o_n)={vdd} v(xrow0.xseg3.xc3.z)={vdd} v(xrow0.xseg3.xc3.z_n)=0 v(xrow0.xseg3.xc3.o)=0 v(xrow0.xseg3.xc3.o_n)={vdd}

* search-line drivers, key a6c5 with every column cared
xsl0 supply supply eval sl0 slb0 supply 0 sl_driver
xsl1 0 supply eval sl1 slb1 supply 0 sl_driver
xsl2 supply supply eval sl2 slb2 supply 0 sl_driver
xsl3 0 supply eval sl3 slb3 supply 0 sl_driver
xsl4 0 supply eval sl4 slb4 supply 0 sl_driver
xsl5 0 supply eval sl5 slb5 supply 0 sl_driver
xsl6 supply supply eval sl6 slb6 supply 0 sl_driver
xsl7 supply supply eval sl7 slb7 supply 0 sl_driver
xsl8 0 supply eval sl8 slb8 supply 0 sl_driver
xsl9 supply supply eval sl9 slb9 supply 0 sl_driver
xsl10 supply supply eval sl10 slb10 supply 0 sl_driver
xsl11 0 supply eval sl11 slb11 supply 0 sl_driver
xsl12 0 supply eval sl12 slb12 supply 0 sl_driver
xsl13 supply supply eval sl13 slb13 supply 0 sl_driver
xsl14 0 supply eval sl14 slb14 supply 0 sl_driver
xsl15 supply supply eval sl15 slb15 supply 0 sl_driver

* rows 1 to 15 as one comparison device a line, on and passing onto their g nodes, plus 90 um of wire
xfar_sl0 sl0 0 far_sl0 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl0 far_sl0 0 36f ; g nodes of 15 rows
cw_sl0 sl0 0 18f
xfar_slb0 slb0 0 far_slb0 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb0 far_slb0 0 36f ; g nodes of 15 rows
cw_slb0 slb0 0 18f
xfar_sl1 sl1 0 far_sl1 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl1 far_sl1 0 36f ; g nodes of 15 rows
cw_sl1 sl1 0 18f
xfar_slb1 slb1 0 far_slb1 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb1 far_slb1 0 36f ; g nodes of 15 rows
cw_slb1 slb1 0 18f
xfar_sl2 sl2 0 far_sl2 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl2 far_sl2 0 36f ; g nodes of 15 rows
cw_sl2 sl2 0 18f
xfar_slb2 slb2 0 far_slb2 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb2 far_slb2 0 36f ; g nodes of 15 rows
cw_slb2 slb2 0 18f
xfar_sl3 sl3 0 far_sl3 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl3 far_sl3 0 36f ; g nodes of 15 rows
cw_sl3 sl3 0 18f
xfar_slb3 slb3 0 far_slb3 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb3 far_slb3 0 36f ; g nodes of 15 rows
cw_slb3 slb3 0 18f
xfar_sl4 sl4 0 far_sl4 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl4 far_sl4 0 36f ; g nodes of 15 rows
cw_sl4 sl4 0 18f
xfar_slb4 slb4 0 far_slb4 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb4 far_slb4 0 36f ; g nodes of 15 rows
cw_slb4 slb4 0 18f
xfar_sl5 sl5 0 far_sl5 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl5 far_sl5 0 36f ; g nodes of 15 rows
cw_sl5 sl5 0 18f
xfar_slb5 slb5 0 far_slb5 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb5 far_slb5 0 36f ; g nodes of 15 rows
cw_slb5 slb5 0 18f
xfar_sl6 sl6 0 far_sl6 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl6 far_sl6 0 36f ; g nodes of 15 rows
cw_sl6 sl6 0 18f
xfar_slb6 slb6 0 far_slb6 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb6 far_slb6 0 36f ; g nodes of 15 rows
cw_slb6 slb6 0 18f
xfar_sl7 sl7 0 far_sl7 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl7 far_sl7 0 36f ; g nodes of 15 rows
cw_sl7 sl7 0 18f
xfar_slb7 slb7 0 far_slb7 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb7 far_slb7 0 36f ; g nodes of 15 rows
cw_slb7 slb7 0 18f
xfar_sl8 sl8 0 far_sl8 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl8 far_sl8 0 36f ; g nodes of 15 rows
cw_sl8 sl8 0 18f
xfar_slb8 slb8 0 far_slb8 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb8 far_slb8 0 36f ; g nodes of 15 rows
cw_slb8 slb8 0 18f
xfar_sl9 sl9 0 far_sl9 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl9 far_sl9 0 36f ; g nodes of 15 rows
cw_sl9 sl9 0 18f
xfar_slb9 slb9 0 far_slb9 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb9 far_slb9 0 36f ; g nodes of 15 rows
cw_slb9 slb9 0 18f
xfar_sl10 sl10 0 far_sl10 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl10 far_sl10 0 36f ; g nodes of 15 rows
cw_sl10 sl10 0 18f
xfar_slb10 slb10 0 far_slb10 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb10 far_slb10 0 36f ; g nodes of 15 rows
cw_slb10 slb10 0 18f
xfar_sl11 sl11 0 far_sl11 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl11 far_sl11 0 36f ; g nodes of 15 rows
cw_sl11 sl11 0 18f
xfar_slb11 slb11 0 far_slb11 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb11 far_slb11 0 36f ; g nodes of 15 rows
cw_slb11 slb11 0 18f
xfar_sl12 sl12 0 far_sl12 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl12 far_sl12 0 36f ; g nodes of 15 rows
cw_sl12 sl12 0 18f
xfar_slb12 slb12 0 far_slb12 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb12 far_slb12 0 36f ; g nodes of 15 rows
cw_slb12 slb12 0 18f
xfar_sl13 sl13 0 far_sl13 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl13 far_sl13 0 36f ; g nodes of 15 rows
cw_sl13 sl13 0 18f
xfar_slb13 slb13 0 far_slb13 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb13 far_slb13 0 36f ; g nodes of 15 rows
cw_slb13 slb13 0 18f
xfar_sl14 sl14 0 far_sl14 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl14 far_sl14 0 36f ; g nodes of 15 rows
cw_sl14 sl14 0 18f
xfar_slb14 slb14 0 far_slb14 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb14 far_slb14 0 36f ; g nodes of 15 rows
cw_slb14 slb14 0 18f
xfar_sl15 sl15 0 far_sl15 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_sl15 far_sl15 0 36f ; g nodes of 15 rows
cw_sl15 sl15 0 18f
xfar_slb15 slb15 0 far_slb15 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; one per row, the worst case of every row mismatching on this line
cg_far_slb15 far_slb15 0 36f ; g nodes of 15 rows
cw_slb15 slb15 0 18f

.options klu
.save v(supply) v(sl15) v(match0) v(match16) v(match17) v(xrow0.xseg3.ml)

.control
let default_code = 2
let flag_r0 = vector(8)
let flag_r1 = vector(8)
let flag_table = vector(8)
let ml_table = vector(8)
let delay_table = vector(8)
let errors = vector(8)
let passing = vector(8)

* supply level for the code sources
op
let level = v(supply)
set supply_level = $&level

* one evaluation per code, set with alter so that no reset parses the netlist again
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let ken0 = $supply_level * (1 - bit0)
  let ken1 = $supply_level * (1 - bit1)
  let ken2 = $supply_level * (1 - bit2)
  alter @vken0[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken0 ]
  alter @vken1[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken1 ]
  alter @vken2[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken2 ]
  tran 100p 5.8n
  let last = length(time) - 1
  let half = v(supply)[0] / 2
  let r0_now = v(match16)[last]
  let r1_now = v(match17)[last]
  let table_now = v(match0)[last]
  let const.flag_r0[$code] = r0_now gt half
  let const.flag_r1[$code] = r1_now gt half
  let const.flag_table[$code] = table_now gt half
  let ml_now = v(xrow0.xseg3.ml)[last]
  let const.ml_table[$code] = ml_now
  let const.delay_table[$code] = -1
  if table_now < half
    meas tran table_delay trig v(sl15) val=$&half rise=1 targ v(match0) val=$&half fall=1
    let const.delay_table[$code] = table_delay
  end
end
setplot const

* a code passes on an R0 match and an R1 miss
let passing = flag_r0 * (1 - flag_r1)
let errors = (1 - flag_r0) + flag_r1 + flag_table

* longest run of passing codes, the first on a tie
let best_length = 0
let best_low = -1
let run_length = 0
let k = 0
while k < 8
  let pass_now = passing[$&k]
  if pass_now > 0.5
    let run_length = run_length + 1
    if run_length > best_length
      let best_length = run_length
      let best_low = k - run_length + 1
    end
  else
    let run_length = 0
  end
  let k = k + 1
end

* no passing code keeps the default and counts as an error
let chosen = default_code
let extra = 1
if best_length > 0
  let best_high = best_low + best_length - 1
  let chosen = floor((best_low + best_high) / 2)
  let extra = 0
  echo "window_low = $&best_low"
  echo "window_high = $&best_high"
end
let errors_trimmed = errors[$&chosen] + extra
let errors_untrimmed = errors[$&default_code]
echo "code_trimmed = $&chosen"
echo "errors_trimmed = $&errors_trimmed"
echo "errors_untrimmed = $&errors_untrimmed"
let delay_chosen = delay_table[$&chosen]
if delay_chosen > 0
  let eval_ns = delay_chosen * 1e9
  echo "eval_ns = $&eval_ns"
end
let ml_sample_mv = ml_table[$&chosen] * 1000
echo "ml_sample_mv = $&ml_sample_mv"
let r0_hold_code7 = flag_r0[7]
let r1_discharge_code0 = 1 - flag_r1[0]
echo "r0_hold_code7 = $&r0_hold_code7"
echo "r1_discharge_code0 = $&r1_discharge_code0"
.endc
.end
