* Behavioural ring oscillator

* The frequency follows exp(kvco_f * (vctrl - vcenter)), so K_VCO/f is
* kvco_f at every control voltage.
.subckt behav_vco vctrl out fcenter=3.2g vcenter=0.35 kvco_f=1

bfrequency ghz 0 v = {fcenter / 1g} * exp({kvco_f} * (v(vctrl) - {vcenter}))

* d_osc times each half cycle from the control it sees at 3/4 of that half
* cycle (or at the first time point after).  Delay the control by an eighth
* of a centre period, a quarter of a half cycle, so that the sample falls near
* the middle and the edge error stays second order.  An RC is used because an
* ideal delay line stalls d_osc when the time step exceeds its delay.
rdelay ghz ghz_late 1k
cdelay ghz_late 0 {0.125 / fcenter / 1k}

aosc ghz_late out vco_osc
.model vco_osc d_osc cntl_array=[0.1 10] freq_array=[1e8 1e10] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

.ends
