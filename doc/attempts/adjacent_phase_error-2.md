# Adjacent phase error, attempt 2: gate area in place of the fixed node capacitor

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, schematic).

Before: 13 of 30 samples over 8 ps, worst 17.4 ps (sample 7).

## Where the spread comes from

We ran the phases testbench at tt without mismatch (band 4, vdd - vctrl = 0.64 V) and put a 10 mV offset on the gate of one device at a time, in one converter or in stage 1 of the ring, and read how far each converter's edge or each spacing moved. Multiplied by the kit's one-sigma mismatch for that device (3.9 mV·µm over the root of the gate area for sg13_lv_nmos, 2.2 mV·µm for sg13_lv_pmos), this gives each device's share of a spacing.

| Device | Sensitivity (ps/mV) | Share (ps rms) |
|---|---|---|
| Ring input device, 16 µm / 0.26 µm | 0.80 | 1.5 on each of two spacings |
| Ring load resistor, rppd 2 µm x 6 µm (0.3% one sigma) | 2.2 ps for 1% | 0.6 |
| Ring diode and vctrl loads | under 0.25 | under 0.4 |
| Converter input device, 16 µm / 0.34 µm | 0.77 and 0.66 | 1.3 and 1.1 on each edge |
| Converter second stage (xsb, xmb, xsa, xma) | 0.18 to 0.60 | 0.3 to 0.9 |
| Converter first inverter (xi1n) | 0.22 | 0.8 |
| Converter first-stage tail | 0.13 | 0.5 |

Every differential offset on the ring's nodes, at the ring's own pairs or at a converter's input, moves an edge by about 0.75 ps/mV, because the ring's differential slope at the crossing is only about 1.35 V/ns. Added up, the ring's pairs gave about 3 ps rms on each spacing and the converters about 3.3 ps, in line with the 13 of 30 that the bench reads. A converter input costs about three times what a ring input costs in node capacitance, because every node drives three converters (two phases and the divider tap or a dummy), so the fixed capacitor's area went first to the ring's pairs.

## What was changed

| Cell | Device | Before | After |
|---|---|---|---|
| ring | input pairs xin* | 16 µm / 0.26 µm, 8 fingers | 32 µm / 0.52 µm, 16 fingers |
| ring | replica input xrin | 4 µm / 0.26 µm | 8 µm / 0.52 µm |
| ring | load resistors xres* | rppd 2 µm x 6 µm | rppd 4 µm x 12 µm |
| ring | replica resistor xrres | rppd 0.5 µm x 6 µm | rppd 1 µm x 12 µm |
| ring | fixed capacitors xcf* | cap_cmim 10 µm x 10 µm | cap_cmim 3 µm x 3 µm |
| phbuf | input pair | 16 µm / 0.34 µm | 18 µm / 0.34 µm |
| phbuf | first-stage tail | 2 µm / 0.5 µm | 4 µm / 1 µm |
| phbuf | second-stage pair xsa, xsb | 8 µm / 0.5 µm | 16 µm / 0.5 µm |
| phbuf | mirror xma, xmb | 6 µm / 0.4 µm | 12 µm / 0.4 µm |
| phbuf | second-stage tail | 1 µm / 0.5 µm | 6 µm / 0.5 µm |
| phbuf | first inverter xi1n | 4 µm / 0.26 µm | 6 µm / 0.4 µm |

The wider resistors were checked on their own with the mismatch models: 12 seeds give 0.13% one sigma against 0.33% for the old size. The ring keeps its band capacitors. With the remaining 3 µm x 3 µm capacitor, band 4 at vdd - vctrl = 0.64 V runs at 522 MHz against 504.5 MHz before, so the extracted wiring (10 to 30 fF a node) can bring it back to about 500 MHz.

## What it gave

`signoff sim signoff/kowlane.toml phases --corner tt --samples 30 -j 2` (schematic) reads 8 of 30 over 8 ps, worst 13.9 ps (sample 7), then sample 16 at 13.1 ps and sample 1 at 10.2 ps. The 30 values run from 3.3 to 13.9 ps with a mean of 7.0 ps. The bench's preset now picks band 4 or 5. The whole run took about 30 minutes on two cores (93 to 138 s of CPU a sample).

The same sensitivity run on the new converter gives 2.1 ps rms on each converter edge against 2.35 ps before, and its input pair is now two thirds of that. Together with the ring's pairs at about 1.5 ps a spacing, this predicts about 3.4 ps rms a spacing. The worst samples spread more than that, and adjacent_phase_error-3 finds the missing part in the kit's length mismatch, which this study left out.

## Next

The converter's input pair is the largest part left, and it is bound by the ring's node capacitance. Halving its offset needs four times its gate area, so three converter inputs would add about 200 fF to each node. This can't be done at the ring's present current without moving the fixed part of the node capacitance, which the pump's band scaling assumes. Two ways are open: AC-coupled converter inputs with a bias of their own, which put a smaller series capacitance on the ring and also keep the input pair out of triode (doc/failures/phbuf-input-triode.md), or a ring with more current and the pump's scaling redone with it.
