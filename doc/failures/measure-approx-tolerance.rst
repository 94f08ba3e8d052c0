Loose tolerance on times in pytest
==================================

A jitter test expected 3.0 ps and still passed when the factor of 2 under the
square root was removed from the code, which gives 2.1 ps. The comparison was
``pytest.approx(expected, rel=1e-9)``, and ``approx`` also accepts anything
within its default absolute tolerance of 1e-12. In seconds that is a whole
picosecond, so every time below a few nanoseconds was compared far more loosely
than the relative tolerance suggested.

Every comparison of a time in tests/test_measure.py now passes ``abs=0``. We
checked the fix by planting single mutations in a copy of the measurement
module (a missing factor of 2, a swapped edge or sign, a dropped check), and
each one fails at least one test.
