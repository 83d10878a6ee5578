# vmid from a bias current into a resistor alone

The first vmid reference we tried sank a bias current from a rppd returned to vdd, with no diode in series. In scratch operating points of the bias block with its loads (schematic, the corners' headers as kowlane/spice.py writes them), a threshold unit into the resistor read 10% above its tt drop at ss_hot and 7% below at ff_cold, and a beta-multiplier unit 15% above and 13% below, because both currents rise with the slow process and with temperature more than the resistor's corner takes back. Scaled to 0.64 V at tt, the threshold unit would give about 0.70 V at ss_hot, outside the 0.59 to 0.69 V of the vmid_drop row. A PMOS diode in series falls with temperature and moves the other way at the extremes, so the reference is now a diode and a 27 kΩ rppd carrying one unit of each current, through a cascode whose gate is the threshold reference's tb. In one scratch candidate the cascode cut the move from 1.14 to 1.26 V at tt from 11.5 to 5.7 mV.
