Design review
=============

Before design work started, the plan was checked by independent reviews that had no part in writing it.
They worked concrete cases through the plan by reading and arithmetic, and nothing was simulated by them.
Each of the fourteen findings R1 to R14 came with a failing case, and the plan now carries a fix for every one of them without any requirement being eased.
A second reading of the plan found two more cases, C1 and C2.

We rate a finding high when the loop can't lock, hangs or reports a lock it doesn't have, medium when a binding row would fail or be misread while the loop still works, and low when only a measurement errs on the safe side.
The last column names the bench or test that checks the fix, or the part that will bring that check where it is not built yet.
The table records coverage, not results.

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
     - blocks prints Icp·R·abs(Kvco) at each corner. The phase_margin row at three corners comes with the loop model (not built yet).
   * - R3
     - With the ring at -95 dBc/Hz at 1 MHz, the ring alone gives 11.9 ps rms at nominal loop gain and 15.9 ps at half gain, and the total of 16.7 ps is over the 15 ps row.
     - Medium
     - The ring must reach -101 dBc/Hz at 1 MHz with its 1/f³ corner at or below 300 kHz, which takes about 5 mA, and the loop gain must stay at or above 0.6 of nominal.
     - The loop model (not built yet), with a known-answer test of its jitter integral (a free ring at -95 dBc/Hz on a 1/f² slope gives 7.73 ps from 1 to 15 MHz) and the jitter row at the gain extremes. blocks does not yet estimate the ring's phase noise.
   * - R4
     - At ss_hot two neighbouring bands sit at 535 and 495 MHz at vmid. The 495 MHz band counts 31 or 32 against 32, the search keeps 535 MHz, and a check of ±3 counts passes it. Lock then needs vctrl beyond its window, and with no time-out ACQUIRE never exits.
     - High
     - The search keeps whichever of the two measured bands beside the boundary counted nearer 32. CHECK counts over 128 cycles against the worst-corner reach, and ACQUIRE times out to the other neighbour once before it sets cal_fail. Every band reaches half a step plus 4% either side of f(vmid).
     - blocks prints each band's tuning over the window and band_overlap_mhz. The target at 16 places across one band step at ss_hot gains, and an unreachable band that must end in cal_fail in bounded time, come with the control logic bench (not built yet).
   * - R5
     - A loop stuck at a rail anywhere from 484 to 516 MHz counts 31 to 33 in a 32-cycle window, so locked is set 3% off frequency, and LOCKED is left only beyond ±6%.
     - High
     - Lock needs 64 successive cycles of phase_ok and a 128-cycle count of 128 ± 1. Four cycles without phase_ok, or a running count error beyond ±2, set lost_lock. C2 below corrects phase_ok itself.
     - The control logic bench (not built yet), with the oscillator clamped at 505 and 512 MHz while locked must stay low, and a drift after lock that must set lost_lock.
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
     - blocks prints the bias start-up time and vctrl - vmid after the cal switches settle from either rail, and enables the whole chip from rest in cal on transistors, printing vctrl - vmid, the oscillator frequency at vmid and the divide ratio. The fb count of each search window comes with the control logic (not built yet).
   * - R9
     - R·C1 is 0.85 µs and START only 0.51 µs. After a restart from a rail, vctrl is still about 0.15 V from vmid during the first count, which reads 1.4 to 3.7 counts off, so the first search decision can go the wrong way and the search can end far from the target.
     - High
     - While cal is high, switches tie vctrl and the C1 node to vmid, which is driven with 60 µA.
     - blocks prints vctrl - vmid after the cal switches settle from either rail at each corner. The switches and driver in the loop model come with the model (not built yet).
   * - R10
     - The ring follows vdd - vctrl, so with a ground-referenced filter it sees the supply with the full Kvco. 20 mV of ripple at 1 MHz gives 1.5 to 8 ns of peak time error, and a supply sag after calibration moves the lock point out of the window.
     - High
     - The filter, vmid and the window are all referenced to vdd.
     - blocks prints df/dvdd at fixed vdd - vctrl, which must stay under a tenth of abs(Kvco). The ring misses this today (about 1.6 times abs(Kvco) at tt on the schematic), and the item is on the pending list. The ripple_dj row and a vdd ramp from 1.26 to 1.14 V while locked come with the loop model (not built yet).
   * - R11
     - The gain budget left out the pole of the ring's replica-bias amplifier. With that pole at 20 fc the margin at 1.7 times nominal gain is 54.4°, while a model without it reads 59°.
     - Medium
     - The amplifier's bandwidth must be at least 30 fc. It is measured at each corner and included in the model.
     - The loop model (not built yet), with a unit test on a known pole and the phase_margin row at ss_hot and ff_cold. blocks does not yet print the amplifier's bandwidth.
   * - R12
     - About 510 MOSFETs at 12 ms a step need 21 to 26 minutes for a 4 to 5 µs settle, and with block measurements repeated inside it the run passes 30 minutes. At half gain with a 0.5% preset error the residual after 4 µs is still 19 ps.
     - Medium
     - loop measures only what its preset and the model need, and runs to a settling criterion with a bound in cycles. The step cost is taken from a 100 ns run first, and a corner past 30 minutes uses the specification's two runs.
     - loop stops once the mean offsets of the last two 16-cycle windows agree within 2 ps at two successive checks, or at its bound of 64 cycles, and prints the last change between windows, whether it settled and its CPU time. At tt the filter's slow pole (R·C1, 27 reference cycles) leaves the 2 ps criterion unmet at the bound, so the static phase error is read from a tail that is still shrinking. CI prints every bench's CPU time at each corner, and static_phase_error at ss_hot comes from loop.
   * - R13
     - The model starts exactly on f(vctrl), while the transistor ring starts slightly off it. At half gain a 0.17% preset error alone uses up the 20% agreement limit.
     - Medium
     - The model starts from the ring frequency seen in the first reference cycle of the transistor run.
     - loop prints the offset of every cycle from the first. A deliberate 0.5% preset offset that must leave the agreement nearly unchanged, and a model with 1.5 times the true Kvco that must fail, come with the loop model (not built yet).
   * - R14
     - If the reference stops while LOCKED, the detector holds one output and vctrl runs to a rail. The logic, clocked by the reference, stops with locked still at 1.
     - High
     - A watchdog in the feedback domain (no reference toggle in three fb cycles) clears locked, sets lost_lock and ref_lost, and turns the pump off.
     - The control logic bench (not built yet), with the reference stopped for 10 µs while LOCKED and relock expected within 40 µs of its return.
   * - C1
     - The band is frozen after start-up. Locked at -40 °C and warmed to 125 °C without a restart, mobility falls to about (233/398)^1.5 = 0.45, so even if a lower threshold raises Vov by 40%, f(vmid) in the kept band drops by about 37% (185 MHz). One band reaches only about ±0.2 V × 400 MHz/V = ±80 MHz, so vctrl leaves its window. The logic returns to ACQUIRE in the same band, tries one neighbour, then sets cal_fail and never searches again. No corner row sees this, because each corner searches at its own temperature.
     - High
     - Planned. The ring's bias is compensated over temperature so that one frozen band holds 500 MHz from -40 to 125 °C within the window and the gain budget, and a band chosen at either extreme is checked at the opposite one. A re-search in the logic on loss of lock is the alternative.
     - Not built yet, and listed as pending.
   * - C2
     - phase_ok, sampled 1 ns after each reference edge, reads 1 for any error in which the feedback leads. With fb 10 ns ahead, dn rises at the fb edge and the reference edge resets the detector about 150 ps after it arrives, so 1 ns later up and dn are both low. With the oscillator clamped at 505 MHz the feedback gains 0.32 ns a cycle and phase_ok drops for only 3 or 4 cycles in each slip of about 100. The logic sees 64 good cycles in a row, the 128-cycle count reads 129.3 (often 129), and locked is set with no lock. A model that implements the stated meaning (error under 1 ns) hides this.
     - High
     - A second flop samples (up or dn) 1 ns after each fb edge, and phase_ok is asserted only when both samples are low. The model derives its phase_ok from the same two samples.
     - The detector checks in blocks, with phase_ok read at a reference lead of 2 ns and feedback leads of 2 ns and 10 ns, are rows of our own in the sign-off configuration (phase_ok_feedback_lead and its neighbours) at every corner. The logic cases and the model's part come with the control logic bench (not built yet).
