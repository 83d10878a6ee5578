# Rail bench: singular matrix at the operating point

ngspice reported a singular matrix at some corners, at an inner node of a reference-string resistor or at the start logic, before gmin stepping found the operating point, and kowlane.spice.run fails on that message. The rail deck sets rshunt to 10 Tohm, 0.1 pA at 1 V on every node, which removes it and is far below any current that the bench reads.
