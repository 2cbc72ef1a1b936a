* the held state of every cell with nothing written: each memory gate is tied through 10 MOhm to the
* dump's memory gate, which the dump holds at J with the photodiode at mid-scale; 10 MOhm keeps a held
* gate within 2 mV of the dump's under 0.2 nA of gate current, and its pole (about 100 kHz) sits a decade
* under the lowest loop crossing (1.4 MHz)
rhold0 xarray.xcell0.g xarray.xdump.q 10meg
rhold1 xarray.xcell1.g xarray.xdump.q 10meg
rhold2 xarray.xcell2.g xarray.xdump.q 10meg
rhold3 xarray.xcell3.g xarray.xdump.q 10meg
rhold4 xarray.xcell4.g xarray.xdump.q 10meg
rhold5 xarray.xcell5.g xarray.xdump.q 10meg
rhold6 xarray.xcell6.g xarray.xdump.q 10meg
rhold7 xarray.xcell7.g xarray.xdump.q 10meg
rhold8 xarray.xcell8.g xarray.xdump.q 10meg
rhold9 xarray.xcell9.g xarray.xdump.q 10meg
rhold10 xarray.xcell10.g xarray.xdump.q 10meg
rhold11 xarray.xcell11.g xarray.xdump.q 10meg
rhold12 xarray.xcell12.g xarray.xdump.q 10meg
rhold13 xarray.xcell13.g xarray.xdump.q 10meg
rhold14 xarray.xcell14.g xarray.xdump.q 10meg
rhold15 xarray.xcell15.g xarray.xdump.q 10meg
