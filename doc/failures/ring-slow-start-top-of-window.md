# ring: tuning sweep read a false point at the top of the window

The first tuning sweeps started the ring at vdd - vctrl = 0.44 V and measured that point straight after start-up, which read 574 MHz at tt in band 3 against 446 MHz once the ring had run at vmid first. We think the cause is the replica amplifier, whose tail has little headroom near the top of the window and settles slowly from rest, though no separate run confirmed it. The sweep now starts the ring at vmid in a segment of its own and discards it.
