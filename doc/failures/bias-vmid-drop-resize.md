# vmid drop resized in its present form

We tried to bring vdd - vmid inside 0.59 to 0.69 V at every corner, at -40 and 125 °C and at the crossings, by resizing the PMOS diode, the resistor and the mix of beta-multiplier and threshold units in the vmid reference. Scratch operating points of 77 sizings (doc/attempts/vmid_drop-1.md) gave at best a 93 mV spread, centred at 0.57 V, with the drop's temperature coefficient turned positive. The PMOS threshold moves about ±47 mV between ss and ff, and every current of the bias block rises at slow silicon, so no sizing of this form takes the threshold's spread back. The circuit stays as it was until a reference with a term of the opposite sign is tried.
