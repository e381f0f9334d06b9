# Jitter budget

The model bench estimates the integrated jitter of the output at 3.2 GHz
(N = 12.8) from 1 kHz to 100 MHz. It prints `jitter_ps`, the worst of its
three pump sets (no mismatch, and the highest and the lowest net-current
seed of 32), and `jitter_nominal_ps`, the set without mismatch. Every
figure is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the budget takes sensitivities and
device noise from the schematic leaves, turns each source into a phase
noise spectrum, and shapes it with the model's linear loop at the band and
trim that the logic's calibration chose for that pump set. No noiseless
transient is read as random jitter.

The equations are in model/jitter.py and the decks in benches/model.py
(the jitter budget part). You find each source's figure for each pump set
in the bench's log, under "jitter budget", with the free-running ring's
phase noise at 1 MHz and the largest devices of the ring's control path.
The plain tt run draws the phase noise by source into
doc/plots/phase_noise_tt.png.

## Sources

| Source | Enters the loop at | Found from |
|---|---|---|
| Ring stages | the ring, 1/(1+G) | impulse sensitivity from charge kicks, device noise from .noise at eight held points of the cycle |
| Ring control path and bias | the ring, 1/(1+G) | .noise of the short-circuit current into the ring's supply node, referred to vctrl, times K_VCO |
| Filter R1 and R2 | the ring, 1/(1+G) | 4kT/R across each resistor, through the filter's nodal equations to vctrl, times K_VCO |
| Main and auxiliary pumps | the detector, N G/(1+G) | .noise of the pump leaf on the bias leaf's icp, outputs held at the locked vc, up and down sources on |
| Reference | the detector, N G/(1+G) | a stated floor of -150 dBc/Hz at 250 MHz |
| Detector | the detector, N G/(1+G) | a stated floor of -160 dBc/Hz at 250 MHz |
| Modulator | itself | the loop's phase at every reference edge over one whole period of the ratio sequence that the modulator's RTL produces in Icarus (model/modulator.py; model/spur.py's phase_sequence, with the set's four pump currents and the reset overlap), line powers summed over the band |

The modulator's figure is quantization noise, a deterministic pattern, and
not random jitter. It is added to the others in quadrature, as are all the
sources, which are taken as uncorrelated.

## Ring stages

The sensitivity deck runs the ring leaf at the band and control voltage of
3.2 GHz, with its own bias leaf, output buffer and divider cell, in several
copies side by side in one transient. The stage nodes fall into classes of
like nodes by what touches them (at present p0, n0, p2 and n2 carry the
band capacitors, p1 and n1 drive the output inverters, p3 and n3 neither).
One node of each class is kicked in its own copy, seven kicks of 0.5 fC
each, 6/7 of a period apart, so the kicks step around the cycle. A plain
copy runs beside them, and each kick's lasting shift is the change in the
mean delay of every stage crossing between the kicked and the plain copy,
read from 0.55 of a period after the kick to the next. Because all copies
share one set of time steps, the integration's own error drops out of the
delay.

This gives h(x) = Gamma(x)/q_max in rad/C at each kick phase x. The noise
decks hold every stage node and the supply at eight points of the plain
copy's last cycle and read the short-circuit noise current of each class's
node from 1 kHz to 10 GHz. The level at 3.2 GHz is taken as white and the
rest as flicker. The free-running phase noise is then

S_phi(f) = sum over classes of n [ mean(h^2 S_white) + (mean(h sqrt(S_flicker(f))))^2 ] / (2 pi f)^2

which is Hajimiri's L = Gamma_rms^2 i^2/df / (2 q_max^2 dw^2) with the
noise weighted by the sensitivity at each point of the cycle, and with
flicker noise folding only through the mean of the sensitivity. The ring's
sensitivity has a large mean (its dc over rms is +0.59 to +0.74 over the
classes and corners), so symmetry does not cancel the stages' own flicker
noise.

The noise decks leave out the output buffer and the divider cell. With
every stage node held nothing past the ring's output inverters reaches a
sensed current, and the cell's latch made each operating point 40 times
dearer. Each held point is its own deck, with nodesets from the transient,
because each .noise solves its own operating point, and started from
another held point's nodesets it fell back on gmin stepping.

## Control path, filter and pumps

With the stage nodes and the supply held, the noise of every other device
of the ring leaf and of the bias leaf reaches only the supply's sensed
current. The bench subtracts the stage devices' share, refers the rest to
vctrl through the same analysis's gain, and multiplies by K_VCO of the
fitted ring table. An operating point cannot run the bias leaf's switched
capacitor, so a resistor from its node a to ground stands in for it, sized
so that icp matches the leaf's orbit (63.5 kOhm at tt). Its 4kT/R stands in
for the capacitor's sampled noise.

The pump runs in its up and its down state. The noise at vc, at vx and of
their sum gives the two outputs' correlation through the shared bias. Each
state's noise counts only for its share of the period, the reset overlap
plus the mean lag on that side, taken from the modulator run of the same
pump set. A current noise i is a phase error of
2 pi (i_vc Z_vc + i_vx Z_vx) / (I_M Z_vc - I_S Z_vx), so at low offsets the
pumps' noise is divided by the net current, a quarter of I_CPM.

## Assumptions

- Every node of a class has its representative's sensitivity and noise,
  shifted in phase.
- The sensed noise at 3.2 GHz stands for the white noise near every
  harmonic.
- The control path acts as frequency noise up to 100 MHz.
- The pumps add no noise while both their sources are off.
- The reference floor stands for a clean crystal source. The pad's own 50
  ohm noise on its 20 ps edges is about -175 dBc/Hz.
- The detector floor is about 0.1 ps rms an edge.

## Results

Integrated jitter from 1 kHz to 100 MHz in ps, from `signoff sim
signoff/sinter_tile.toml model --corner X` on the schematic leaves with the
model's loop. The figures are estimates.

| Source | tt, no mismatch | ss, no mismatch | ss, seed 7 | ff, no mismatch | ff, seed 17 |
|---|---|---|---|---|---|
| ring stages | 4.41 | 4.78 | 4.83 | 4.13 | 4.26 |
| ring control path and bias | 17.11 | 14.34 | 14.55 | 17.58 | 18.14 |
| filter R1 and R2 | 1.05 | 1.05 | 1.06 | 0.98 | 1.01 |
| pumps | 0.80 | 0.73 | 0.76 | 0.87 | 0.84 |
| reference floor | 0.09 | 0.09 | 0.09 | 0.10 | 0.09 |
| detector floor | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 |
| modulator quantization noise | 3.14 | 2.11 | 2.05 | 5.09 | 4.76 |
| total | 17.99 | 15.31 | 15.53 | 18.81 | 19.27 |

At tt the no-mismatch set is the worst (17.99 ps), and seeds 17 and 12
give 17.78 and 17.82 ps. `jitter_ps` is 17.99, 15.53 and 19.27 ps at tt, ss and
ff, over the 12 ps row and the 9 ps stretch row at every corner. The cause
is the ring's control path (see the note "Jitter over its limit: the
ring's control path"). Free-running at
1 MHz the ring stages give -80.5 to -80.8 dBc/Hz and the control path -67.9
to -68.8 dBc/Hz. Pump mismatch folds little of the modulator's noise at
3.2 GHz: at tt the seeds move it from 3.14 to 3.21 and 3.27 ps.

## Accuracy and cost

In a scratch run at tt with 20 kicks for each class in place of 7, the ring
stages gave 5.03 ps against 4.41 and the total 18.15 against 17.99 ps, so
the bench's ring figure reads about 12% low. Kicks of 0.25 and 0.5 fC gave
shifts within 4% of proportional. Leaving the divider cell off the ring
moved the mean and rms sensitivity by 5% and 2% in a scratch run, and it
stays on, because every block is loaded with its next stage.

The budget costs 0.69 CPU minutes at tt, 0.62 at ss and 0.83 at ff, where
two trims add pump decks and their operating points, in the runs above on
a shared machine, where the rest of the model bench ran 10 to 20% dearer
than in the last CI run. The sensitivity transient takes 0.51 to 0.66 of
it, the noise decks 0.02 to 0.08 and the script 0.07.
