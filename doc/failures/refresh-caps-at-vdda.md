# The refresh caps came out of PD charged to VDDA

- Seen: with the start latch in place, the output common mode fell by 127 mV at the first phase 1 after a
  falling-edge release, and recovered by about a third a cycle.
- Cause: the refresh caps' PD switches held RI at VBCM, which rests at VDDA in PD, and let go when PD fell.
  With no phase 2 before the first phase 1, the caps still held VDDA - VCM when P1 laid them across CMC.
  Before the latch, a falling-edge release began with phase 2 and refreshed them first.
- Fix: the refresh caps are held at their phase 2 levels through the preset as well as PD (pavleak_cmfb
  xn10 to xp12 on PRE), so RI follows VBCM while it settles. RI gained an NMOS, since VBCM can sit near mid
  supply at ss -40 C.
