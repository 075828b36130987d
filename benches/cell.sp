cell: standby leakage of one tcam_cell for each stored trit

* one supply per trit feeds the cell, its bit lines and the precharged match line
vt0 sup0 0 {vdd}
vt1 sup1 0 {vdd}
vtx supx 0 {vdd}
vpre pre 0 {vdd}

* wl, sl and slb low, match source grounded as in segment 0
xtrit0 0 sup0 sup0 sup0 sup0 0 0 pre sup0 0 sup0 0 tcam_cell
xtrit1 0 sup1 sup1 sup1 sup1 0 0 pre sup1 0 sup1 0 tcam_cell
xtritx 0 supx supx supx supx 0 0 pre supx 0 supx 0 tcam_cell

.ic v(xtrit0.z)={vdd} v(xtrit0.z_n)=0 v(xtrit0.o)=0 v(xtrit0.o_n)={vdd}
.ic v(xtrit1.z)=0 v(xtrit1.z_n)={vdd} v(xtrit1.o)={vdd} v(xtrit1.o_n)=0
.ic v(xtritx.z)=0 v(xtritx.z_n)={vdd} v(xtritx.o)=0 v(xtritx.o_n)={vdd}

.options klu
.save i(vt0) i(vt1) i(vtx)
.tran 0.1n 20n

.control
set num_threads=1
run
meas tran current_trit0 avg i(vt0) from=10n to=20n
meas tran current_trit1 avg i(vt1) from=10n to=20n
meas tran current_tritx avg i(vtx) from=10n to=20n
let leakage = vector(3)
let leakage[0] = -1e9 * current_trit0
let leakage[1] = -1e9 * current_trit1
let leakage[2] = -1e9 * current_tritx
let leakage_na = vecmax(leakage)
echo "leakage_na = $&leakage_na"
.endc
.end
