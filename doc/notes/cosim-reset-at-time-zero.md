# Logic reset held from time zero was never seen

In the first behavioural loop the modulator's outputs stayed unknown for the
whole run although rst_n was held low at the start.

Cause: d_cosim loads its inputs before the Verilog processes begin to wait on
them, so a reset that is low from time zero makes no edge and the
asynchronous reset never fires.

Fix: every deck drives rst_n high, then low, then high again in the first
nanosecond (benches/behav/loop.sp and benches/loop.py).
