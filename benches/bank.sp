tcam bank with its calibration logic: clear, calibration, table write, 32 searches, read back
.include cells/tcam_row.sp
.include cells/tcam_array.sp
.include cells/tcam_bank.sp
.include benches/bank_io.inc
.include benches/bank_start.inc

* supply groups of the energy budget
vdd_phase vdd_phase 0 {vdd}
vdd_sl vdd_sl 0 {vdd}
vdd_ml vdd_ml 0 {vdd}
vdd_ws vdd_ws 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_cell vdd_cell 0 {vdd}
vdd_periph vdd_periph 0 {vdd}

* clock, 100 mhz, high for evaluation
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclk clk_src clk 100

xbank clk
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ care0 care1 care2 care3 care4 care5 care6 care7 care8 care9 care10 care11 care12 care13 care14 care15
+ wd_z0 wd_z1 wd_z2 wd_z3 wd_z4 wd_z5 wd_z6 wd_z7 wd_z8 wd_z9 wd_z10 wd_z11 wd_z12 wd_z13 wd_z14 wd_z15
+ wd_o0 wd_o1 wd_o2 wd_o3 wd_o4 wd_o5 wd_o6 wd_o7 wd_o8 wd_o9 wd_o10 wd_o11 wd_o12 wd_o13 wd_o14 wd_o15
+ we access cal
+ wl_in0 wl_in1 wl_in2 wl_in3 wl_in4 wl_in5 wl_in6 wl_in7 wl_in8 wl_in9 wl_in10 wl_in11 wl_in12 wl_in13
+ wl_in14 wl_in15 wl_in16 wl_in17 wl_in18 code0 code1 code2
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13
+ match14 match15 match16 match17
+ rd_z0 rd_z1 rd_z2 rd_z3 rd_z4 rd_z5 rd_z6 rd_z7 rd_z8 rd_z9 rd_z10 rd_z11 rd_z12 rd_z13 rd_z14 rd_z15
+ rd_o0 rd_o1 rd_o2 rd_o3 rd_o4 rd_o5 rd_o6 rd_o7 rd_o8 rd_o9 rd_o10 rd_o11 rd_o12 rd_o13 rd_o14 rd_o15
+ vdd_phase vdd_sl vdd_ml vdd_ws vdd_stage vdd_cell vdd_periph 0 tcam_bank

.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model host d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/cosim/bank_host.vvp"]

* the operating point of the whole bank did not converge in 10 minutes, so the run starts from the
* stored contents and settles in the first precharge phase
.tran 500p 860n uic

.control
set num_threads=1
* keep the analog step control; the bridges only switch at clock edges
set xtrtol=7
run
write bank.raw
rusage all
.endc
.end
