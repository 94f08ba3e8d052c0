PFD latches at the operating point
==================================

Forcing UP and DN low with ``.ic`` did not start the transistor PFD at rest.
The nodes inside its latches took an inconsistent state at the operating point,
UP rose 0.5 ns into the run, and the pump pushed 27 uA into VP before the first
reference edge.

Fix: before the closed run, a short run of the PFD alone takes it through one
REF and DIV pair and back to rest, with DIV ending at the level that the loop
has at the operating point. Every node of that state is set with ``.ic`` on the
PFD inside the loop (``pfd_idle`` in the loop code).
