# Pump sink units lost their output resistance in weak inversion

The first pump used 4u/1u NMOS sink units at 2 uA and single wide steering switches, with replica switches of one fifth the width. In the currents bench at tt the mismatch reached -2.5% at band 0 and the sink ran 20% above its diode, because these weak-inversion NMOS devices change their current by about 65% per volt of drain voltage (DIBL), so every small difference in switch drop between the main legs and the replica showed up as mismatch. We moved to 2u/4u units (about 30% per volt) and built each main switch from five copies of the replica's switch, which brought the worst mismatch to 0.5% at tt, ss_hot and ff_cold.
