* sequencer in Icarus through d_cosim with a 150 ps clock-to-output delay, clock and reset through
* 50 Ohm; it leaves reset in the range of the run, and its clear after reset is cut to 8 clocks, so the range
* line is held in the run's range from the start

.param range_from_logic=0

.if (slow > 0.5)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_slow.vvp"] delay=150p
.else
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_fast.vvp"] delay=150p
.endif
.include benches/sequencer_body.sp
