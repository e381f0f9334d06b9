# Level buffer offset against forced_sink

sink_error_mv is vx against V_mid while the buffer sinks I_CPM, so the
buffer's offset counts in full, where the move of vx from idle to sinking
would cancel it. With seeds 1 and 2 the sink error reached 1.157, 1.159
and 1.364 mV at tt, ss and ff against 2.4 mV (0.050, 0.414 and 0.174 mV
without mismatch). Earlier runs with seeds 1 to 3 gave the same worst
values and moved the error by about 1.0 mV standard deviation. A scratch
run at ss with seeds 1 to 4 in all four segments moved the V_lo, V_mid,
V_hi and sink errors of each seed alike within 0.06 mV, so the bench runs
only the sink segment for each seed.

Cause: an offset of about 1 mV sigma is too large for the row. Three sigmas
added to the nominal error miss 2.4 mV at every corner, though the seeds
run here do not. Fix: none made here (the buffer is in the filter leaf). To
fit three sigmas at ss the offset must fall below about 0.66 mV sigma.

Runs: `signoff sim signoff/sinter_tile.toml forced --corner tt` (also ss
and ff), with seeds 1 and 2 and before that 1 to 3, and the scratch run at
ss, schematic (not kept).

The fix came later: the level buffer is now three copies of its input stage
(see "Level buffer offset too large for the sink row"), and the sink error
is 0.635, 0.864 and 0.852 mV at tt, ss and ff with the same seeds.
