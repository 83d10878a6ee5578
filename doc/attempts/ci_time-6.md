# CI time, attempt 6: where the CPU goes, and saving only the phases deck's vectors

Row: ci_time (own). CI must finish within 120 minutes on a 2-core machine, and our own bound is `taskset -c 0,1 bash .ci/run` within 100 minutes on the 8-core Intel Xeon at 2.0 GHz that ran the CI at 7d79f1c.

## Where the CPU goes

The CI run at 7d79f1c took 3,135 s of wall time and 19,870 s of CPU. The table sums the CPU that each bench printed in that run (ci.log and the command.log of each run under build/signoff/kowlane). The startup bench prints its band search apart from the rest, and both are counted here.

| Bench | Runs | CPU (s) | Share | Largest run (s) |
|---|---|---|---|---|
| loop | tt, ss_hot, ff_cold | 7,771 | 39.1% | 2,617 (tt) |
| phases | 30 samples at tt | 3,756 | 18.9% | 165 (sample 27) |
| blocks | tt, ss_hot, ff_cold | 2,362 | 11.9% | 850 (ff_cold) |
| temperature | tt, ss_hot, ff_cold | 1,418 | 7.1% | 518 (ff_cold) |
| startup, band search included | tt, ss_hot, ff_cold | 1,148 | 5.8% | 415 (ss_hot) |
| switching | 12, four a corner | 868 | 4.4% | 90 (tt, -40 °C, 1.26 V) |
| flow (OpenROAD) | once | 661 | 3.3% | 661 |
| margin | tt, ss_hot, ff_cold | 395 | 2.0% | 147 (ff_cold) |
| detector | tt, ss_hot, ff_cold | 110 | 0.6% | 37 |
| logic | once | 53 | 0.3% | 53 |
| disabled | tt, ss_hot, ff_cold | 32 | 0.2% | 13 |
| planted faults | c2_from_c1_units (margin, 3 corners), feedback_sampler_on_reference (detector, 3), logic_phase_run_kept, bringup_one_attempt (logic), converter_enable_high (disabled, 3) | 698 | 3.5% | 136 |
| the rest | `make test` (478 tests in 21 s of wall time), `make layout`, the pip install, signoff/ring.toml (DRC, LVS, extraction, its tuning bench and fault, about 185 s of wall time) and signoff itself | 597 | 3.0% | |
| all | | 19,870 | 100% | |

Within the loop bench at tt, the preset took 177 s, run (a) 243 s, run (b) 1,411 s (a trim run of about 363 s, then the late and early step runs of 523 and 525 s side by side) and run (c) 782 s. The longest single ngspice process of the whole run is run (c)'s, 767 to 871 s of CPU a corner. The loop bench's longest chain of processes is the preset, run (a), the trim run and one step run, about 1,310 s of CPU at tt.

On two cores the run can't take less than half its CPU, 9,935 s (166 minutes), and the longest chain of one bench (about 1,310 s) is far below that. The 100-minute bound needs the CPU at or below about 12,000 s, so about 7,900 s must come out, before any loss from packing the benches onto two cores.

## What was changed

The phases deck (benches/decks/phases.sp) ran its transient with no save list, so ngspice kept every node and branch current of the ring, the four converters and the eight lane loads in memory, and wrote only ph0 and the eight far taps. A `save <<vectors>>` line before `tran` keeps only the vectors that wrdata writes. The save list does not enter the solution.

## What it gave

Sample 16 at tt (`python3 benches/phases.py` with KOWLANE_SEED=16, KOWLANE_CORNER=tt and KOWLANE_RING on build/ring-merged/ring.spice) ran at commit 624f76e and with the change, both at the same time on the shared machine.

| Figure | Before | After |
|---|---|---|
| vmid_drop_v | 0.6398 | 0.6398 |
| phases_band | 4 | 4 |
| phases_vctrl_v | 0.5448 | 0.5448 |
| phases_f_mhz | 501.55 | 501.55 |
| adjacent_error_ps | 4.975 | 4.975 |
| phases_cpu_s | 137.4 | 142.7 |
| Largest resident memory (kB) | 83,632 | 59,180 |

Every figure is identical, and so is phases.txt byte for byte (2,189 lines). The deck took 29% less memory and no less CPU, since the solution of the 400-odd devices costs far more than storing their vectors. The 5 s difference is within what the shared machine moves between two runs of the same deck.

Not kept, because it saves no time.
