* sequencer in Icarus through d_cosim with a 150 ps clock-to-output delay, clock and reset through
* 50 Ohm; it leaves reset in the range of the run, and its clear after reset lasts 1.6 us, longer than the bias
* start-up at every corner

.param range_from_logic=1

.if (slow > 0.5)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_reset_slow.vvp"] delay=150p
.else
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_reset_fast.vvp"] delay=150p
.endif
.include benches/sequencer_body.sp
