# Loop bandwidth below 3 MHz at ss

At ss the model bench gave bw_min_mhz = 2.937 against the specification's
3 MHz, so the row bw_low was missed there. The least bandwidth was that of
seed 7, the lowest net pump current, calibrated at N 9.2144 to band 4 and
trim 3, with vc at 0.5 V and up events.

Cause: the loop gain is judged at 0.2 and 0.5 V, the ends of the control
range, while calibration trims the gain at V_mid (0.3305 V at ss). The ring's
K_VCO/f falls towards 0.5 V, the trim moves in steps of about 11.6%, and the
lowest seed carries 5.5% less net current than the nominal, so the three
added up to just under the limit at 0.5 V. The greatest bandwidth was
4.57 MHz, well inside 6 MHz.

Fix: the gain calibration's target for I_CPM R1 K_VCO/f, the relative count
step, went from 0.12 to 0.14 (GAIN_BOUNDARY in rtl/loop_sequencer.sv). The
value was chosen by running the RTL's calibration in the model on the fitted
blocks of the tt, ss and ff runs below, and mapping the measured count steps
through boundaries for targets from 0.12 to 0.15. At 0.14 the least and
greatest bandwidths over the corners lie 1.14 and 1.15 times inside 3 and
6 MHz. A nominal part (40 uA, 3 kOhm, 1.0 per volt) now takes trim 4.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 3.236 | 3.932 | 2.937 | 3.418 | 3.231 | 3.627 |
| bw_max_mhz | 4.178 | 4.833 | 4.574 | 5.232 | 3.798 | 4.434 |
| pm_min_deg | 60.58 | 59.24 | 56.56 | 54.40 | 56.97 | 57.95 |
| settle_us | 0.858 | 0.838 | 1.114 | 1.090 | 0.990 | 0.958 |
| frac_spur_dbc | -56.97 | -55.62 | -60.53 | -58.98 | -53.96 | -52.11 |

Every figure is from `signoff sim signoff/sinter_tile.toml model --corner X`,
model on the fitted schematic blocks, before and after the change to the
target, with the same netlists. At ff the 2.0 GHz target still fails
calibration (model-calibration-low-end-ff.md), so the ff figures cover the
targets that calibrated.
