Lock at every corner, attempt 1
===============================

Circuits
  The first transistor loop at 44 uA of loop current.

Run
  Loop bench (signoff bench ``loop``) at tt, ss_hot and ff_cold.

Figures
  tt: 64 ns. ss_hot: settled 224 ns after the first edge, after the 200 ns that the bench could
  certify. ff_cold: the whole core's operating point did not converge.

Why it missed
  The sampler's gain collapsed at ss_hot, the bench certified locks only within 200 ns, and nodes
  of refbuf, the sampler and the divider had no DC path at -40 C.
