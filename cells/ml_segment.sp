.subckt ml_segment wl blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1 blz_n1 blo1 blo_n1 sl1 slb1
+ blz2 blz_n2 blo2 blo_n2 sl2 slb2 blz3 blz_n3 blo3 blo_n3 sl3 slb3
+ pre en ken_n0 ken_n1 ken_n2 miss vdd vddc vss

* cells, xc3 farthest from the sense inverter
xc0 wl blz0 blz_n0 blo0 blo_n0 sl0 slb0 pre ml vg vddc vss tcam_cell
xc1 wl blz1 blz_n1 blo1 blo_n1 sl1 slb1 pre ml vg vddc vss tcam_cell
xc2 wl blz2 blz_n2 blo2 blo_n2 sl2 slb2 pre ml vg vddc vss tcam_cell
xc3 wl blz3 blz_n3 blo3 blo_n3 sl3 slb3 pre ml vg vddc vss tcam_cell

* footer, beside the sense inverter
xfoot vg en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about a tenth of the L = 0.5 um match device's resistance

* local precharge phase
xpre_n_up pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one precharge gate
xpre_n_down pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one precharge gate
xpre ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, ml has the whole 5 ns precharge to recover

* keeper, unit legs of one, two and four side by side
* the legs sit on the vdd side so that ml carries one keeper drain and kp stays high when ml falls
xfb ml miss kp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three units wide, so the legs and not this device set the code steps
xk0 kp ken_n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit, about a quarter of the match device at tt
xk1a kp ken_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xk1b kp ken_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xk2a kp ken_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xk2b kp ken_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xk2c kp ken_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xk2d kp ken_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xkd kp vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy leg, always off, facing the unit leg so that each weight has as many legs in one orientation as in the other

* sense
xsp miss ml vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet, so miss rises early and ends keeper contention
xsn miss ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light ml
.ends
