# Temperature hold, attempt 1: the converter tail's temperature drift

Row: temperature_hold (own), a band kept at one end of -40 to 125 °C must reach 500 MHz inside vdd - vctrl of 0.44 to 0.84 V at the other end, in both directions and at both supply ends (temperature bench, merged extraction of the ring).

Before: the row was met with the old converter, at 171, 114 and 168 mV at tt, ss_hot and ff_cold. With the rebuilt converter of supply_sensitivity-4.md the CI run of this tree reads -99.8 mV at tt and -183 mV at ss_hot, and it fails at every corner. At tt and 1.14 V, band 5 kept at the cold end runs 503.0 MHz at vmid at -40 °C but 392.5 MHz at 125 °C (-22%). With the old converter the kept band moved about 2% (512.6 to 502.6 MHz).

## Cause

The rebuilt first-stage tail (xtail, 50 µm / 2 µm on nbias) copies the ring's ibias, whose 10 µA comes from the beta multiplier. The input devices' capacitance carries about half of the ring's gain and depends on the tail current. The old tail was a triode device with its gate on en, whose current fell with temperature. A scratch operating point of the bias block at tt and 1.14 V (the twelve copies and diodes on one nbias, tail drain held at 0.35 V) gave these tail currents:

| Tail | -40 °C (µA) | 27 °C (µA) | 125 °C (µA) | Change from -40 to 125 °C |
|---|---|---|---|---|
| Today's, mirror of the ring's ibias | 184 | 227 | 295 | +60% |
| Copy of the pump's bias diode (candidate a) | 250 | 260 | 273 | +9% |
| Old triode tail, 8 µm / 2 µm on en | 512 | 365 | 235 | -54% |
| Threshold unit alone, one copy of xtn1 (candidate c scales it) | 3.80 | 3.73 | 3.44 | -10% |

## Hand runs

Every hand run here used a scratch script that calls temperature.hold of kowlane/temperature.py at tt and 1.14 V only, on the merged extraction of the ring (build/ring-merged/ring.spice) at 54da7e6, with the converter patched in the netlist text. It runs the same decks as the temperature bench. The first row reproduces the CI figures exactly.

| Converter tail | Band kept cold | At -40 °C, vmid (MHz) | At 125 °C, vmid (MHz) | Margin, cold to hot (mV) | Band kept hot | Margin, hot to cold (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| Today's mirror | 5 | 503.0 | 392.5 (-22.0%) | -72.5 | 1 | -99.8 | 287 |
| Ideal 250 µA sink | 4 | 512.8 | 426.7 (-16.8%) | +36.5 | 1 | -34.8 | 275 |
| (a) Copy of the pump's bias, 28 µm / 1 µm | 4 | 510.0 | 417.3 (-18.2%) | +9.9 | 1 | -22.4 | 265 |
| (b) Old triode tail, 8 µm / 2 µm on en | 2 | 493.7 | 467.8 (-5.2%) | +151.5 | 1 | +144.8 | 240 |
| (c) Threshold unit alone, 46 µm / 1 µm copy | 4 | 495.7 | 425.2 (-14.2%) | +32.3 | 1 | +18.8 | 293 |

The ideal sink is a physics check only. Candidate (b) is the old tail, run with today's 2.9 kohm loads. It follows vdd and loses the supply rejection that the rebuild was made for, so it is a check of the cause and not a fix.

Candidate (a) moves the twelve xcopy gates from the ring's ibias to the pump's ibias_cp. That node is the gate of the pump's 8 µm / 1 µm x 5 PMOS diode (xbin), which carries one beta multiplier unit (2.5 µA) and one threshold unit (4.3 µA), so the copy is widened to 28 µm / 1 µm for 5 µA. It is still a PMOS mirror from vdd, so the tail stays still against vdd. In the ring decks, the pump is stood in for by the same diode on ibias_cp.

Candidate (c) feeds the same copy from the threshold reference alone. For the hand runs we took the beta multiplier's unit (xocp) out of ibias_cp, so that node carried only the 4.3 µA threshold unit, and widened the copy to 46 µm / 1 µm for 5 µA. That stand-in only holds in benches without the pump. In the circuits it would be a bias output of its own, one copy of xtn1 into a PMOS diode that the converters copy.

The supply rejection was checked by hand at tt and 1.2 V, in band 3 at vmid: 32 ns at vmid, then vdd stepped 30 mV either side with vdd - vctrl held, and Kvco from vctrl 20 mV either side, all in one ring run of the tuning deck.

| Converter tail | df/dvdd (MHz/V) | Kvco (MHz/V) | df/dvdd over abs(Kvco) | Phase 0 converter current (mA) |
|---|---|---|---|---|
| Today's mirror | +2.77 | -489.5 | 0.006 | not read |
| (a) Copy of the pump's bias | -24.34 | -520.3 | 0.047 | 0.630 |
| (c) Threshold unit alone | -40.25 | -527.9 | 0.076 | 0.638 |

Both stay within the tenth of supply_rejection, with less room than today's tail. The blocks bench was not run for either.

## What it gave

The temperature bench was run on scratch edits of the tree at 54da7e6, which were not committed: `PATH=build/venv/bin:$PATH signoff sim signoff/kowlane.toml temperature --corner tt`. It simulates the merged extraction of the ring and the other cells from their schematics. For (a) the edits were the 28 µm copy in circuits/phbuf.spice, the converters on ibias_cp in circuits/kowlane.spice, and the pump's diode stand-in on ibias_cp in the ring decks (ring_tuning, ring_lock_band, ring_noise). For (c) the same edits, with the 46 µm copy and xocp taken out of circuits/bias.spice.

| Figure at tt | CI run | (a) pump's bias | (c) threshold unit |
|---|---|---|---|
| 1.14 V, cold to hot (mV) | not read | +9.9 (band 4) | +32.3 (band 4) |
| 1.14 V, hot to cold (mV) | -99.8 | -22.4 (band 1) | +18.8 (band 1) |
| 1.26 V, cold to hot (mV) | not read | +33.3 (band 4) | +54.5 (band 4) |
| 1.26 V, hot to cold (mV) | not read | -4.7 (band 1) | +32.6 (band 1) |
| temperature_hold_margin_mv | -99.8 | -22.4 | +18.8 |
| CPU of the bench (s) | not read | 578.8 | 471.8 |

The row is met at tt with (c), at 18.8 mV, and missed with (a), at -22.4 mV.

At ss_hot (1.14 V), (c) was run by the hand script of the table above on the same scratch edits, not through signoff. Band 3 kept at -40 °C ran 488.6 MHz at vmid there and 417.3 MHz at 125 °C (-14.6%), for a margin of -64.5 mV from cold to hot, and band 0 kept at hot gave +38.4 mV from hot to cold (214 s of CPU). The CI run read -183 mV there. ff_cold was not run for any candidate, and (a) was not run at ss_hot.

A flat tail takes back only a quarter of the drift (from -22% to about -17%). The rest of the ring's slowdown at hot was cancelled before by the old tail's falling current, which dropped the input capacitance at hot. We take it that the tail current must fall by about half over the range, as the old tail did, to hold the band as before, and it must still not follow vdd. Candidate (c) falls by a tenth, which is enough at tt but not at ss_hot.

## Next

A bias output for the converter that falls with temperature and is referenced to vdd through a PMOS mirror. One form is a second threshold reference with a larger Vgs share or a resistor with a positive temperature coefficient, sized for a fall of about 50% from -40 to 125 °C. The supply rejection must then be rerun with the blocks bench at tt, ss_hot and ff_cold, and the phase spacing with the phases bench, because the tail current sets the converter's delay. None of this was run.
