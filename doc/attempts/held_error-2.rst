Held error, attempt 2: the drawn array
======================================

Change
------

The channel's testbenches simulate the extracted array in place of its schematic with estimated wire loads.
The first drawing gave 13.99 % at tt in the channel's hold testbench (commit 0f05a21 in its first form). The
drawing was changed as the design notes (drawn array) tell: the bus and the summing nodes between distant vssa
shields, the cell's switching and quiet tracks apart with a shield in channel A, the quiet devices and risers
away from the control lines, and the digital supplies away from q and the bus (commits 0f05a21, 6347a91 and
the next). The hold testbench also steers every cell for one chip after the clear before the first write,
because the clear's release moved every cell at once during the first write, and the sequencer's first write
after a clear reaches no valid output.

Result
------

Hold testbench at tt, schematic blocks with the extracted array (``signoff sim`` of the working tree): 13.99 %
with the first shielded drawing, 31.2 % with wrb beside the memory gate's track in channel A (1.28 fF), 4.99 %
with the shield in channel A and the first write at the clear's release (cell 0 read -5.0 %, the others
within 2.9 %), and 2.87 % with the first write one chip after the clear. The figures at every corner are
those of the sign-off run in the README.
