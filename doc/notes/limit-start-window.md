# Limit bench: band 0 window too short at ff, 125 C and 0.665 V

At the crossing of the fast process with 125 C and 0.665 V the limit bench
stopped with "2 settled ring edges from 0.6 ns to 1.8 ns": band 0 held three
first-cell periods (six ring cycles) from the start of the run, its window
opened at 0.6 ns, and the ring with the drift-compensated offset takes about
1 ns to settle from its .ic start, so too few edges were left in the window
(`make crossings`, scratch run of the limit bench at ff with --at temp=125
--at vdd=0.665).

Band 0 now holds five first-cell periods and its window opens at 1 ns. The
other bands are unchanged.
