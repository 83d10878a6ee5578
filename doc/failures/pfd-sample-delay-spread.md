# pfd: lock sampler delay spread too wide over corners

The first lock samplers were clocked through four inverters, three of them with 1 µm channels, and that delay ran from 0.82 ns at ff_cold to 1.74 ns at ss_hot. With the reset pulse of 290 ps at ff_cold, a 0.5 ns phase error still had up or dn high when sampled, so phase_ok read 0 (ff_cold, the draft circuits/pfd.spice with the inverter chain). We replaced each chain with an rppd of about 24 kΩ into a 6.5 µm square cap_cmim and two inverters, which gives 1.2 to 2.0 ns over the five corners and moves the phase_ok threshold to between 0.7 and 1.4 ns everywhere.
