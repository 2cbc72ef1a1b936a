held current of every cell after a 32-chip hold, written by the conveyor and read through the steering, control lines from the testbench

.include benches/review/hold_stimulus_long.sp
.include benches/hold_run.sp
.end
