latch_hold: closed write-data and word-line latches held for 300 ms after an access

* one supply per group, so that the bank's worst case can be scaled from them
vcolumn column_supply 0 {vdd}
vword word_supply 0 {vdd}
vword_idle word_idle_supply 0 {vdd}

* logic outputs, launched at the falling edges at 0 and 10 ns: trit 0 written into column 0 of row 15, then an
* operation that drives 0 on every write-data and word-line input
vdata data_src 0 pwl(0 0 0.25n 0 0.4n {vdd} 10.25n {vdd} 10.4n 0)
vlow low_src 0 0
r_wd_z data_src wd_z 1k
r_wd_o low_src wd_o 1k
r_wl_in data_src wl_in 1k
r_wl_idle low_src wl_idle 1k

* latch clocks, open in the precharge before the access and closed when pre falls at the rising edge at 5 ns
vlatch_pre latch_pre_src 0 pwl(0 0 0.6n 0 0.75n {vdd} 5.3n {vdd} 5.45n 0)
vlatch_pre_n latch_pre_n_src 0 pwl(0 {vdd} 0.6n {vdd} 0.75n 0 5.3n 0 5.45n {vdd})
r_write_pre latch_pre_src write_pre 1k
r_write_pre_n latch_pre_n_src write_pre_n 1k
r_wl_latch_pre latch_pre_src wl_latch_pre 1k
r_wl_latch_pre_n latch_pre_n_src wl_latch_pre_n 1k

* column and word-line drivers as between accesses: we, eval and eval_wl low, bit lines precharged
r_we low_src we 1k
r_eval low_src eval 1k
r_eval_wl low_src eval_wl 1k
r_bl_pre_n low_src bl_pre_n 1k

xl_wd_z wd_z write_pre write_pre_n wd_z_l column_supply 0 input_latch_static
xl_wd_o wd_o write_pre write_pre_n wd_o_l column_supply 0 input_latch_static
xbl blz blz_n blo blo_n wd_z_l wd_o_l we eval bl_pre_n rd_z rd_o column_supply 0 bl_column
xl_wl_in wl_in wl_latch_pre wl_latch_pre_n wl_in_l word_supply 0 input_latch_static
xwl wl_in_l eval_wl wl word_supply 0 wl_driver
xl_wl_idle wl_idle wl_latch_pre wl_latch_pre_n wl_idle_l word_idle_supply 0 input_latch_static
xwl_idle wl_idle_l eval_wl wl_idle_line word_idle_supply 0 wl_driver

* bit lines, word lines and read outputs
cw_blz blz 0 20f
cw_blz_n blz_n 0 20f
cw_blo blo 0 20f
cw_blo_n blo_n 0 20f
cw_wl wl 0 40f
cw_wl_idle wl_idle_line 0 40f
c_rd_z rd_z 0 5f
c_rd_o rd_o 0 5f

* the leakage that moves a closed dynamic latch is well under 1 pA, so gmin, abstol and chgtol sit far below it
* reltol stays at its default because the operating point at ss, -40 C does not converge at 1e-4 with this gmin,
* and the 10 us step follows a node that leaks down within 1 ms at ff
.options gmin=1e-18 abstol=1e-18 chgtol=1e-20
.save i(vcolumn) i(vword) i(vword_idle) v(xl_wd_z.store) v(xl_wd_o.store) v(xl_wl_in.store) v(xl_wl_idle.store)
.tran 10u 300m

.control
set num_threads=1
run
write latch_hold.raw
rusage all
.endc
.end
