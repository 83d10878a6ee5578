# Bias start-up slowed by the lifted vmid reference

The lifted vmid reference (doc/attempts/vmid_drop-3.md) takes its two lift units and its cascode's bias unit from tc, the gate node of the threshold reference's PMOS diode, through three more copies of xtp2 (xvs with m=2 and xvbp). In the CI run at 4672907 the blocks bench read the bias block's start from enable at 186, 274 and 139 ns at tt, ss_hot and ff_cold, against 83, 150 and 52 ns in the CI run at 914dcde, and ss_hot now misses the plan's 200 ns. The startup bench's first oscillation after enable moved from 165, 236 and 131 ns to 259, 352 and 209 ns, and the disabled bench's vctrl and vmid still settle within 677, 770 and 579 ns, inside START (1,536 ns), so no row failed.

Cause: the comment above nbias's branch in circuits/bias.spice already records that copies of xtp2 on tc made the reference's start several times slower, which is why nbias has a PMOS mirror of its own. The vmid branch was sized for its drop and its supply move, and the bias start that the blocks bench printed before it landed (the model-case runs at da1ae26) was not read.

Fix: not made yet. The vmid branch should take its threshold units from a PMOS mirror of its own, as nbias does, and its start run again at the three corners.
