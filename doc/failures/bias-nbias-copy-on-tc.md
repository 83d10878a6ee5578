# bias: copies of the threshold reference's PMOS diode slow its start

The first nbias copied xtp2 straight from the reference's diode node tc, eight 16 µm / 2 µm devices so that nbias settles quickly and follows vdd little. Their gates put about ten times xtp1's own gate area on tc, and the reference's 4 µA then took far longer to pull tc down at enable. In hand runs of the blocks bench on the merged extraction of the ring, bias_start_ns rose from 124.9 to 749.4 ns at tt and to 894.6 ns at ss_hot, against START's 1.5 µs, which must also hold vctrl's settling after the bias.

The fix is a branch of its own: two copies of xtn1 on ta under a cascode on tb, as the vmid sinks have, into a PMOS diode and mirror that carry nbias's capacitance away from tc. The bias start-up deck then read 130.9 ns at tt and 208.1 ns at ss_hot with xtp1 and xtp2 at 16 µm / 2 µm, and 78.9 and 139.1 ns with them at 8 µm / 1 µm. They are now 8 µm / 2 µm, long against the pull from vdd and narrow to keep tc light: 84.4 and 152.6 ns. The branch's own node pn and the node between its two NMOS devices are parked while en is low.
