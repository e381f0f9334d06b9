# Level buffer offset with mismatch

The first level buffer used input pairs of 16 units and mirrors of 8 units.
With 15 mV of threshold mismatch per unit its offset at V_mid was 8.9 mV
sigma and 15.2 mV worst over 16 seeds at tt (scratch .op runs of the leaf,
drawn with measure/mismatch.py), against 5 mV for a level and 2.4 mV while
the buffer sinks I_CPM.

Cause: every device of the rail-to-rail input stage adds its own offset,
and the eight mirror devices carry as much transconductance as the inputs.
Scaling the pairs and the mirrors apart showed the mirrors to dominate.

Fix: input pairs of 1024 units and mirrors of 2048 units at 320 nm, with
8 uA tails so that each unit stays well above its leakage at 125 C. The
offset is now 0.83 mV sigma at tt and ff and 0.87 mV at ss (16 seeds,
worst 1.7 mV). The forced-level bench itself runs without mismatch.

These sizes were later changed again: see "Level buffer offset too large for
the sink row" (three copies of the input stage, 24 uA tails).
