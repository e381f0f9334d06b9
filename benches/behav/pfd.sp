* Behavioural tri-state PFD

.subckt behav_pfd ref fdiv up dn

* Tie both D inputs high
ahigh high pfd_high
.model pfd_high d_pullup load=1f

aup high ref null reset up null pfd_flop
adn high fdiv null reset dn null pfd_flop

* Clear both flops 60 ps after the later edge
areset [up dn] reset pfd_and
.model pfd_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_and d_and rise_delay=58p fall_delay=1p

.ends
