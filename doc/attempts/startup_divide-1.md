# Start-up divide ratio, attempt 1: power up instead of solving the disabled chip

Row: startup_divide (own), the oscillator edges counted per feedback period in the last 128 ns of the whole chip enabled from rest in cal, 15.9 to 16.1.

Before: in the CI run at commit 1673cc9 the startup bench at tt stopped at its operating point (no figure); ss_hot and ff_cold read 16.000.

Changed: the bench's start from rest (loop.deck with start given) no longer solves an operating point. The supply, cal and the band bits that are set rise from 0 V over 5 ns with every node at 0 V (`.tran ... uic`), and en rises at 10 ns. The hand runs behind the change are in doc/failures/startup-rest-op.md.

Gave, by hand with `signoff sim signoff/kowlane.toml startup` and the extracted ring, one corner at a time:

| Corner | Band | First oscillation after enable (ns) | Divide ratio | vdd - vmid at 440 ns (V) | vctrl - vmid (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 4 | 225.9 | 16.000 | 0.6186 | 12.0 | 95 + 373 |
| ss_hot | 1 | 303.2 | 16.000 | 0.5684 | 29.1 | 73 + 278 |
| ff_cold | 6 | 176.4 | 16.000 | 0.6688 | 2.5 | 168 + 595 |

At ff_cold the divider's phase buffer rose with the supply and stayed high while the chip was disabled, and the CI run at commit 2513dae counted that rise as the first oscillation (-4.7 ns); the figure now takes the first rise after enable, and the ff_cold row above is the rerun with that change. The row is met at all three corners; what power-up leaves on the filter led to the longer START (doc/failures/startup-rest-op.md).
