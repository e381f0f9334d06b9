# Band capacitors weakened by their switches

Band 0 showed more tuning span than band 7 in scratch runs on the ring leaf
at tt, and the band steps were uneven.

Cause: the switch resistance in series with each band capacitor hid part of
the capacitance from faster edges, so the effective load fell as the band
rose.

Fix: the PMOS band switches are sized at about 1.1 fins per fF of band
capacitance (5, 11 and 24 fins). The ring bench at tt then measured spans of
1.354 to 1.380x in every band.
