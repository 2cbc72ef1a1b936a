* standard input whose code is inverted every other period, a quarter chip ahead of the filter
.param advance=0.25
ipd_dark kpd iin {0.4*fs}

* code 0000111101011001
ipd_run1 kpd iin pulse(0 {1.4*fs} {t0+4*tc-advance*tc} 2n 2n {4*tc-2n} {32*tc})
ipd_run2 kpd iin pulse(0 {1.4*fs} {t0+9*tc-advance*tc} 2n 2n {1*tc-2n} {32*tc})
ipd_run3 kpd iin pulse(0 {1.4*fs} {t0+11*tc-advance*tc} 2n 2n {2*tc-2n} {32*tc})
ipd_run4 kpd iin pulse(0 {1.4*fs} {t0+15*tc-advance*tc} 2n 2n {1*tc-2n} {32*tc})

* inverted, 1111000010100110
ipd_inv1 kpd iin pulse(0 {1.4*fs} {t0+16*tc-advance*tc} 2n 2n {4*tc-2n} {32*tc})
ipd_inv2 kpd iin pulse(0 {1.4*fs} {t0+24*tc-advance*tc} 2n 2n {1*tc-2n} {32*tc})
ipd_inv3 kpd iin pulse(0 {1.4*fs} {t0+26*tc-advance*tc} 2n 2n {1*tc-2n} {32*tc})
ipd_inv4 kpd iin pulse(0 {1.4*fs} {t0+29*tc-advance*tc} 2n 2n {2*tc-2n} {32*tc})
