.subckt input_latch_static d pre pre_n q vdd vss
* pass gate
xpass_n store pre d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, opened only before an access
xpass_p store pre_n d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* feedback, on while the latch is closed
* the latch stays closed for as long as the bank goes without an access, so the stored level is held from q
* rather than left on a gate, where leakage and gidl would walk it to mid-rail
xhold_n store pre_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, outruns the off pass gate's leakage by decades
xhold_p store pre q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* store and output inverters
xstore_up store_n store vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the output pair only
xstore_down store_n store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the output pair only
xout_up q store_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one driver input, the feedback and wire
xout_down q store_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one driver input, the feedback and wire
.ends
