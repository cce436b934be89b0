Layouts for `tests/test_ring_check.py` (Magic .mag, sky130A, magscale 1 2: 1 unit = 5 nm). Written for
the test, not drawn from the design; `layout/check_guard_ring.py` reads the geometry only, so the shapes
are not DRC-clean devices.

`ring_ok.mag` passes the ring check:
- p-tap ring, centre line (0, 0)-(20, 12) um, 0.41 um tap diffusion under a 0.25 um li ring; bounding
  box perimeter 65.6 um, so the minimum licon count is ceil(65.6 / 30) = 3: exactly 3 single-cut
  licon squares on its lower side (x = 5, 10, 15 um);
- tied to VSS: one mcon (viali) on the ring's li at (18.9, 0) um under a metal1 strap labelled VSS (port);
- n-tap ring, centre line (11, 2.5)-(17, 10) um, in n-well, perimeter 28.6 um: minimum 1 licon, one
  on its upper side; tied to VSTORE (port) through one mcon on its right side and a metal1 strap;
- an nmos shape inside the p-tap ring only, a pmos shape inside both rings.

The test derives every other case from it (a device of each type the kit's tech file extracts, inside or
outside a ring; contacts removed; the tie cut or moved to another net).
