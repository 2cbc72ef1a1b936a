* the held state of every cell with nothing written: each memory gate is tied through 1 GOhm to the
* dump's memory gate, which the dump holds at J with the photodiode at mid-scale; the pole is below 1 Hz
rhold0 xarray.xcell0.g xarray.xdump.q 1g
rhold1 xarray.xcell1.g xarray.xdump.q 1g
rhold2 xarray.xcell2.g xarray.xdump.q 1g
rhold3 xarray.xcell3.g xarray.xdump.q 1g
rhold4 xarray.xcell4.g xarray.xdump.q 1g
rhold5 xarray.xcell5.g xarray.xdump.q 1g
rhold6 xarray.xcell6.g xarray.xdump.q 1g
rhold7 xarray.xcell7.g xarray.xdump.q 1g
rhold8 xarray.xcell8.g xarray.xdump.q 1g
rhold9 xarray.xcell9.g xarray.xdump.q 1g
rhold10 xarray.xcell10.g xarray.xdump.q 1g
rhold11 xarray.xcell11.g xarray.xdump.q 1g
rhold12 xarray.xcell12.g xarray.xdump.q 1g
rhold13 xarray.xcell13.g xarray.xdump.q 1g
rhold14 xarray.xcell14.g xarray.xdump.q 1g
rhold15 xarray.xcell15.g xarray.xdump.q 1g
