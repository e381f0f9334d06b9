# Pump enable switch left a floating node

With the auxiliary enable switch placed on the output side of the steering
pair, the pump had no operating point at ff (scratch operating-point runs).

Cause: the node between the enable switch and an off steering switch was
connected only through two off devices.

Fix: the enable switch sits between the auxiliary source and its steering
pair, and a separate switch dumps the source current when aux_en is low. The
main pump and the replica carry always-on copies of that switch so every
path matches.
