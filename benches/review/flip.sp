correlation of the standard input with its code inverted every other period, whole channel with its sequencer

.include benches/sequencer.sp
.include benches/correlation_run.sp
.include benches/review/flip_input.sp
.end
