# vc leaves its window when a part calibrated cold heats up

The logic bench case `heated_after_calibration` fails and is kept as a listed
miss. The part is calibrated in the model with the ss band table run 10%
slower, standing for -40 C at 0.665 V, on the target that calibration locks
lowest (2.645 GHz, band 6, vc about 0.23 V from the table). The ring is then
sped up by 10% in 20 steps over 20 us, as it would be at 125 C. The loop
follows by lowering vc, which falls below 0.2 V 4.0 us into the ramp, after
2% of drift, while lock is still asserted (the model's vc assertion, first
at vc = 0.1999 V).

The cause is the ring's drift at fixed codes (9 to 11% in the first cut),
which is larger than the room below the locked vc that the band search
leaves at the calibration supply (design review R3-4). The fix is the one the
review gives: cut the drift below the room, in the VIC or the bias, or let the
logic step the band when vc leaves a window. Neither is in place yet.

Run: `build/venv/bin/python benches/logic.py` (model around the RTL in Icarus,
band tables typed from the ring bench at ss), model only, no schematic run.
