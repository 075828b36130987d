.subckt phase_driver clk access access_next cal we sl_far wl_far pre pre_rep latch_pre_n wl_latch_pre wl_latch_pre_n write_pre write_pre_n eval eval_wl bl_pre_n vdd vss
* far-end detector
xready_p1 ready_mid sl_far vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair keeps the trip low
xready_p2 ready wl_far ready_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as p1
xready_n1 ready sl_far vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; either line high holds ready low
xready_n2 ready wl_far vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as n1

* detector delay, covers the fall from the trip point to 10% of vdd
xready_delay_up ready_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, one stage of margin
xready_delay_down ready_n ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small, one stage of margin

* precharge gate, pre = not clk and ready
xpre_gate_p1 pre_gate_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, slow rise is harmless
xpre_gate_p2 pre_gate ready_n pre_gate_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ready_n arrives last, nearest the output
xpre_gate_n1 pre_gate clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast fall at the rising edge
xpre_gate_n2 pre_gate ready_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as n1

* pre buffers
* the rise path is trimmed only as far as pre's rise keeps its slew; a slower pre rise cost more crowbar
* current in the 68 local inverters than the smaller devices saved
xpre_buffer1_up pre_buffer1 pre_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; skewed for the rising clock edge
xpre_buffer1_down pre_buffer1 pre_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, skewed for the rising clock edge
xpre_buffer2_up pre_buffer2 pre_buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; skewed for the rising clock edge
xpre_buffer2_down pre_buffer2 pre_buffer1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; skewed for the rising clock edge
xpre_buffer3_up pre_buffer3 pre_buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; skewed, drives the pre stage, pre's fall as before at ss
xpre_buffer3_down pre_buffer3 pre_buffer2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; skewed, drives the pre stage
xpre_up pre pre_buffer3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 260 nr gates, 68 local inverters, 35 latches and wire
xpre_down pre pre_buffer3 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; fast fall, eval waits for it

* replica rows' pre, follows pre while cal is high and holds them in precharge after
xpre_rep_p1 pre_rep pre_buffer3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 32 nr gates, 8 local inverters and two rows of wire
xpre_rep_p2 pre_rep cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as p1
xpre_rep_n1 pre_rep pre_buffer3 pre_rep_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; falls with pre during calibration
xpre_rep_n2 pre_rep_mid cal vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series

* latch bank pre_n
xlatch_buffer_up latch_buffer pre_buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; skewed for the rising clock edge
xlatch_buffer_down latch_buffer pre_buffer1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; skewed for the rising clock edge
xlatch_pre_n_up latch_pre_n latch_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 35 latch pfets and a short track
xlatch_pre_n_down latch_pre_n latch_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; start of precharge, not critical

* word-line latch clocks, opened only when a read or write is launched
* access_next is the logic's access before its latch, steady before pre falls again as we is
xwl_latch_gate_p1 wl_latch_pre_n pre_buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
xwl_latch_gate_p2 wl_latch_pre_n access_next vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as p1
xwl_latch_gate_n1 wl_latch_pre_n pre_buffer2 wl_latch_gate_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xwl_latch_gate_n2 wl_latch_gate_mid access_next vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xwl_latch_pre_up wl_latch_pre wl_latch_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 19 latch nfets and a short track
xwl_latch_pre_down wl_latch_pre wl_latch_pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 19 latch nfets and a short track

* write-data latch clocks, opened only when a write is launched
* we comes straight from the logic, launched at the falling edge, so it is steady before pre falls again
xwrite_gate_p1 write_pre_n pre_buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
xwrite_gate_p2 write_pre_n we vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as p1
xwrite_gate_n1 write_pre_n pre_buffer2 write_gate_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xwrite_gate_n2 write_gate_mid we vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xwrite_pre_up write_pre write_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 32 latch nfets and a short track
xwrite_pre_down write_pre write_pre_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 32 latch nfets and a short track

* eval, held off until pre has fallen
xclock_up clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one nor input
xclock_down clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one nor input
xeval_gate_p1 eval_gate_mid clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; narrow on purpose, sets the gap after pre
xeval_gate_p2 eval_gate pre eval_gate_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pre arrives last, nearest the output
xeval_gate_n1 eval_gate clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast fall at the falling edge
xeval_gate_n2 eval_gate pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wide, eval waits until pre is low
xeval_buffer_up eval_buffer eval_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; skewed for the rising clock edge
xeval_buffer_down eval_buffer eval_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; skewed for the rising clock edge
xeval_up eval eval_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 50 light driver inputs and wire
xeval_down eval eval_buffer vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; fast fall, the replicas follow it

* eval for the word-line drivers, in reads and writes only
xwl_gate_p1 wl_gate eval vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
xwl_gate_p2 wl_gate access vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as p1
xwl_gate_n1 wl_gate eval wl_gate_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xwl_gate_n2 wl_gate_mid access vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xeval_wl_up eval_wl wl_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 word-line driver gates and the column wire
xeval_wl_down eval_wl wl_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall, precharge waits for the word lines

* bit-line precharge, off only in evaluation of an access
* the gate takes pre_buffer1, an early copy of pre_n, so the bit lines are released well before a word line opens
xbl_gate_p1 bl_pre pre_buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the output inverter
xbl_gate_p2 bl_pre access vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as p1
xbl_gate_n1 bl_pre pre_buffer1 bl_gate_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xbl_gate_n2 bl_gate_mid access vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xbl_pre_up bl_pre_n bl_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 64 precharge pfets and wire
xbl_pre_down bl_pre_n bl_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 64 precharge pfets and wire

* wire
cw_pre pre vss 45f ; outside the drawn segments, which abut: the spine down 18 rows of 4.4 um and the latch run under the 104 um of columns, twice, 300 um at 0.15 ff/um
cw_pre_rep pre_rep vss 2f ; outside the drawn segments of two rows, the spine across them, 9 um at 0.15 ff/um
cw_latch_pre_n latch_pre_n vss 16f ; along the 35 latches left on it, under the 104 um of columns, 0.15 ff/um
cw_wl_latch_pre wl_latch_pre vss 12f ; along the word-line latches beside 18 rows of 4.4 um, 0.15 ff/um
cw_wl_latch_pre_n wl_latch_pre_n vss 12f ; along the word-line latches beside 18 rows of 4.4 um, 0.15 ff/um
cw_write_pre write_pre vss 16f ; along the 32 write-data latches under 104 um of columns, 0.15 ff/um
cw_write_pre_n write_pre_n vss 16f ; along the 32 write-data latches under 104 um of columns, 0.15 ff/um
cw_eval eval vss 31f ; both driver rows under the 104 um of four drawn segments, 0.15 ff/um
cw_eval_wl eval_wl vss 12f ; the word-line column beside 18 rows of 4.4 um, 0.15 ff/um
cw_bl_pre_n bl_pre_n vss 16f ; across the 104 um of 16 columns, 0.15 ff/um
.ends
