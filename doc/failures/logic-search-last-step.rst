Last step of the band search one code off
=========================================

The search first ended with a step of one code after its last count, whichever
side of the target that count fell. When the target lay between the last two
codes, the step could leave the band one code away from the nearer one, with
the target outside the fine row's middle. At typical, N = 10 after a change
from 15, the loop then moved the band at once in acquisition, the gear change
loaded a mean taken across that move, and the lock gain took 15 us to walk off
the error: lock came 26 us after the change, against the 15 us row (a run of
the logic bench on the working tree before the fix).

Fix: the last two steps count over equal windows, and when the last count lands
on the other side of the target, the search keeps the nearer of the two codes
instead of stepping again. Every case of the logic bench then locks within
12.9 us (12.89 us at worst in the clean-clone run of bf28f16).
