Register writes lost in the reset synchronizer
==============================================

The first logic bench wrote the ratio on the reference edge after it released
reset. The reference domain's reset is released two edges later by its
synchronizer, so the write was dropped: N = 10 ran at 15, and the register case
read the old trim table back.

Fix: none in the logic, which must not take writes before its reset is
released. The README gives the rule (writes from the third reference edge after
reset release), and the bench waits three edges before its first write.
