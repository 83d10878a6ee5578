# Reference watchdog took a slow ring for a lost reference

With every ring frequency scaled to 0.55 of tt, the unreachable-band case never reached cal_fail. ref_lost rose and fell about 20 times in 30 us, and each rise restarted the calibration, so the part hung in START and SEARCH. The watchdog sampled a single toggle from the reference domain, which changes every 32 ns, on fb edges. With the fb period near 64 ns (a ring between about 200 and 330 MHz, as band 4 was at 273 MHz during START), the samples aliased and the toggle looked still for three fb cycles although the reference ran. A ring at the slow end of the window at ss_hot can come close to that range. The watchdog now watches a 3-bit Gray count of reference cycles, which can only alias near a 256 ns fb period (a ring near 62 MHz), and the same case reaches cal_fail 10.5 us after reset. tests/test_rtl_build.py checks the watchdog at fb periods from 20 to 128 ns.
