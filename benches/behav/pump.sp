* Behavioural main and auxiliary pumps

.subckt behav_pump up dn aux_en vc vx icpm=40u icps=30u vdd=0.7

* Ramp the switch controls so that charge is exact
abridge [up dn] [up_level dn_level] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p

bmain 0 vc i = {icpm} * (v(up_level) - v(dn_level))

* Steer the auxiliary current away while aux_en is low
baux vx 0 i = {icps} * (v(up_level) - v(dn_level)) * v(aux_en) / {vdd}

.ends
