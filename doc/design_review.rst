Design review
=============

Before design work started, the plan was checked by independent reviews that had no part in writing it.
They worked concrete cases through the plan by reading and arithmetic, and nothing was simulated by them.
Each of the fourteen findings R1 to R14 came with a failing case, and the plan now carries a fix for every one of them without any requirement being eased.
A second reading of the plan found two more cases, C1 and C2.

Once the first loop locked on transistors, the changed parts of the plan were read again against what the blocks and loop benches measured, which gave R15 to R19.
The first loop's own runs left three more faults, F1 to F3, the drawn ring one more, F4, the start-up run F5, the ring's merged extraction F6, and the crossings F7.
A review of the logic, the model and the drawn ring as built gave R20 to R25.
A review of the rebuilt phase buffers gave R26 to R29. R26 and R27 are built below. R28 and R29 are fixed, and each has a bench of its own.
The plan for a regulated ring rail (doc/ring_rail_plan.md) was reviewed before any design by three reviewers who had no part in it, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets), which gave S1 to S8 in a table of their own below. Where two or three reviewers found the same fault, it is one row.

We rate a finding high when the loop can't lock, hangs or reports a lock it doesn't have, medium when a binding row would fail or be misread while the loop still works, and low when only a measurement errs on the safe side.
The last column names the bench, case or test that checks the fix.
The table records coverage, not results, which are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 42 8 25 25

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The load gates sit at vctrl, so the ring slows as vctrl rises. At 500 MHz with Vov below 0.7 V, abs(Kvco) comes out at 0.6 to 1.4 GHz/V against the planned 250 MHz/V, the margin falls to 26° to 48°, and an up current that charges vctrl pushes the 2 ns start the wrong way, so the loop never locks.
     - High
     - Kvco is negative and the up current sinks charge from vctrl. vctrl drives only part of each load (300 to 600 MHz/V), and R, C1 and C2 were resized for that gain.
     - blocks prints the signed Kvco per band and corner. loop prints the offset of every cycle, so its first cycles show the sign of the correction.
   * - R2
     - A plain beta multiplier makes Icp·R follow 1/(µR), 1.8 to 2.0 times its tt value at ss_hot and 0.56 times at ff_cold, while the band search keeps abs(Kvco) near its tt value. The loop gain spreads 3.5 to 1 and the margin drops to 49° to 54° at ss_hot.
     - Medium
     - The pump current follows the band code in proportion to the ring's node capacitance, so Icp·R·abs(Kvco) varies only with R.
     - blocks prints Icp·R·abs(Kvco) and the crossover at each corner, and the phase_margin row (model) is judged at tt, ss_hot and ff_cold. doc/crossings.md has the crossover at the four crossings.
   * - R3
     - With the ring at -95 dBc/Hz at 1 MHz, the ring alone gives 11.9 ps rms at nominal loop gain and 15.9 ps at half gain, and the total of 16.7 ps is over the 15 ps row.
     - Medium
     - The ring must reach -101 dBc/Hz at 1 MHz with its 1/f³ corner at or below 300 kHz, which takes about 5 mA, and the loop gain must stay at or above 0.6 of nominal.
     - tests/test_model_noise.py checks the integrator on the known answer (7.73 ps). blocks estimates the ring's phase noise from an impulse-sensitivity run and .noise at each corner, and the jitter row (model) is judged at tt, ss_hot and ff_cold with the share of each source printed.
   * - R4
     - At ss_hot two neighbouring bands sit at 535 and 495 MHz at vmid. The 495 MHz band counts 31 or 32 against 32, the search keeps 535 MHz, and a check of ±3 counts passes it. Lock then needs vctrl beyond its window, and with no time-out ACQUIRE never exits.
     - High
     - The search keeps whichever of the two measured bands beside the boundary counted nearer 32. CHECK counts over 128 cycles against the worst-corner reach, and ACQUIRE times out to the other neighbour once before it sets cal_fail. Every band reaches half a step plus 4% either side of f(vmid).
     - Logic bench cases band_step (the target at 16 places across one band step with ss_hot gains, each locking within 40 µs) and unreachable_band (cal_fail in bounded time). The clamped cases also run through both ACQUIRE attempts to cal_fail.
   * - R5
     - A loop stuck at a rail anywhere from 484 to 516 MHz counts 31 to 33 in a 32-cycle window, so locked is set 3% off frequency, and LOCKED is left only beyond ±6%.
     - High
     - Lock needs 64 successive cycles of phase_ok and a 128-cycle count of 128 ± 1. Four cycles without phase_ok, or a running count error beyond ±2, set lost_lock. C2 below corrects phase_ok itself.
     - Logic bench cases clamp_505 and clamp_512 (locked stays low through the whole calibration, which ends in cal_fail) and drift (lost_lock sets). The planted fault logic_phase_run_kept must fail clamp_505.
   * - R6
     - The 8 ps row over 30 samples needs a spread under 2.3 ps per spacing, hence a converter offset under 2.6 mV and W·L of at least 4.4 µm². Three such inputs put 135 to 270 fF on each ring node, which a 2.5 mA ring can't drive at 500 MHz.
     - High
     - The converter pair has W·L ≥ 4.4 µm² at L ≥ 0.26 µm, and the ring runs at about 5 mA.
     - phases with 30 fixed-seed samples at tt. blocks tunes the ring with the sized phase buffers as its load, so cover_high_mhz at ss_hot includes them.
   * - R7
     - If every cell of a sample runs 1% slow at a fixed vctrl, T is 2.02 ns and each spacing is 252.5 ps. Compared with 250 ps, the bench prints 2.5 ps where the row's quantity is zero.
     - Low
     - Each spacing is compared with T/8 of the same cycles.
     - tests/test_measure.py on the spacing measurement. Equal spacings at T = 2.02 ns give 0, spacing errors of 6 ps in either order give 6, and a missing edge fails.
   * - R8
     - No block drove the pump's vmid input, and the ring had no port for its bias current. During cal vctrl would float, and no row would notice because the loop bench presets vctrl.
     - High
     - bias drives vmid through a buffer with 60 µA of drive and feeds the ring's ibias port.
     - blocks prints the bias start-up time and vctrl - vmid after the cal switches settle from either rail, and the startup bench enables the whole chip from rest in cal on transistors (vctrl - vmid, the ring's frequency at vmid, the divide ratio). The logic bench's normal-lock cases run the search against the model, with vmid's measured drive and the cal switches in it.
   * - R9
     - R·C1 is 0.85 µs and START only 0.51 µs. After a restart from a rail, vctrl is still about 0.15 V from vmid during the first count, which reads 1.4 to 3.7 counts off, so the first search decision can go the wrong way and the search can end far from the target.
     - High
     - While cal is high, switches tie vctrl and the C1 node to vmid, which is driven with 60 µA.
     - blocks prints vctrl - vmid after the cal switches settle from either rail at each corner and measures vmid's drive and the switch resistances for the model. tests/test_model_timedomain.py checks the switches and the driver's current limit in the model.
   * - R10
     - The ring follows vdd - vctrl, so with a ground-referenced filter it sees the supply with the full Kvco. 20 mV of ripple at 1 MHz gives 1.5 to 8 ns of peak time error, and a supply sag after calibration moves the lock point out of the window.
     - High
     - The filter, vmid and the window are all referenced to vdd.
     - blocks prints df/dvdd at fixed vdd - vctrl over abs(Kvco), and ripple_dj_ps (model, a stretch row) from it. The logic bench case supply_ramp moves the ring by df/dvdd for a 120 mV sag over 10 µs while locked, and locked must hold. The ring misses the tenth (0.2 to 0.4 of abs(Kvco) in the blocks runs), which stays listed as supply_sensitivity.
   * - R11
     - The gain budget left out the pole of the ring's replica-bias amplifier. With that pole at 20 fc the margin at 1.7 times nominal gain is 54.4°, while a model without it reads 59°.
     - Medium
     - The amplifier's bandwidth must be at least 30 fc. It is measured at each corner and included in the model.
     - blocks measures the replica-bias amplifier's pole at each corner and prints it over the crossover. tests/test_model_frequency.py checks the margin with a known pole, and the phase_margin row (model) includes it at tt, ss_hot and ff_cold.
   * - R12
     - About 510 MOSFETs at 12 ms a step need 21 to 26 minutes for a 4 to 5 µs settle, and with block measurements repeated inside it the run passes 30 minutes. At half gain with a 0.5% preset error the residual after 4 µs is still 19 ps.
     - Medium
     - loop measures only what its preset and the model need, and runs to a settling criterion with a bound in cycles. The step cost is taken from a 100 ns run first, and a corner past 30 minutes uses the specification's two runs.
     - loop gives the settled figures from the specification's two runs, (a) the settling run with a behavioural phase integrator and (b) 16 cycles on transistors, and measures the cost of a settling-run cycle with a 100 ns run first. CI prints every bench's CPU time at each corner. `make loop64` keeps the 64-cycle whole-transistor run.
   * - R13
     - The model starts exactly on f(vctrl), while the transistor ring starts slightly off it. At half gain a 0.17% preset error alone uses up the 20% agreement limit.
     - Medium
     - The model starts from the ring frequency seen in the first reference cycle of the transistor run.
     - loop prints agreement_pct with the model started from the trim segment's free-running frequency, and from the same transistor run agreement_offset_pct (a 0.5% preset error) and agreement_kvco_x2_pct and agreement_kvco_half_pct, which must read over 20% (rows of our own).
   * - R14
     - If the reference stops while LOCKED, the detector holds one output and vctrl runs to a rail. The logic, clocked by the reference, stops with locked still at 1.
     - High
     - A watchdog in the feedback domain (no reference toggle in three fb cycles) clears locked, sets lost_lock and ref_lost, and turns the pump off.
     - Logic bench case reference_loss (the reference stopped for 10 µs while locked: locked clears, lost_lock and ref_lost set, relock within 40 µs of the return, with the C bring-up running).
   * - C1
     - The band is frozen after start-up. Locked at -40 °C and warmed to 125 °C without a restart, mobility falls to about (233/398)^1.5 = 0.45, so even if a lower threshold raises Vov by 40%, f(vmid) in the kept band drops by about 37% (185 MHz). One band reaches only about ±0.2 V × 400 MHz/V = ±80 MHz, so vctrl leaves its window. The logic returns to ACQUIRE in the same band, tries one neighbour, then sets cal_fail and never searches again. No corner row sees this, because each corner searches at its own temperature.
     - High
     - A band chosen at either end of the range must still reach 500 MHz inside the window at the other end, and it does at every process corner with the bands as drawn (temperature bench). On loss of lock the logic returns to ACQUIRE in the same band and after its time-out tries the other neighbour, and the bring-up code's re-search on cal_fail is the last fallback.
     - benches/temperature.py picks the band at -40 °C and checks it at 125 °C, and the reverse, at each process corner, and its margin is a row of our own (temperature_hold). The logic bench cases temperature_cold_to_hot and temperature_hot_to_cold lock with one end's model and move the ring to the other end's.
   * - C2
     - phase_ok, sampled 1 ns after each reference edge, reads 1 for any error in which the feedback leads. With fb 10 ns ahead, dn rises at the fb edge and the reference edge resets the detector about 150 ps after it arrives, so 1 ns later up and dn are both low. With the oscillator clamped at 505 MHz the feedback gains 0.32 ns a cycle and phase_ok drops for only 3 or 4 cycles in each slip of about 100. The logic sees 64 good cycles in a row, the 128-cycle count reads 129.3 (often 129), and locked is set with no lock. A model that implements the stated meaning (error under 1 ns) hides this.
     - High
     - A second flop samples (up or dn) 1 ns after each fb edge, and phase_ok is asserted only when both samples are low. The model derives its phase_ok from the same two samples.
     - The detector checks in blocks, with phase_ok read at a reference lead of 2 ns and feedback leads of 2 ns and 10 ns, are rows of our own (phase_ok_feedback_lead and its neighbours) at every corner. The model derives phase_ok from the same two samples, and the logic bench case feedback_lead (fb 10 ns ahead of a ring clamped at 500 MHz) must keep phase_ok and locked low.
   * - R15
     - The reference starts 2 ns ahead, so the first up pulse comes at the first reference edge. At tt the first cycle's offset goes from 1996 to 1625 ps, a ring 1.17% fast. A correct model started from that cycle adds its own correction and reads about 54% against 20%, and a model with 1.5 times the true Kvco reads about 21%, so that test barely discriminates.
     - Medium
     - The model starts from the free-running frequency that the same deck shows with the pump idle (the trim segment).
     - loop prints agreement_pct from that start, and agreement_kvco_x2_pct and agreement_kvco_half_pct must read over 20% (rows of our own).
   * - R16
     - Ten cycles started from the behavioural run can't show locked or the sign. The fitted ring leaves the transistor ring up to 0.1% off at the settled vctrl, which turns the first correction the wrong way, and locked is defined over 16 cycles.
     - Medium
     - Run (b) trims vctrl in its own deck, applies a 60 to 80 ps phase step and runs 16 reference cycles.
     - loop run (b) at tt, ss_hot and ff_cold prints locked, power_mw, the divide count and the sign of the correction (divide_count and correction_sign are rows of our own).
   * - R17
     - tt's crossover is 1.58 MHz against the plan's 1.0 MHz, so the margin is about 58° at tt and 55° at 1.2 times tt's gain. At ff_hot_low the crossover is 2.37 MHz and the margin about 49°.
     - Medium
     - The budget is an absolute crossover of 0.6 to 1.8 MHz at every corner and crossing. The pump is fed from a beta-multiplier unit and a threshold reference whose sum hardly moves with temperature, which recentres tt near 1.1 MHz and compresses the spread.
     - blocks prints crossover_mhz and phase_margin_deg (model) at tt, ss_hot and ff_cold, and doc/crossings.md has the crossings run with the same bench.
   * - R18
     - With a behavioural ring at 500 MHz the settling run still takes 10 to 15 s a cycle, and 130 to 147 cycles are needed, so (a) alone takes 22 to 37 minutes.
     - Medium
     - The ring and divider become one phase integrator that outputs only fb, with the 40 ps step limit lifted, and the agreement run goes beside them as a second ngspice process in the same bench.
     - loop prints settle_cycle_cpu_s from its 100 ns run and the CPU time of each part. CI prints every bench's CPU time.
   * - R19
     - After a 10 µs reference loss the logic relocks in the same band in 4 to 8 µs, but a restart on lost_lock keeps the lanes without a clock for 12 to 16 µs more.
     - Medium
     - sw/bringup.c restarts the search only on cal_fail, or when locked stays low past the ACQUIRE time-out, and otherwise clears and logs the sticky bits.
     - Logic bench cases reference_loss and bringup run the C code against the model through the register port.
   * - F1
     - The first loop run stopped at its 64-cycle bound with the last two 16-cycle windows 19 to 29 ps apart, so the static phase error was read from a tail that was still shrinking (R·C1 is 27 reference cycles).
     - Medium
     - static_phase_error_ps comes from run (a), which runs until two successive windows agree within 2 ps, with a bound in cycles, and prints whether it settled.
     - loop run (a) at tt, ss_hot and ff_cold.
   * - F2
     - The phases bench ran band 3 at vdd - vctrl = 0.64 V at every corner, which is far from 500 MHz at ss_hot and ff_cold, so its spacing figure was taken at the wrong frequency there.
     - Low
     - The phases bench picks the band and vctrl that give 500 MHz at its corner and mismatch sample, as the loop's preset does.
     - phases prints the chosen band, vctrl and frequency with adjacent_error_ps at tt (30 samples), ss_hot and ff_cold.
   * - F3
     - At ss_cold the whole chip's start-up run stopped at its first time point, and the pump's mismatch reached -11.5% at the bottom of the window.
     - High
     - Each detector flop has a weak keeper on qb and the disabled pump and vmid buffer tie their inner nodes, so the operating point converges (doc/failures/loop-startup-ss-cold.md). The pump's error-amplifier pair was widened, which moves its headroom cliff from 0.86 V to about 0.90 V of vdd - vctrl, outside the window (doc/failures/cp-ss-cold-window-bottom.md).
     - The blocks bench at ss_cold in `make crossings`, recorded in doc/crossings.md.
   * - F4
     - The drawn ring gives every node a shielded track across the four stages, which adds 64 fF to each node. The extracted ring ran at 0.80 of its schematic, so 500 MHz moved from band 4 to band 2 at tt and would have left ss_hot in band 0 near the fast edge of the window.
     - Medium
     - Every load of the ring and its replica was widened by 1.125, which brings the lock band at tt back to 4 (doc/failures/ring-extracted-slow.md).
     - blocks prints the tuning of every band and the lock band on the extracted ring at tt, ss_hot and ff_cold, and the ring's own configuration holds the fastest band's reach to 550 MHz.
   * - F5
     - The whole chip disabled at tt has no operating point that ngspice finds, with the ring's schematic or its extracted netlist, so the start-up run gave no figure. Started instead from a power-up, the filter, returned to vdd, begins with vctrl near vdd, and 440 ns after enable vdd - vmid was still 40 mV short at ss_hot, inside the 16-cycle START (startup bench run by hand, extracted ring).
     - Medium
     - The start-up run powers the chip up from 0 V with no operating point and then enables it (doc/failures/startup-rest-op.md). START after enable is 48 cycles (1.5 µs); a retry's recentring START stays 16 cycles.
     - startup prints the divide ratio, the first oscillation and vdd - vmid at tt, ss_hot and ff_cold; tests/cases/ctrl_smoke_tb.sv and the logic bench's band_override case time START.
   * - F6
     - The ring's own flat extraction with merged fingers, which the benches simulate to halve the ring's cost, ran 5% slow (band 0 at the fast window edge at 714.9 MHz against 757.2 MHz at tt), because the kit's MOS models added their pre-layout wiring estimate on top of the extracted wiring. The match against the schematic passed, since it compares devices and nets, not instance parameters.
     - Medium
     - layout/ring_merge.tcl sets pre_layout=0 on every MOS, as signoff does on its own extraction, and ties the rppd pieces that connect to nothing to vss through 1e15 ohm (doc/failures/ring-merged-pre-layout.md).
     - The blocks bench at tt on both netlists (doc/attempts/ci_time-2.md). Every CI run prints the fastest band's reach on the merged netlist (blocks.cover_high_mhz) and on signoff's own extraction (tuning.cover_high_mhz, the ring_reach row of signoff/ring.toml) at each corner, so a drift between the two shows there, although no row compares them.
   * - F7
     - At ss_cold the start-up run ended 440 ns after enable, before the ring first ran at 446 ns, because the vmid buffer slews vmid and vctrl down from vdd more slowly there. The bench printed no divide ratio although the sequencer gives the chip 1.5 µs in cal.
     - Low
     - The run goes on past 450 ns in steps of 128 ns, up to the end of START, while the divider has given fewer than three edges in the last 128 ns (doc/failures/startup-ss-cold-late-start.md).
     - `make crossings` at ss_cold, recorded in doc/crossings.md, and tests/test_startup.py on the run's steps and on a divider that has not started. The startup bench prints startup_run_ns at every corner.
   * - F8
     - The rebuilt phase buffer's tail copied the ring's beta-multiplier bias, whose current rises with temperature. The input devices' capacitance carries about half of the ring's gain, so a band kept at -40 °C ran 22% slower at 125 °C, and the temperature hold missed at every corner in the CI run at fefefe9 (-99.8, -183.2 and -150.7 mV). The rebuild's runs had not included the temperature bench.
     - High
     - The tails sit on nbias, a gate voltage the bias block makes from its threshold reference and referenced to vss, so their current falls by about half from -40 to 125 °C without following vdd (doc/failures/phbuf-tail-temperature.md, doc/attempts/temperature_hold-2.md).
     - The temperature bench at tt, ss_hot and ff_cold, both supply ends, with its row temperature_hold (own), and supply_rejection (own) on the blocks bench at every corner.
   * - F9
     - At ff, 125 °C and 1.26 V the dummy follower sat 10.5 mV above vctrl, and the loop settled 80 ps late.
     - Medium
     - A two-stage follower whose input drains match at any vctrl.
     - static_phase_error_fast_hot (own), balance bench.
   * - R20
     - The search keeps a band that can't lock. The logic gives up on it after 16 windows (65.5 µs), recentres vctrl for 16 cycles and needs at least 4.1 µs more in the other band beside the boundary, so it can lock no earlier than about 70 µs. sw/bringup.c restarted the search once locked had stayed low for its ACQUIRE time-out, which was the same 65.5 µs, so every restart came first, the search kept the same band each time, and the code ended with a lock error without the other band ever being tried.
     - High
     - sw/bringup.c waits for both ACQUIRE attempts and the recentring between them before it restarts the search, and its time-out is derived from the logic's own window and attempt counts.
     - Logic bench case bringup_other_band (the C code running, only the other band beside the boundary can lock) and the planted fault bringup_one_attempt, which must fail logic_bench.
   * - R21
     - The bias block's divider puts vdd - vmid at 8/15 of vdd, which the blocks bench read as 0.644, 0.611 and 0.677 V at tt, ss_hot and ff_cold, while the benches tune the ring, pick the lock band and set vmid in the filter, pump and spur runs at a fixed vdd - 0.64 V. At ff_cold the 37 mV between the two is about 20 MHz of ring frequency in the lock band (Kvco -552 MHz/V), and the model's search runs at the bias's vmid while the blocks bench's lock band is taken at 0.64 V.
     - Medium
     - Every bench reads the drop from its own bias instance, and vmid becomes a drop below vdd that the supply hardly moves, with rows of our own on it.
     - Rows vmid_drop and vmid_supply_move (own) on the blocks bench, which prints vmid_drop_v at every corner. The temperature bench runs both supply ends, each end at its own bias block's drop. tests/test_vmid_drop.py on the drop's reading and the band picked between tuning points.
   * - R22
     - tests/cases/model_tt.json, model_ss_hot.json and model_ff_cold.json were written by make model-cases from the circuits of commit 843a800, before the ring was drawn, with other input pairs and converters and the schematic ring. At ss_hot their lock band is 2, where the extracted ring locks in band 1, so every logic case ran on a ring that no longer exists and nothing showed it.
     - Medium
     - make model-cases writes the files from the extracted ring through signoff (the blocks bench at tt, ss_hot and ff_cold) and stamps each with its command, corner, commit and a hash of circuits/, layout/ring.tcl and layout/ring_merge.tcl.
     - tests/test_model_cases.py, which fails when a file's stamp differs from the tree, and the logic bench on the new files.
   * - R23
     - Run (b) applied one 70 ps step from zero offset and judged its correction from there, while the loop settles at run (a)'s signed offset, up to 47.0 ps from zero in the CI run at 6f3347f. Part of what the run read as the step's correction was the loop going back to its own settled offset, and a step of one sign tested the correction in one direction only.
     - Medium
     - Run (b) applies 70 ps either side of run (a)'s signed settled offset, as two runs side by side that start from the one trim run's state, and in each the offset must come within half the step of the settled offset within the 16 cycles.
     - loop run (b) at tt, ss_hot and ff_cold, with the rows step_halved (own), step_correction_sign, step_divide_count, lock_typical and lock read from the worse of the two runs. tests/test_loop.py on the halving and the sign from the settled offset.
   * - R24
     - With en low the bias and the ring stop, but the twelve phase buffers have no enable. Both inputs of each sit at vdd, every buffer keeps drawing current, and no row measures what the disabled chip takes.
     - Medium
     - Each phase buffer takes en, which pulls the shared tail bias nbias to vss and holds the output high. With en low the detector, the filter and the divider also park every node that only leakage held, and vctrl and the filter's C1 node rest at vss.
     - The disabled bench solves the whole chip's operating point with en low at every corner, and its row disabled_current (own) holds the supply current to 50 µA. The planted fault converter_enable_high ties one buffer's en to vdd and must fail that row. The startup bench enables the chip from that operating point.
   * - R25
     - The loop bench's figures at ff_cold changed between CI runs of the same circuits (72ef78c and 93c15ce): run (b)'s step read 53 and 65.5 ps and the static phase error 46.8 and 48.1 ps. Magic writes the capacitors of the merged ring netlist in another order on every build, the order moves ngspice's rounding and time grid, and at ff_cold that moves edge times by picoseconds (doc/failures/loop-ff-cold-repeat.md). What differed between those two runs on signoff's own extraction was not found.
     - Medium
     - layout/ring_merge.tcl sorts the capacitor lines on their nets and values and renumbers them. The devices come out of Magic in the same order on every build and keep it, because their order deals the mismatch samples' draws.
     - Two loop-bench runs at ff_cold, each on its own build of the merged netlist (`make layout`), reading the same figures.
   * - R26
     - The phase spacing's variance sits in the converters, while the record pointed next at the ring. Over seeds 1 to 8 at tt the 64 spacings read 3.89 ps rms with every device's mismatch on, 1.38 ps with only the ring's on and 3.98 ps with only the converters' on. The converter's input pair carried about 43% of the variance, its timed path behind the first stage (second-stage pair, mirror, inverters) about 36%, much of it the kit's one length draw an instance, and the ring 12%.
     - Medium
     - `make contributions` splits the spacing's variance by block over mismatch samples and by device at one sigma of the kit's threshold and length draws, and the converter is sized from it. The converter is now one a ring stage. Its first stage, in three slices of the old size, is shared by phases k and k+4, so each ring node keeps its load while the first stage's draws average, and its timed path is written as separate instances so their length draws average too (doc/attempts/adjacent_phase_error-7.md to -9.md).
     - adjacent_phase_error on the 30 samples, and `make contributions` on the kept design, recorded in attempt 9.
   * - R27
     - The phase buffer stopped switching in fast silicon when hot. At ff_hot_low the first stage's tail on nbias carries about 143 µA, its outputs stay between 0.75 and 1.12 V, and the second stage's amp can't fall below 0.41 V, while the first inverter's threshold was skewed below that. ph0 and divclk sat at vdd, so there was no fb and the chip never locked, and the same held in band 0 at tt with 1.14 V and 125 °C. CI's fast corner is cold and the temperature bench read the ring's own nodes, so no row saw it.
     - High
     - The first inverter's threshold sits near the middle of amp's swing at every process, temperature and supply. The first stage's tail stays on nbias, because its fall with temperature is what holds a band over temperature, and the stages behind it now switch from the smallest swing it gives (doc/failures/phbuf-fast-hot-threshold.md).
     - The switching bench with its rows converter_switching and converter_swing (own) at -40 and 125 °C and 1.14 and 1.26 V at every corner, temperature_divider_edges (own) on the temperature bench, and `make crossings`, which runs the switching bench at the four crossings (doc/crossings.md).
   * - R28
     - Runs (b) and (c) start from the node voltages of a paused run, and a node was kept only when the instance before its last dot was one of the deck's own subcircuits. The merged extraction names 36 real ring nodes after a device and its terminal (sg13_lv_nmos_NP9FEQ_6.D is a band capacitor's bottom plate, and the stage tails and the replica's and kick's inner nodes are named the same way), so every restart put them back at their DC values. In an emulation the ring's crossings moved -4.5 ps in the first cycle at tt and -10.9 ps after seven cycles at ss_hot, so both 70 ps steps of run (b) started 8 to 16% off.
     - Medium
     - kowlane/loop.py follows a node's name down the deck's own instances and keeps the rest of the name, dots included, while nodes inside the kit's subcircuits and the transistors' inner nodes are still left out (doc/failures/restart-dotted-ring-nodes.md). On the listing of a paused loop-bench run at tt it keeps the 271 nodes that the old filter kept and the 36 dotted ring nodes besides.
     - tests/test_loop.py on dotted, Magic-named, kit and transistor-internal names, and the restart bench (benches/restart.py) with its row restart_error (own) at tt. It pauses a whole-chip run on the merged extraction at 20 ns, restarts it from the node voltages and compares the next 10 ns of ring crossings and divider-clock edges with the run carried on. By hand at tt it read 0.059 ps with 298 nodes kept, 36 of them dotted, and 4.94 ps with the old filter's 262 nodes, against the row's 0.1 ps. It runs at 10 ps steps, because at the loop decks' 40 ps the first edges after any restart scatter by up to 0.7 ps with the step history alone.
   * - R29
     - vdd - vmid leaves 0.59 to 0.69 V wherever transistors and passives sit at opposite corners, and at the temperature ends of two corners. The drop reads 0.697 V at ss_cold, 0.559 V at ff_hot_low, 0.725 V at ss_rc_fast and 0.572 V at ff_rc_slow, and 0.697 V at ss_hot and -40 °C and 0.568 V at ff_cold and 125 °C. The reference's PMOS diode carries the spread (0.39 to 0.54 V of Vsg), and every current of the bias block rises at slow silicon, so no term of the present circuit moves the other way.
     - Medium
     - The reference is now a PMOS diode and an rhigh below vdd less a lift of two threshold units in rsil, which rises at slow silicon as the diode does (doc/attempts/vmid_drop-3.md, after the resizing of attempt 1 and the uncascoded lift of attempt 2). The drop reads 0.606 to 0.677 V over the judged points, and 19.2 mV of supply move at tt and -40 °C.
     - The vmid bench, whose row vmid_drop (own) runs at -40 and 125 °C at every corner and vmid_supply_move (own) at both ends at tt, and the vmid bench at the crossings in doc/crossings.md.

Ring rail plan
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 42 8 25 25

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - S1
     - The plan filtered vring_ref, nbias and ibias_ring at 30 kHz, a time constant of 5.3 µs, and said the rail was up 300 ns after en. From rest, vring_ref reaches 0.26 V and nbias 0.16 V at the end of START and 61% of their values at the end of SEARCH, so the converters give the divider no clock, every search step counts nothing, the search keeps band 0, which runs at about 515 to 645 MHz at tt and cannot reach 500 MHz, CHECK sets cal_fail and lock comes after a restart at 25 µs or later, up to about 80 µs against the 40 µs row. The model has no rail start and would go on printing 13.4 µs (all three reviewers, from the sequencer's step times and the filter's time constant).
     - High
     - The filter's resistor is bypassed for the first microsecond after en, so vring_ref is final within 100 ns. nbias and ibias_ring are not filtered, because the bias block moves onto the rail. The sequencer waits in START for rail_ok, a rail that does not come up within 4 µs sets cal_fail and rail_fail, and the ring's kick is timed from rail_ok. The model starts the rail with its measured delay.
     - Planned: the startup bench from rest through SEARCH and CHECK with the rail, a row on rail_ok within 1 µs, the lock-time row with the rail in the model, and a logic-bench case with a rail that never comes up.
   * - S2
     - The plan took vring_ref from a threshold-reference drop scaled to 1.02 V and gave it ±20 mV. Operating points of the bias block scaled the same way read 1.192 V at ss_cold and 1.202 V at ss_rc_fast, above the 1.12 V trough, so the pass device is fully on and ripple passes, 0.782 V at ff_hot_low, where the window's fast end puts vctrl at 0.08 V, and 1.078 V at tt and -40 °C with 42 mV of dropout. The plan's rows at tt, ss_hot and ff_cold read 0.97 to 1.03 V and would not see it (two reviewers, each with a short operating-point run).
     - Medium
     - vring_ref is vdd less a fixed drop of 150 mV (a beta-multiplier unit in rppd), low-passed, so the dropout is the same at every process, temperature and crossing and only the resistor's ±20% moves it.
     - rail_dropout (own, rail bench) at tt, ss_hot and ff_cold, 4.9 to 6.6 mV, and by hand at the four crossings, 4.4 to 7.3 mV (doc/rail.md). The drop itself read 143 to 158 mV at both temperature ends of the three corners.
   * - S3
     - The plan asked for 30 dB of rejection from 26 dB of loop gain with a 150 pF output capacitor as the dominant pole and the pass device in saturation at 80 mV. At 125 °C, 80 mV is below what saturation needs, so gds is 22 mS or more against the ring's 12 mS load, the output pole sits at 13 to 60 MHz, a 20 MHz unity gain gives about 5 dB of loop gain at 1 MHz and an output impedance of about 45 Ω, which puts 35% of every vctrl move onto vring and pulls the crossover from 0.72 to 0.48 MHz at ss_hot. Rejection comes out at 8 to 27 dB, 21 to 57 ps of ripple jitter (three reviewers, by hand and from a DC sweep of the pass device at ss and 125 °C).
     - Medium
     - A replica-compensated regulator sets the pass gate to follow vdd, with 1 nF of decoupling for about 2 Ω at 1 MHz and at least 100 mV across the pass device at the trough, sized for the rail's full 8.5 mA including the converters' first stages. The budget asks 34 dB at 1 MHz, and the tuning runs measure Kvco with the ring on the rail.
     - rail_rejection (own, rail bench), 40.4 to 44.0 dB at tt, ss_hot and ff_cold and 41.5 to 45.5 dB at the crossings, with 49 to 55 degrees of loop margin (doc/rail.md). Still planned: the loop_gain row and the transistor check with the regulator placed, which on the branch integrate at ddfc342 read 0.554 MHz at ss_hot and 68% over the model once the start's drift is taken out (doc/attempts/supply_sensitivity-6.md).
   * - S4
     - The plan narrowed the window to 0.44 to 0.70 V below the rail to keep the pump's sink at 0.3 V. The temperature bench's drops say a kept band travels up to 0.10 V over temperature, so the margins of 103.6, 79.3 and 90.6 mV fall to about 34, 9 and 21 mV at tt, ss_hot and ff_cold, and at ss_rc_fast band 6 needs 0.824 V at 125 °C and the loop loses lock as the die warms. A window that holds vmid's spread, the travel both ways and 60 mV at each edge needs about 0.42 V (three reviewers, from the temperature bench's per-direction drops at b93cd59 and doc/crossings.md).
     - High
     - The window stays 0.44 to 0.84 V below the rail, and vmid stays 0.59 to 0.69 V below it. The pump moves onto the rail and its sink is rebuilt to work down to 0.12 V, with a PMOS input pair in its replica amplifier, and the vmid buffer gets a PMOS input pair for vmid at 0.27 to 0.43 V.
     - Planned: the temperature hold at 60 mV or more, the pump's mismatch row over the whole window at tt, ss_hot and ff_cold, and the crossings by hand.
   * - S5
     - The plan narrowed the fast end of the window, and band 0 at ss_hot then reaches about 538 to 546 MHz on a 1.00 to 1.04 V rail, short of the 550 MHz range row, while its fallback (smaller band units) cannot move band 0, which has every band capacitor switched out (one reviewer, scaled from the temperature bench's band 2 at ss and the tuning figures).
     - Medium
     - The window keeps its fast end (S4), so band 0 keeps the range it has today, less the few megahertz that the lower rail costs the ring's tails, which the tuning runs on the rail measure.
     - The range and overlap rows of the blocks bench on the rail at tt, ss_hot and ff_cold.
   * - S6
     - The plan left the converters' second stages and inverters on vdd and said its row saw every path from vdd. One converter with its first stage on a fixed rail and its lane loads moved its delay by -303 to -391 ps/V at tt and -613 to -652 ps/V at ss_hot, 12 to 26 ps peak to peak at the lanes for 20 mV of ripple, which neither ripple_dj_ps nor a frequency figure reads (one reviewer, a short converter run at tt and ss_hot).
     - Medium
     - The converters move onto the rail up to their first inverter, and only the lane driver stays on vdd, budgeted at 3 ps peak to peak. The ripple row reads the phase at a far sampler, and the model gains the lane drivers' delay as a direct term.
     - Planned: the ripple row at a far sampler and the transistor check, which reads the far sampler's phase.
   * - S7
     - With the filter on the rail, the capacitance on vctrl that still follows vdd is a new path. An AC run of the pump on vdd and the filter on a quiet rail read vctrl/vdd of 0.42 to 0.50% at 1 MHz, 2.0 to 2.3 MHz/V through Kvco and 24 to 28 ps on its own, from about 35 to 60 fF of wells and gate-drain overlap in the pump (two reviewers, one AC run and one estimate).
     - Medium
     - The pump moves onto the rail, so its wells and overlaps follow vring, and only the detector's up and dn drives reach vctrl from vdd, budgeted at 0.1 MHz/V (under 5 fF).
     - Planned: an AC run of the pump and filter with only the drives on vdd, and the supply_rejection row, which includes every path into vctrl.
   * - S8
     - The budget table slipped. The bias term through a 30 kHz pole is 14.4 × 0.03 = 0.43 MHz/V at ff_cold, not 0.2, 1.5 MHz/V at 13.7 ps per MHz/V is 20.6 ps, not 20, and the rail's current left out the converters' first stages, 3.6 mA, so the rail carries about 8 mA, not 7 (two reviewers, by hand).
     - Low
     - The budget now adds the magnitudes of every term: 8.9 ps from the ring through 34 dB, 4.0 ps from the bias block through the regulator, 1.4 ps from the detector's drives and 3 ps from the lane drivers, 17.3 ps at ss_hot against 20 ps, and the pass device is sized for 8.5 mA.
     - The ripple row (own) at every corner once built.
