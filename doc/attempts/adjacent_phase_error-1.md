# Adjacent phase error, attempt 1: phase buffer with gain up front

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, schematic).

Before: the converter's input stage had a gain of about 1.2 and its second stage ran on 45 uA, so the second stage's offset and the first inverter's threshold reached the output at a slow slope. Seeds 1 to 6 (MOS mismatch only) read 5.5 to 19.4 ps, and splitting the same runs at the ring, the buffer's inner node and the far sampler put 1.5 ps rms on the ring and 8.3 ps rms on the buffers.

Change: resistor loads on the input stage for a gain of about 3, a 16 um / 0.34 um input pair, a larger second stage and a first inverter sized for the rising edge (circuits/phbuf.spice). Seeds 1 to 6 then read 3.5 to 8.4 ps with MOS mismatch only, and 3.5 to 12.9 ps with the full mismatch header that signoff uses (seed 2 the worst). The buffers still spread each spacing by about 4 ps rms and the ring by about 1.6 ps rms.

Next: more second-stage current so its output slews faster, and longer ring input pairs and loads (16 um / 0.4 um pair, loads scaled to keep W/L) to halve the ring's share.
