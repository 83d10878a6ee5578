# phbuf: a mirrored first-stage tail spreads the phase spacing

A saturated 50 µm / 2 µm tail mirrored from the ring's bias took the converter's supply term away (df/dvdd over abs(Kvco) 0.001 at tt), but it spread the spacing. Hand runs of benches/phases.py on the merged extraction at tt (seeds 1 to 3, a 250 µA tail with 2.9 kohm loads) read 10.67, 7.36 and 10.65 ps, with the 24 spacings of the three samples at 5.56 ps rms, where the triode tail on en read 5.86, 6.59 and 6.23 ps and 3.79 ps rms over seeds 1 to 4. The same tail at attempt 3's 355 µA read 10.19 ps for seed 1, so the current was not the cause. We read it as the tail node following the ring's common mode through each crossing, which the triode tail held still. A 10 µm x 10 µm MIM capacitor from the tail node to vss holds it over a cycle while the mirror still sets the mean current: seeds 1 to 3 then read 6.62, 6.26 and 7.19 ps (4.04 ps rms), and the supply figure stayed at 0.000. A 20 µm x 20 µm capacitor read 4.12 ps rms, no better, so the converter keeps the smaller one.
