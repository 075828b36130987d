.subckt ml_tile wl0 wl1 wl2 blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1
+ blz_n1 blo1 blo_n1 sl1 slb1 blz2 blz_n2 blo2 blo_n2 sl2
+ slb2 blz3 blz_n3 blo3 blo_n3 sl3 slb3 blz4 blz_n4 blo4
+ blo_n4 sl4 slb4 blz5 blz_n5 blo5 blo_n5 sl5 slb5 blz6
+ blz_n6 blo6 blo_n6 sl6 slb6 blz7 blz_n7 blo7 blo_n7 sl7
+ slb7 pre0 pre1 pre2 en_r0s0 en_r0s1 en_r1s0 en_r1s1 en_r2s0 en_r2s1
+ miss_r0s0 miss_r0s1 miss_r1s0 miss_r1s1 miss_r2s0 miss_r2s1 ken_n0 ken_n1 ken_n2 vdd
+ vddc vss

* rows 0 and 2 as drawn, row 1 flipped between them
xr0s0 wl0 blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1 blz_n1 blo1
+ blo_n1 sl1 slb1 blz2 blz_n2 blo2 blo_n2 sl2 slb2 blz3
+ blz_n3 blo3 blo_n3 sl3 slb3 pre0 en_r0s0 ken_n0 ken_n1 ken_n2
+ miss_r0s0 vdd vddc vss ml_segment
xr0s1 wl0 blz4 blz_n4 blo4 blo_n4 sl4 slb4 blz5 blz_n5 blo5
+ blo_n5 sl5 slb5 blz6 blz_n6 blo6 blo_n6 sl6 slb6 blz7
+ blz_n7 blo7 blo_n7 sl7 slb7 pre0 en_r0s1 ken_n0 ken_n1 ken_n2
+ miss_r0s1 vdd vddc vss ml_segment
xr1s0 wl1 blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1 blz_n1 blo1
+ blo_n1 sl1 slb1 blz2 blz_n2 blo2 blo_n2 sl2 slb2 blz3
+ blz_n3 blo3 blo_n3 sl3 slb3 pre1 en_r1s0 ken_n0 ken_n1 ken_n2
+ miss_r1s0 vdd vddc vss ml_segment
xr1s1 wl1 blz4 blz_n4 blo4 blo_n4 sl4 slb4 blz5 blz_n5 blo5
+ blo_n5 sl5 slb5 blz6 blz_n6 blo6 blo_n6 sl6 slb6 blz7
+ blz_n7 blo7 blo_n7 sl7 slb7 pre1 en_r1s1 ken_n0 ken_n1 ken_n2
+ miss_r1s1 vdd vddc vss ml_segment
xr2s0 wl2 blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1 blz_n1 blo1
+ blo_n1 sl1 slb1 blz2 blz_n2 blo2 blo_n2 sl2 slb2 blz3
+ blz_n3 blo3 blo_n3 sl3 slb3 pre2 en_r2s0 ken_n0 ken_n1 ken_n2
+ miss_r2s0 vdd vddc vss ml_segment
xr2s1 wl2 blz4 blz_n4 blo4 blo_n4 sl4 slb4 blz5 blz_n5 blo5
+ blo_n5 sl5 slb5 blz6 blz_n6 blo6 blo_n6 sl6 slb6 blz7
+ blz_n7 blo7 blo_n7 sl7 slb7 pre2 en_r2s1 ken_n0 ken_n1 ken_n2
+ miss_r2s1 vdd vddc vss ml_segment
.ends
