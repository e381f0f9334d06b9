# Pump dump node sagged at the range ends

With a strong-inversion mirror load, the buffer that holds the dump node at
vc sat 15.5 mV low at ss and vc = 0.5 V. Each 100 ps up pulse then lost
0.86 fC, and the net charge error was 1.28 fC a cycle (scratch switching runs
of the pump prototype).

Cause: the steered current saw a different voltage on the dump side than on
the output side, so the source's drain voltage jumped at each switching.

Fix: a weak-inversion mirror of 192 units in the buffer. The dump node now
sits within 3 mV of vc, and the error is 0.22 fC a pulse and 0.25 fC net at
that corner (switching runs of the netlisted pump leaf).
