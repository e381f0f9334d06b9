# Unknown outputs reported where there were none

The reference-loss testbench (tests/rtl/tb_monitor.sv) counted an unknown
output on every divider edge while the reference was stopped, although every
bit it printed was 0 or 1.

Cause: Icarus Verilog 13.0 returns 1 from `$isunknown` on a concatenation of
known signals, such as `$isunknown({a, b, c})` with a = 1, b = 5'b01110 and
c = 3'b100. On a single vector it returns 0 as it should. A four-line module
run through iverilog -g2012 and vvp shows it.

Fix: the testbenches reduce the outputs with XOR and compare with x, as in
`(^{a, b, c}) === 1'bx`, which also catches z. Any Icarus check for unknown
outputs, the reset test of the logic bench included, needs that form or one
`$isunknown` a vector.
