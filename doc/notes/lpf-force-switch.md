# Filter force switch too resistive

A force switch of 8 fins at 20 nm measured 0.83 to 1.26 kOhm over vc of 0.2
to 0.5 V (scratch runs of the filter leaf), where well under 1 kOhm was
wanted so that a forced level reaches vc closely during calibration.

Cause: too few fins for the low gate overdrive at 0.7 V.

Fix: 20 fins at 30 nm on each side of the transmission gate. This gives
390 to 613 Ohm at tt and 569 to 916 Ohm at ss, with about 35% less leakage
than 16 fins at 20 nm of the same on resistance.

Later change: the switch now sits on vx behind a buffered level selector,
whose buffer senses vx beyond the switch, so the switch's resistance no
longer sets the forced level (doc/notes/lpf-buffer-offset.md).
