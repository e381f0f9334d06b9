* Behavioural multi-modulus divider

* A down-counter clocked by fin reloads the ratio when it reaches 1, so every
* output period is the ratio sampled at the edge that starts it.  The ratio
* set after one fdiv edge is taken at the next.  count sets the number of
* fin edges to the first fdiv edge.
.subckt behav_divider fin fdiv r0 r1 r2 r3 e3 e4 vdd=0.7 count=7

abridge [r0 r1 r2 r3 e3 e4] [p0 p1 p2 p3 p3_on p4_on] divider_in
.model divider_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* Decode the ratio as the cells in use see it
aratio2 [p2 p3_on p4_on] ratio2 divider_ratio2
aratio3 [p3_on p3 p4_on] ratio3 divider_ratio3
.model divider_ratio2 d_lut rise_delay=1p fall_delay=1p table_values="11010101"
.model divider_ratio3 d_lut rise_delay=1p fall_delay=1p table_values="01010011"

* Decrement the count and flag a count of 1
* (output k holds bit k of c - 1 for c = 0 to 31, the last output c == 1)
adecrement [c0 c1 c2 c3 c4] [d0 d1 d2 d3 d4 last] divider_decrement
.model divider_decrement d_genlut rise_delay=[1p] fall_delay=[1p] input_delay=[0]
+ table_values="10101010101010101010101010101010100110011001100110011001100110011000011110000111100001111000011110000000011111111000000001111111100000000000000001111111111111110100000000000000000000000000000"

* Reload on the last count
aload0 [d0 p0 last] n0 divider_mux
aload1 [d1 p1 last] n1 divider_mux
aload2 [d2 ratio2 last] n2 divider_mux
aload3 [d3 ratio3 last] n3 divider_mux
aload4 [d4 p4_on last] n4 divider_mux
.model divider_mux d_lut rise_delay=1p fall_delay=1p table_values="01010011"

acount0 n0 fin null null c0 null count_bit0
acount1 n1 fin null null c1 null count_bit1
acount2 n2 fin null null c2 null count_bit2
acount3 n3 fin null null c3 null count_bit3
acount4 n4 fin null null c4 null count_bit4
.model count_bit0 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count / 1) - 2 * floor(count / 2)}
.model count_bit1 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count / 2) - 2 * floor(count / 4)}
.model count_bit2 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count / 4) - 2 * floor(count / 8)}
.model count_bit3 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count / 8) - 2 * floor(count / 16)}
.model count_bit4 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count / 16) - 2 * floor(count / 32)}

* Register the output pulse, one fin period wide
aoutput last fin null null fdiv null divider_out
.model divider_out d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

.ends
