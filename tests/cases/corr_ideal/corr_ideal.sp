ideal correlation written by ngspice's wrdata, for the correlation post's tests
voutp outp 0 pwl(0 0 8.8500e-08 0.000000e+00 1.1250e-07 0.000000e+00 1.1350e-07 0.000000e+00 1.3750e-07 0.000000e+00 1.3850e-07 0.000000e+00 1.6250e-07 0.000000e+00 1.6350e-07 -4.200000e-02 1.8750e-07 -4.200000e-02 1.8850e-07 0.000000e+00 2.1250e-07 0.000000e+00 2.1350e-07 0.000000e+00 2.3750e-07 0.000000e+00 2.3850e-07 -4.200000e-02 2.6250e-07 -4.200000e-02 2.6350e-07 0.000000e+00 2.8750e-07 0.000000e+00 2.8850e-07 -4.200000e-02 3.1250e-07 -4.200000e-02 3.1350e-07 0.000000e+00 3.3750e-07 0.000000e+00 3.3850e-07 0.000000e+00 3.6250e-07 0.000000e+00 3.6350e-07 -4.200000e-02 3.8750e-07 -4.200000e-02 3.8850e-07 0.000000e+00 4.1250e-07 0.000000e+00 4.1350e-07 0.000000e+00 4.3750e-07 0.000000e+00 4.3850e-07 0.000000e+00 4.6250e-07 0.000000e+00 4.6350e-07 1.680000e-01 4.8750e-07 1.680000e-01 4.8850e-07 0.000000e+00 5.1250e-07 0.000000e+00 5.1350e-07 0.000000e+00 5.3750e-07 0.000000e+00 5.3850e-07 0.000000e+00 5.6250e-07 0.000000e+00 5.6350e-07 -4.200000e-02 5.8750e-07 -4.200000e-02 5.8850e-07 0.000000e+00 6.1250e-07 0.000000e+00 6.1350e-07 0.000000e+00 6.3750e-07 0.000000e+00 6.3850e-07 -4.200000e-02 6.6250e-07 -4.200000e-02 6.6350e-07 0.000000e+00 6.8750e-07 0.000000e+00 6.8850e-07 -4.200000e-02 7.1250e-07 -4.200000e-02 7.1350e-07 0.000000e+00 7.3750e-07 0.000000e+00 7.3850e-07 0.000000e+00 7.6250e-07 0.000000e+00 7.6350e-07 -4.200000e-02 7.8750e-07 -4.200000e-02 7.8850e-07 0.000000e+00 8.1250e-07 0.000000e+00 8.1350e-07 0.000000e+00 8.3750e-07 0.000000e+00 8.3850e-07 0.000000e+00 8.6250e-07 0.000000e+00 8.6350e-07 1.680000e-01 8.8750e-07 1.680000e-01 8.8850e-07 0.000000e+00 9.1250e-07 0.000000e+00 9.1350e-07 0.000000e+00 9.3750e-07 0.000000e+00 9.3850e-07 0.000000e+00 9.6250e-07 0.000000e+00 9.6350e-07 -4.200000e-02 9.8750e-07 -4.200000e-02 9.8850e-07 0.000000e+00 1.0125e-06 0.000000e+00 1.0135e-06 0.000000e+00 1.0375e-06 0.000000e+00 1.0385e-06 -4.200000e-02 1.0625e-06 -4.200000e-02 1.0635e-06 0.000000e+00 1.0875e-06 0.000000e+00 1.0885e-06 -4.200000e-02 1.1125e-06 -4.200000e-02 1.1135e-06 0.000000e+00 1.1375e-06 0.000000e+00 1.1385e-06 0.000000e+00 1.1625e-06 0.000000e+00 1.1635e-06 -4.200000e-02 1.1875e-06 -4.200000e-02 1.1885e-06 0.000000e+00 1.2125e-06 0.000000e+00 1.2135e-06 0.000000e+00 1.2375e-06 0.000000e+00 1.2385e-06 0.000000e+00 1.2625e-06 0.000000e+00 1.2635e-06 1.680000e-01 1.2875e-06 1.680000e-01)
voutn outn 0 pwl(0 0 8.8500e-08 -0.000000e+00 1.1250e-07 -0.000000e+00 1.1350e-07 -0.000000e+00 1.3750e-07 -0.000000e+00 1.3850e-07 -0.000000e+00 1.6250e-07 -0.000000e+00 1.6350e-07 4.200000e-02 1.8750e-07 4.200000e-02 1.8850e-07 -0.000000e+00 2.1250e-07 -0.000000e+00 2.1350e-07 -0.000000e+00 2.3750e-07 -0.000000e+00 2.3850e-07 4.200000e-02 2.6250e-07 4.200000e-02 2.6350e-07 -0.000000e+00 2.8750e-07 -0.000000e+00 2.8850e-07 4.200000e-02 3.1250e-07 4.200000e-02 3.1350e-07 -0.000000e+00 3.3750e-07 -0.000000e+00 3.3850e-07 -0.000000e+00 3.6250e-07 -0.000000e+00 3.6350e-07 4.200000e-02 3.8750e-07 4.200000e-02 3.8850e-07 -0.000000e+00 4.1250e-07 -0.000000e+00 4.1350e-07 -0.000000e+00 4.3750e-07 -0.000000e+00 4.3850e-07 -0.000000e+00 4.6250e-07 -0.000000e+00 4.6350e-07 -1.680000e-01 4.8750e-07 -1.680000e-01 4.8850e-07 -0.000000e+00 5.1250e-07 -0.000000e+00 5.1350e-07 -0.000000e+00 5.3750e-07 -0.000000e+00 5.3850e-07 -0.000000e+00 5.6250e-07 -0.000000e+00 5.6350e-07 4.200000e-02 5.8750e-07 4.200000e-02 5.8850e-07 -0.000000e+00 6.1250e-07 -0.000000e+00 6.1350e-07 -0.000000e+00 6.3750e-07 -0.000000e+00 6.3850e-07 4.200000e-02 6.6250e-07 4.200000e-02 6.6350e-07 -0.000000e+00 6.8750e-07 -0.000000e+00 6.8850e-07 4.200000e-02 7.1250e-07 4.200000e-02 7.1350e-07 -0.000000e+00 7.3750e-07 -0.000000e+00 7.3850e-07 -0.000000e+00 7.6250e-07 -0.000000e+00 7.6350e-07 4.200000e-02 7.8750e-07 4.200000e-02 7.8850e-07 -0.000000e+00 8.1250e-07 -0.000000e+00 8.1350e-07 -0.000000e+00 8.3750e-07 -0.000000e+00 8.3850e-07 -0.000000e+00 8.6250e-07 -0.000000e+00 8.6350e-07 -1.680000e-01 8.8750e-07 -1.680000e-01 8.8850e-07 -0.000000e+00 9.1250e-07 -0.000000e+00 9.1350e-07 -0.000000e+00 9.3750e-07 -0.000000e+00 9.3850e-07 -0.000000e+00 9.6250e-07 -0.000000e+00 9.6350e-07 4.200000e-02 9.8750e-07 4.200000e-02 9.8850e-07 -0.000000e+00 1.0125e-06 -0.000000e+00 1.0135e-06 -0.000000e+00 1.0375e-06 -0.000000e+00 1.0385e-06 4.200000e-02 1.0625e-06 4.200000e-02 1.0635e-06 -0.000000e+00 1.0875e-06 -0.000000e+00 1.0885e-06 4.200000e-02 1.1125e-06 4.200000e-02 1.1135e-06 -0.000000e+00 1.1375e-06 -0.000000e+00 1.1385e-06 -0.000000e+00 1.1625e-06 -0.000000e+00 1.1635e-06 4.200000e-02 1.1875e-06 4.200000e-02 1.1885e-06 -0.000000e+00 1.2125e-06 -0.000000e+00 1.2135e-06 -0.000000e+00 1.2375e-06 -0.000000e+00 1.2385e-06 -0.000000e+00 1.2625e-06 -0.000000e+00 1.2635e-06 -1.680000e-01 1.2875e-06 -1.680000e-01)
isump 0 sump pwl(0 0 8.8500e-08 0.000000e+00 1.1250e-07 0.000000e+00 1.1350e-07 0.000000e+00 1.3750e-07 0.000000e+00 1.3850e-07 0.000000e+00 1.6250e-07 0.000000e+00 1.6350e-07 -1.400000e-05 1.8750e-07 -1.400000e-05 1.8850e-07 0.000000e+00 2.1250e-07 0.000000e+00 2.1350e-07 0.000000e+00 2.3750e-07 0.000000e+00 2.3850e-07 -1.400000e-05 2.6250e-07 -1.400000e-05 2.6350e-07 0.000000e+00 2.8750e-07 0.000000e+00 2.8850e-07 -1.400000e-05 3.1250e-07 -1.400000e-05 3.1350e-07 0.000000e+00 3.3750e-07 0.000000e+00 3.3850e-07 0.000000e+00 3.6250e-07 0.000000e+00 3.6350e-07 -1.400000e-05 3.8750e-07 -1.400000e-05 3.8850e-07 0.000000e+00 4.1250e-07 0.000000e+00 4.1350e-07 0.000000e+00 4.3750e-07 0.000000e+00 4.3850e-07 0.000000e+00 4.6250e-07 0.000000e+00 4.6350e-07 5.600000e-05 4.8750e-07 5.600000e-05 4.8850e-07 0.000000e+00 5.1250e-07 0.000000e+00 5.1350e-07 0.000000e+00 5.3750e-07 0.000000e+00 5.3850e-07 0.000000e+00 5.6250e-07 0.000000e+00 5.6350e-07 -1.400000e-05 5.8750e-07 -1.400000e-05 5.8850e-07 0.000000e+00 6.1250e-07 0.000000e+00 6.1350e-07 0.000000e+00 6.3750e-07 0.000000e+00 6.3850e-07 -1.400000e-05 6.6250e-07 -1.400000e-05 6.6350e-07 0.000000e+00 6.8750e-07 0.000000e+00 6.8850e-07 -1.400000e-05 7.1250e-07 -1.400000e-05 7.1350e-07 0.000000e+00 7.3750e-07 0.000000e+00 7.3850e-07 0.000000e+00 7.6250e-07 0.000000e+00 7.6350e-07 -1.400000e-05 7.8750e-07 -1.400000e-05 7.8850e-07 0.000000e+00 8.1250e-07 0.000000e+00 8.1350e-07 0.000000e+00 8.3750e-07 0.000000e+00 8.3850e-07 0.000000e+00 8.6250e-07 0.000000e+00 8.6350e-07 5.600000e-05 8.8750e-07 5.600000e-05 8.8850e-07 0.000000e+00 9.1250e-07 0.000000e+00 9.1350e-07 0.000000e+00 9.3750e-07 0.000000e+00 9.3850e-07 0.000000e+00 9.6250e-07 0.000000e+00 9.6350e-07 -1.400000e-05 9.8750e-07 -1.400000e-05 9.8850e-07 0.000000e+00 1.0125e-06 0.000000e+00 1.0135e-06 0.000000e+00 1.0375e-06 0.000000e+00 1.0385e-06 -1.400000e-05 1.0625e-06 -1.400000e-05 1.0635e-06 0.000000e+00 1.0875e-06 0.000000e+00 1.0885e-06 -1.400000e-05 1.1125e-06 -1.400000e-05 1.1135e-06 0.000000e+00 1.1375e-06 0.000000e+00 1.1385e-06 0.000000e+00 1.1625e-06 0.000000e+00 1.1635e-06 -1.400000e-05 1.1875e-06 -1.400000e-05 1.1885e-06 0.000000e+00 1.2125e-06 0.000000e+00 1.2135e-06 0.000000e+00 1.2375e-06 0.000000e+00 1.2385e-06 0.000000e+00 1.2625e-06 0.000000e+00 1.2635e-06 5.600000e-05 1.2875e-06 5.600000e-05)
isumn 0 sumn pwl(0 0 8.8500e-08 -0.000000e+00 1.1250e-07 -0.000000e+00 1.1350e-07 -0.000000e+00 1.3750e-07 -0.000000e+00 1.3850e-07 -0.000000e+00 1.6250e-07 -0.000000e+00 1.6350e-07 1.400000e-05 1.8750e-07 1.400000e-05 1.8850e-07 -0.000000e+00 2.1250e-07 -0.000000e+00 2.1350e-07 -0.000000e+00 2.3750e-07 -0.000000e+00 2.3850e-07 1.400000e-05 2.6250e-07 1.400000e-05 2.6350e-07 -0.000000e+00 2.8750e-07 -0.000000e+00 2.8850e-07 1.400000e-05 3.1250e-07 1.400000e-05 3.1350e-07 -0.000000e+00 3.3750e-07 -0.000000e+00 3.3850e-07 -0.000000e+00 3.6250e-07 -0.000000e+00 3.6350e-07 1.400000e-05 3.8750e-07 1.400000e-05 3.8850e-07 -0.000000e+00 4.1250e-07 -0.000000e+00 4.1350e-07 -0.000000e+00 4.3750e-07 -0.000000e+00 4.3850e-07 -0.000000e+00 4.6250e-07 -0.000000e+00 4.6350e-07 -5.600000e-05 4.8750e-07 -5.600000e-05 4.8850e-07 -0.000000e+00 5.1250e-07 -0.000000e+00 5.1350e-07 -0.000000e+00 5.3750e-07 -0.000000e+00 5.3850e-07 -0.000000e+00 5.6250e-07 -0.000000e+00 5.6350e-07 1.400000e-05 5.8750e-07 1.400000e-05 5.8850e-07 -0.000000e+00 6.1250e-07 -0.000000e+00 6.1350e-07 -0.000000e+00 6.3750e-07 -0.000000e+00 6.3850e-07 1.400000e-05 6.6250e-07 1.400000e-05 6.6350e-07 -0.000000e+00 6.8750e-07 -0.000000e+00 6.8850e-07 1.400000e-05 7.1250e-07 1.400000e-05 7.1350e-07 -0.000000e+00 7.3750e-07 -0.000000e+00 7.3850e-07 -0.000000e+00 7.6250e-07 -0.000000e+00 7.6350e-07 1.400000e-05 7.8750e-07 1.400000e-05 7.8850e-07 -0.000000e+00 8.1250e-07 -0.000000e+00 8.1350e-07 -0.000000e+00 8.3750e-07 -0.000000e+00 8.3850e-07 -0.000000e+00 8.6250e-07 -0.000000e+00 8.6350e-07 -5.600000e-05 8.8750e-07 -5.600000e-05 8.8850e-07 -0.000000e+00 9.1250e-07 -0.000000e+00 9.1350e-07 -0.000000e+00 9.3750e-07 -0.000000e+00 9.3850e-07 -0.000000e+00 9.6250e-07 -0.000000e+00 9.6350e-07 1.400000e-05 9.8750e-07 1.400000e-05 9.8850e-07 -0.000000e+00 1.0125e-06 -0.000000e+00 1.0135e-06 -0.000000e+00 1.0375e-06 -0.000000e+00 1.0385e-06 1.400000e-05 1.0625e-06 1.400000e-05 1.0635e-06 -0.000000e+00 1.0875e-06 -0.000000e+00 1.0885e-06 1.400000e-05 1.1125e-06 1.400000e-05 1.1135e-06 -0.000000e+00 1.1375e-06 -0.000000e+00 1.1385e-06 -0.000000e+00 1.1625e-06 -0.000000e+00 1.1635e-06 1.400000e-05 1.1875e-06 1.400000e-05 1.1885e-06 -0.000000e+00 1.2125e-06 -0.000000e+00 1.2135e-06 -0.000000e+00 1.2375e-06 -0.000000e+00 1.2385e-06 -0.000000e+00 1.2625e-06 -0.000000e+00 1.2635e-06 -5.600000e-05 1.2875e-06 -5.600000e-05)
rsump sump 0 1
rsumn sumn 0 1
.control
tran 2.5n 1.2875e-06
echo "t0 = 8.75e-08" > timing.txt
echo "tc = 2.5e-08" >> timing.txt
echo "fs = 1e-05" >> timing.txt
echo "first_write = 8.75e-08" >> timing.txt
echo "write_delay = 0" >> timing.txt
echo "rt = 3000.0" >> timing.txt
rusage
let vp = v(outp) + 0.2
let vn = v(outn) + 0.2
let ip = v(sump) + 10u
let in = v(sumn) + 10u
wrdata samples.txt vp vn ip in
.endc
.end
