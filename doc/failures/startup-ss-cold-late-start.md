# Start-up: the run ended before the ring started at ss_cold

At ss_cold the startup bench printed no divide ratio. Its run ended 440 ns after enable, and the ring first ran 445.9 ns after enable, because the vmid buffer's sink current (87 µA at ss_cold) slews vmid and vctrl down from vdd through C1 and C2 (79.6 pF) more slowly than at the three corners (make crossings, extracted ring, commit 93c15ce). The sequencer holds cal for 1.5 µs, so the chip itself was never short of time. The run now goes on past 450 ns in steps of 128 ns, up to the end of START, while the divider has given fewer than three edges in the last 128 ns, and prints where it ended. At ss_cold it ended at 578 ns with a divide ratio of 16.000, and at tt it ended at 450 ns with the same figures as before (doc/crossings.md).
