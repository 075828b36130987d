.subckt bl_column blz blz_n blo blo_n wd_z wd_o we eval bl_pre_n rd_z rd_o vdd vss
* write enable
xenable_p1 enable_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light eval load, ends the write only
xenable_p2 enable_n we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as p1
xenable_n1 enable_n eval enable_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; light eval load, enable leads the word line
xenable_n2 enable_mid we vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series

* z half data
xz_data_up wd_z_n wd_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; one nor input
xz_data_down wd_z_n wd_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one nor input

* z write 0, blz low and blz_n high
xz_write0_p1 z_write0_mid wd_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, big driver gates
xz_write0_p2 z_write0 enable_n z_write0_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable arrives last, nearest the output
xz_write0_n1 z_write0 enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls the driver gates low
xz_write0_n2 z_write0 wd_z vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as n1
xz_write0_pull_down blz z_write0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks 16 pull-ups in a clear at ff
xz_write0_pull_up vdd z_write0 blz_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the other line up in a clear

* z write 1, blz_n low and blz high
xz_write1_p1 z_write1_mid wd_z_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, big driver gates
xz_write1_p2 z_write1 enable_n z_write1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable arrives last, nearest the output
xz_write1_n1 z_write1 enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls the driver gates low
xz_write1_n2 z_write1 wd_z_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as n1
xz_write1_pull_down blz_n z_write1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks 16 pull-ups in a clear at ff
xz_write1_pull_up vdd z_write1 blz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the other line up in a clear

* o half data
xo_data_up wd_o_n wd_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; one nor input
xo_data_down wd_o_n wd_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one nor input

* o write 0, blo low and blo_n high
xo_write0_p1 o_write0_mid wd_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, big driver gates
xo_write0_p2 o_write0 enable_n o_write0_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable arrives last, nearest the output
xo_write0_n1 o_write0 enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls the driver gates low
xo_write0_n2 o_write0 wd_o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as n1
xo_write0_pull_down blo o_write0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks 16 pull-ups in a clear at ff
xo_write0_pull_up vdd o_write0 blo_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the other line up in a clear

* o write 1, blo_n low and blo high
xo_write1_p1 o_write1_mid wd_o_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, big driver gates
xo_write1_p2 o_write1 enable_n o_write1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable arrives last, nearest the output
xo_write1_n1 o_write1 enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls the driver gates low
xo_write1_n2 o_write1 wd_o_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as n1
xo_write1_pull_down blo_n o_write1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks 16 pull-ups in a clear at ff
xo_write1_pull_up vdd o_write1 blo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the other line up in a clear

* precharge
xblz_precharge blz bl_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores a cleared line within precharge
xblz_n_precharge blz_n bl_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores a cleared line within precharge
xblo_precharge blo bl_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores a cleared line within precharge
xblo_n_precharge blo_n bl_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores a cleared line within precharge

* read sense
xz_read_up rd_z blz_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; trip above mid-rail for early sense
xz_read_down rd_z blz_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak side of the skew
xo_read_up rd_o blo_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; trip above mid-rail for early sense
xo_read_down rd_o blo_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak side of the skew
.ends
