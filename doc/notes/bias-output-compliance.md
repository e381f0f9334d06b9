# Bias output followed the pump's input voltage

At ff process and 125 C the pump's input diode holds ibias at 0.238 V, and the
bias leaf then delivered 10.86 uA into it (scratch run of the pump bench's
nominal measurement with the ff header at 125 C). Swept alone, icp rose by
about 25% per volt as its output voltage fell, at every corner, so it was
2.2% higher at 0.238 V than at 0.35 V (scratch DC sweeps of the bias leaf,
switched capacitor idle).

Cause: NPA, which sets the current, has its drain on node a at V_mid, while
NPC has its drain on the pump's diode, some 0.1 V lower. The slope does not
come from channel length: the same sweep with 640 nm devices gave 23 to 28%
per volt.

Fix: NPA, NPC, NPL and NPR each drive their output through a cascode, so all
four see the same drain voltage. The cascode gates sit on vlo through 100 kOhm
and 1 pF. Tied straight to vlo, they carried the switched capacitor's kick on
node a to every output, and the ripple on icp rose from 0.1% to 2.2% peak to
peak at tt. With the filter, icp moves by less than 0.1% at tt, 0.4% at ff
and 125 C and 0.7% at ss between 0.2 and 0.35 V (same sweeps), and its ripple
is 0.13% at tt, 0.06% at ss and 0.50% at ff (scratch 2 us runs of the bias
leaf alone). The first run, repeated, gives 10.72 uA into the same 0.238 V.
