# Level buffer offset too large for the sink row

With two seeds the forced-level bench read a sink error of 1.157, 1.159 and
1.364 mV at tt, ss and ff against 2.4 mV. The buffer's offset was 0.87,
0.99 and 0.86 mV sigma at tt, ss and ff (scratch operating points of the
filter leaf with the bias leaf at V_mid, 16 seeds, draws in the filter leaf
only), so three sigmas did not fit at ss.

Cause: every device of the rail-to-rail input stage adds its share. At tt
the two input pairs gave 0.46 mV and the four mirror groups 0.75 mV. More
units at the same tail current did not scale the offset down at ss. With
four times the units in the pairs and mirrors it fell only to 0.73 mV,
where halved draws alone would give 0.50 mV. The units then ran at a
quarter of their current density, which is the likely cause, but this was
not pursued.

Fix: three copies of the input stage in parallel. The tails carry 24 uA
(Ntail_n 2400 units, Ntail_p 192), the pairs have 3072 units and the
mirrors 6144, so every unit keeps its old current density and nominal
levels do not move. Ccomp grows to 15 pF with the input stage's
transconductance, and Rzero falls to 4 kOhm. The offset is now 0.51, 0.58
and 0.52 mV sigma at tt, ss and ff (worst of 16 seeds 0.74, 0.85 and 0.74
mV; at ff one seed had no operating point in the scratch run and was left
out). In scratch loop-gain runs with the loop broken at the buffer's vx
input by a large inductor (a setup of its own, so its crossings differ from
those of the phase margin note), the phase margin at V_lo went from 79, 80
and 78 degrees to 83, 85 and 80 degrees, and the crossing stays at 2.4 to
17 MHz. When forced the buffer draws 125 uA at ff and -40 C instead of 85
uA, and the idle leaf leaks 130 nA instead of 48 nA (`forced.py --leaf`).

Forced-level bench, seeds 1 and 2, schematic: sink error worst 0.635, 0.864
and 0.852 mV at tt, ss and ff. Without mismatch the figures moved by 0.003
mV at most (level 0.406, 0.326 and 0.550 mV, sink 0.052, 0.417 and 0.173
mV, step 117.03, 135.83 and 99.75 mV).

Runs: `signoff sim signoff/sinter_tile.toml forced --corner tt` (also ss
and ff) before and after the change, and scratch operating-point and
loop-gain runs of the filter leaf with the bias leaf (not kept).
