# The start latch stopped the operating point at ss -40 C

- Seen: with the start latch in pavleak_clkgen, the wake bench's operating point at slow_cold failed in gmin
  stepping, source stepping and the transient fallback alike, with NaN on the sampling network's nodes.
  tt, slow and fast converged.
- Cause: not found in full. Breaking the feedback of the first latch (A) made the operating point converge
  at once, and so did a nodeset on the latch's nodes, though PD forces the same levels.
- Fix: the clock generator carries a .nodeset of its latch nodes at their PD levels, an initial guess only.
  The operating point then converges by gmin stepping.
