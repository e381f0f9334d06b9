# Ring devices at twice the minimum length lost span

With every ring device at l = 40 nm, the top band's span fell to 1.33x at tt
in scratch runs on the ring leaf, below the 1.35x that the band plan needs.

Cause: the longer inverters and latches are slower for the same current, so
the fixed parasitic load took a larger share and the top band could not
reach its frequency at 0.5 V.

Fix: the ring inverters and latches stay at 20 nm, and the devices that set
the current (converter, mirrors, header) are at 40 nm for flicker noise.
