# Dummy-node offset charged vctrl at every pulse

In a lock-like transient (up and dn both on for 200 ps every 32 ns, filter attached, vctrl at vmid) at ff_cold the pump delivered 0.5 fC a cycle, worth 25 ps of static phase error. The follower that holds the dummy node sat 8 mV above vctrl, because its L = 0.5 um pair had one drain on the mirror diode and the other on the output, and the source and sink nodes shared that 8 mV with vctrl each time they switched over. Half-size charge-injection dummies on vctrl only took it to 20 ps, and narrow loads that put the diode near vmid moved the error to -20 ps at ss_hot. A pair with L = 4 um keeps the offset at 5 to 6 mV at every corner and leaves 11, -2 and -5 ps at ff_cold, tt and ss_hot.
