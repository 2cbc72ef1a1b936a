* standard input, 0.4 FS dark and 1.8 FS lit, code 0000111101011001, advance chips ahead of the filter (a quarter
* chip, so the conveyor settles into the dump first; 0 puts the edge at the start of W)
.param advance=0.25
ipd_dark kpd iin {0.4*fs}
ipd_run1 kpd iin pulse(0 {1.4*fs} {t0+4*tc-advance*tc} 2n 2n {4*tc-2n} {16*tc})
ipd_run2 kpd iin pulse(0 {1.4*fs} {t0+9*tc-advance*tc} 2n 2n {1*tc-2n} {16*tc})
ipd_run3 kpd iin pulse(0 {1.4*fs} {t0+11*tc-advance*tc} 2n 2n {2*tc-2n} {16*tc})
ipd_run4 kpd iin pulse(0 {1.4*fs} {t0+15*tc-advance*tc} 2n 2n {1*tc-2n} {16*tc})
