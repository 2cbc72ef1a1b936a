Ripple, attempt 1: range switch and the slow range's start
==========================================================

Change
------

The range switch XMN1 of dowtap_rf is 80 um wide in place of 20 um, and R1 22.6 um long in place of 22 um, so
the switch's resistance, which follows vdda through its gate, is about a quarter of its former share of the
fast range's Rf (commit 6347a91). The correlation, ripple and skew testbenches hold the range line in the
run's range from the operating point on (commit 96d4ed6), so the slow range no longer starts in the fast range
and changes range 3.5 chips before the first write (design notes, supply ripple).

Result
------

Ripple testbench at ss_cold, schematic with the extracted array of the working tree after commit 1450633 (the
range switch at 80 um, the drawing of commit 0f05a21): -44.2 dB in the fast range and -46.7 dB in the slow
range, against -29.3 and -27.8 dB. The figures at every corner are those of the sign-off run in the README.
