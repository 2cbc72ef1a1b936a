held current of every cell, written by the conveyor and read through the steering, control lines from the testbench

.include benches/hold_stimulus.sp
.include benches/hold_run.sp
.end
