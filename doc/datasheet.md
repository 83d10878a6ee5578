# Kowlane datasheet

Kowlane multiplies a 31.25 MHz reference by 16 and delivers eight phases of 500 MHz, spaced 250 ps, to the samplers of four receive lanes. It runs from one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 °C on IHP SG13G2 sg13_lv devices. The ring is drawn in Magic and simulated from its extracted netlist (capacitance only), and the other analog blocks are schematics with junction areas and estimated wire loads. The control logic calibrates the band at start-up and watches lock, and a small C routine brings the loop up through the register port.

## Top-level ports

The analog top level is circuits/kowlane.spice, and the control logic is rtl/kowlane_ctrl.sv. The logic's en, cal, cp_en, div_rstb and band outputs drive the analog inputs of the same names, and fb and phase_ok go back to the logic.

| Port | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | analog | supply | 1.2 V and ground |
| ref | analog | in | 31.25 MHz reference, CMOS levels |
| en | analog | in | Enables the bias, the ring and the buffers |
| cal | analog | in | Ties vctrl and the filter's C1 node to vmid |
| cp_en | analog | in | Enables the charge pump |
| div_rstb | analog | in | Holds the divider in reset while low (fb low) |
| band0, band1, band2 | analog | in | Band code of the ring, band 0 the fastest |
| ph0 to ph7 | analog | out | Eight phases, phase k lagging phase 0 by k × 250 ps, each driving one lane load. While en is low both inputs of every phase buffer sit at vdd, so the outputs rest at a level the buffers' own imbalance picks: after power-up in the startup bench the divider's copy of the phase buffer rested low at tt and ss_hot and high at ff_cold. Lanes should gate their samplers on locked |
| fb | analog | out | Divided clock, 31.25 MHz when locked |
| phase_ok | analog | out | High when both lock samplers saw up and dn low, one after each reference edge and one after each feedback edge (1.2 to 2.0 ns later over the corners) |
| vctrl, vmid | analog | analog | Control voltage and the vdd - 0.64 V reference, brought out for test |
| ref_clk | logic | in | The reference, the logic's only clock |
| rst_n | logic | in | Asynchronous reset, active low, released synchronously |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | logic | in | APB register port, no wait states |
| prdata[7:0], pready | logic | out | Read data, and pready tied high |
| en, cal, cp_en, div_rstb, band[2:0] | logic | out | Controls of the analog blocks |
| locked | logic | out | Lock status for the lanes, cleared at once when the reference stops |

## Registers

The registers are described once in rdl/kowlane.rdl. The full table with every field's description is doc/registers.md, generated from it by `make regs`, and sw/kowlane_regs.h is the C header generated with it.

| Address | Name | Fields (reset value) |
|---|---|---|
| 0x0 | CTRL | enable (0), restart (write 1, reads 0), band_override (0) |
| 0x1 | BAND | band in use, or the override band when band_override is set (0) |
| 0x2 | STATUS | locked, cal_done, cal_fail (read only), lost_lock and ref_lost (sticky, write 1 to clear) |
| 0x3 | COUNT | last 128-cycle fb count |
| 0x4 | CHECKWIN | CHECK tolerance in counts (12) |
| 0x5 | ID | 0x4B |

Note that BAND follows the search result while band_override is clear, so firmware sets band_override first and then writes BAND.

## Start-up sequence

| Step | What happens | Time at 31.25 MHz |
|---|---|---|
| START | Bias and ring enabled, cal high, so vctrl and C1 come to vmid. At power-up the filter, returned to vdd, starts with vctrl near vdd, and the vmid buffer slews it down: in the startup bench (CI run named in the README, extracted ring) vdd - vmid read 0.619 V at tt and 0.568 V at ss_hot 440 ns after enable, against about 0.64 and 0.61 V settled, so START was lengthened from 16 cycles. A retry after a time-out recentres vctrl in 16 cycles | 48 cycles, 1.5 µs |
| SEARCH | Three binary steps over band[2:0], each 4 cycles settling and a 32-cycle fb count against 32. The nearer of the two bands beside the boundary is kept | 108 cycles, 3.5 µs |
| CHECK | The kept band counts over 128 cycles at vmid and must read 128 ± CHECKWIN. cal_done is set, or cal_fail | 132 cycles, 4.1 µs |
| ACQUIRE | cal low, cp_en high. 64 successive phase_ok cycles and a 128-cycle count of 128 ± 1 set locked | 4.1 µs at least |
| LOCKED | Four missed phase_ok cycles, or a running count error beyond ±2, set lost_lock and return to ACQUIRE in the same band | |

In the logic bench the loop locks 13.4 µs after enable at tt, ss_hot and ff_cold (model parameters from the blocks bench). The lock time is set by the logic's own counts, because the loop settles within the first 128-cycle window of ACQUIRE. ACQUIRE gives up after 16 windows (65.5 µs), tries the other band beside the boundary once, and then sets cal_fail with the loop still closed. If the reference stops, the fb-domain watchdog drops cp_en and locked within about 0.2 µs, the ring holds its frequency on C1, and the loop relocks in the same band about 4.4 µs after the reference returns.

## Bring-up code

sw/bringup.c (header sw/bringup.h) needs two register callbacks, a delay and an optional log. kowlane_bringup_start() checks ID, enables the loop, waits for cal_done or cal_fail, reads BAND, STATUS and COUNT, and waits for locked. kowlane_bringup_supervise() then polls STATUS, clears and logs lost_lock and ref_lost, and restarts the search only on cal_fail or when locked stays low past the ACQUIRE time-out. Build it with `make bringup` (gcc -O2, no target-specific flags).

## Blocks

| Block | What it does |
|---|---|
| bias | Beta multiplier on rppd with a start-up kick, feeding the ring's replica amplifier with 10 µA. The pump's bias adds one beta-multiplier unit to a threshold reference (Vgs over rppd), so it moves only from 6.4 to 7.3 µA from -40 to 125 °C. A follower drives vmid with about 120 µA of source and 150 µA of sink |
| pfd | Matched input buffers, two TSPC flops with weak keepers, a NAND with a delay in the reset path (minimum up and dn pulse of 250 to 500 ps over the corners) and the two lock samplers for phase_ok |
| cp | Replica-matched charge pump. Current steering into vctrl or a dummy node held at vctrl by a follower, a replica branch whose error amplifier sets the source equal to the sink at the present vctrl, and legs scaled by the band code as (14 + band) units. up sinks charge from vctrl |
| lpf | R (rppd, 12.4 kΩ at tt) in series with C1 (70 pF of cap_cmim), and C2 (2 pF), all returned to vdd, with transmission gates for cal |
| ring | Four differential cells with symmetric PMOS loads, part of each load at vctrl and a fixed rppd part, 32 µm / 0.52 µm input pairs, NMOS tails from a replica-bias amplifier, and 30, 60 and 120 fF of switched cap_cmim on every node. Drawn in Magic (layout/ring.tcl), 241 µm by 98 µm |
| div16 | Four TSPC divide-by-two stages with a static reset |
| phbuf | Differential-to-CMOS converter with resistor loads and an 18 µm / 0.34 µm input pair, a second stage and two inverters, the output one above minimum length for matching. Twelve copies load the ring alike: eight phases, one divider tap and three dummies |
| lane_load | Bench-side model of one phase's load, 400 µm of 0.5 µm Metal3 as four π sections with a sampler's clock gates at the end of each |

## Performance

Every figure below comes from the CI run named in the README (`signoff run signoff/kowlane.toml` and `signoff run signoff/ring.toml`). The ring in those runs is its extracted layout (capacitance only), and the other analog blocks are schematics. Figures marked model are estimates of the loop model, whose parameters the blocks bench measured with the extracted ring at the same corner.

| Figure | tt | ss_hot | ff_cold | Limit | Source and bench |
|---|---|---|---|---|---|
| Output frequency, eight phases 250 ps apart | 500 MHz | 500 MHz | 500 MHz | | |
| Locked on transistors | 1 | 1 | 1 | 1 | extracted ring, loop run (b) |
| Static phase error (ps) | 28.2 | 41.1 | 46.8 | 60 | extracted ring, loop run (a) |
| Reference spur (dBc) | -63.5 | -64.9 | -57.1 | -35 | extracted ring, blocks |
| Range covered by the bands (MHz) | 360 to 757 | 317 to 632 | 402 to 832 | 450 to 550 | extracted ring, blocks |
| Least overlap of adjacent bands (MHz) | 166 | 105 | 207 | 5 | extracted ring, blocks |
| Phase margin (°) | 64.5 | 66.1 | 63.2 | 55 | model, blocks |
| Open-loop crossover, closed-loop bandwidth (MHz) | 1.10, 1.77 | 0.79, 1.20 | 1.32, 2.18 | | model, blocks |
| Lock from reset (µs) | 13.4 | 14.6 | 13.4 | 40 | model with the RTL, blocks |
| Jitter, 10 kHz to 15 MHz (ps rms) | 7.24 | 8.27 | 5.46 | 15 | model, blocks |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 2250 | 1225 | 1429 | printed only | model, blocks |
| Power with the lane loads (mW) | 19.9 | 14.2 | 26.4 | 25 at tt | extracted ring, loop run (b) |
| Model against transistors after a 2 ns step (%) | 6.1 | 5.7 | 7.5 | 20 | model and extracted ring, loop run (c) |
| Worst adjacent phase error, 30 mismatch samples (ps) | 10.6 | | | 8 | extracted ring, phases (tt only) |
| Divide ratio after power-up and enable in cal, and first oscillation after enable (ns) | 16.000, 226 | 16.000, 303 | 16.000, 176 | 15.9 to 16.1 (own) | extracted ring, startup |

ss_hot is ss at 1.14 V and 125 °C with the worst-case resistor and capacitor corners, and ff_cold is ff at 1.26 V and -40 °C with the best-case ones. The crossings of the ranges (slow and cold, fast and hot at low supply, and passives against transistors) are in doc/crossings.md, run on the ring's schematic before it was drawn. The drawn ring is 241 µm by 98 µm, and the filter's capacitors alone take about 0.05 mm². The other blocks are not drawn yet.

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The ring's 1/f³ corner comes out anywhere from 10 Hz to 110 kHz over the corners from the impulse sensitivity's small DC part, and it moves by an order of magnitude with the kick settings, so the ring's close-in share is the least certain part of the jitter. Flicker noise from the bias path, which moves the ring through its tail current, is counted in the bias share with its own corner of 2 to 5 MHz.

## Temperature

The band is chosen once at start-up. The temperature bench keeps the band nearest 500 MHz at vmid at one end of the range and measures it at the other end, in both directions, at each process corner. The band held 500 MHz inside the control window with 112 to 170 mV to spare at the nearer window edge (tt, ss_hot and ff_cold, temperature bench, extracted ring), so no re-search is needed when the die warms or cools. If lock is lost anyway, the logic relocks in the same band, then tries the neighbouring band, and the bring-up code searches again only on cal_fail.

## Known limits

The spacing between adjacent phases misses its 8 ps row in 6 of 30 fixed-seed mismatch samples at tt on the extracted ring (worst 10.6 ps), after three recorded attempts that resized the ring's input pairs and the converters. The converters' offsets carry most of what is left. The ring's frequency moves with vdd at fixed vdd - vctrl by 0.21 to 0.38 of abs(Kvco), well over the tenth that the loop budget assumes, because the converters' input devices enter triode at the ring's high level and so their capacitance follows vdd. The power at ff_cold is 26.4 mW, over the 25 mW that the specification holds at tt. The flow's rows wait for the logic's place and route. signoff/pending lists each open row.
