# Loop bench: band 7 too slow for the preset's end run at ss_hot

In the CI run at fefefe9 the loop bench stopped at ss_hot before run (a) with "point (7, 0.6630878): only 10 edges". The preset runs bands 0 and 7 at vmid for 30 ns to place the band nearest 500 MHz, and measures each over its last 8 periods, which needs 11 rising edges. The rebuilt phase buffer came with band units 22% larger (doc/attempts/supply_sensitivity-4.md), so band 7 at ss_hot runs near 330 MHz and gave only 10 edges after the ring's start.

Fix: when an end run gives too few edges, kowlane/loop.py runs both ends again for 45 ns (TooFewEdges in ring_frequencies). At tt and ff_cold the first run gives enough edges, so their presets, which the other benches also use, are not changed. The preset alone was run again by hand at ss_hot with this change (KOWLANE_CORNER=ss_hot on the merged extraction): the ends ran a second time and gave 503 and 332 MHz, and the preset chose band 0 at vctrl 0.483 V with Kvco -428 MHz/V. tests/test_loop.py covers the second run. The whole loop bench at ss_hot and CI were not run again after this change.
