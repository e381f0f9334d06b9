# Closed loop started off its balance

The first complete closed-loop runs at tt did not settle within 128 ns.
With the reference set to lead the first divider edge by 20 ps, the output
was 3,500 to 6,000 ppm slow in the two 40 ns windows (scratch run of the
loop deck, gear). With the reference set 5 ps ahead of the mean of five
divider edges from 7 ns, it was still 1,600 and 2,100 ppm slow (bench run
of that version through `signoff sim`), and the mean divider lag over each
five cycles moved by 90, 62, 31 and 13 ps in successive 20 ns.

Causes:

1. At N = 12.8 the modulator repeats the ratios 11, 14, 13, 13, 13, which
   move the divider edges by up to about 560 ps off a 4 ns grid, and the
   loop settles on the mean of that pattern. For its first six divider
   cycles after reset the modulator gives 11, 12, 11, 13, 13, 13, so five
   edges measured from 7 ns lay about 190 ps from the mean of the pattern
   that follows. The first version aligned to a single edge, 340 ps off.
2. The loop balances where the two pumps give the integrating capacitor no
   net charge, and the pumps' mismatch moves that point off zero lag. At
   the balance the auxiliary pump's mean current also flows in R1, so vx
   sits off vc. A start with vx = vc and zero lag is off on both counts.
3. Any start error decays with the loop's slow pole. From the plan's values
   (net integral current 2.5 nA a ps of lag into about 18.6 pF, K_VCO/f of
   1 per volt, 30 uV a ps across R1) the poles sit near 5.4 and 24 Mrad/s,
   so the slower one has a time constant near 185 ns, longer than the run.

4. The ring's output frequency rises by about 700 ppm over the first 12 ns
   of a run (whole deck, detector held off, align0 of the bench run), so a
   12 ns check run read about 600 ppm below the frequency that the loop
   starts from, and vc was preset about 0.5 mV high.
5. A start with vx above vc by the balance's drop across R1 does not hold:
   with the detector off nothing carries that current, so vc rose to vx
   within a few R1 C2 time constants, before the enable (bench run with the
   balance). Starting vc, vctrl and vx all at vx's balance instead left vc
   0.8 mV high at the enable; pulling it down moved vx by 0.1 mV and set
   off the slow pole again (first window 370 ppm, bench run).

6. Even with vx and the lag at the balance, the first pattern after the
   enable ran about 0.7 mV low in vctrl (bench run with the force switch):
   the pattern's charges make vc a sawtooth of about 5 mV, and just before
   the big down pulse vc sits 2.5 mV above its mean, not at it.

Fix: the bench now
- measures the pattern from six divider edges after 25 ns on the whole deck
  with the detector held off, and every frequency from 15 ns on;
- runs the detector, the pumps and the bias with vc and vx held at the
  preset and the divider edges in that pattern at three lags, and takes the
  lag of no net charge and each cycle's charge into vc and vx there;
- steps those charges through the filter leaf's R1, R2, C1, C2 and C3 until
  they repeat, which gives the loop's periodic orbit (the ring's answer to
  the ripple left out), and picks the place in the pattern where the orbit's
  vc is nearest its mean and vctrl nearest vc;
- holds vc at the orbit's value there with the filter's force switch until
  the enable, as calibration leaves it, with vx started high enough to decay
  through R1 to the orbit's value, and the divider edges moved for the ring
  running at the forced vc;
- enables the detector before that compare, after 25 ns, with the divider
  5 ps past the balance, releasing the force switch through a kit buffer at
  the same moment;
- lets both pumps run from reset. The main-pump-first period after a
  frequency change is shown by the behavioural bench; on transistors it
  comes with the fraction step that gives step_error_pct.

A second run with 20 ps more lag over ten reference cycles shows the loop's
correction of a step against the first.

With that start the windows read -62.6 and -47.0 ppm (bench run of
2026-12-20, tt). What is left is a slow drift of about 1 ps of lag in 20 ns:
the ring, with its control ripple, met the target with vctrl averaging
0.2 mV below the static preset, which the orbit leaves out, so vx started
about 0.2 mV high and the lag settled near -43 ps rather than the -33 ps
of the balance.
