correlation of the standard input, whole channel with its sequencer

.include benches/sequencer.sp
.include benches/correlation_run.sp
.include benches/standard_input.sp
.end
