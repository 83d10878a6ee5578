# One filter section on the rail reference is not enough

With the reference string low-passed by a single section at 30 kHz, ripple at 1 MHz reaches the regulator 30 dB down, and the rail can pass no more than 34 dB down in all. The first design read 28 dB at tt with the real filter against 32 dB with the filter capacitor made a thousand times larger. A second section at 30 kHz follows the first (two times 1 Mohm and 5.4 pF), and both are bypassed during the start pulse.

The second section was first tried with a 60 pF MOS capacitor, to save area. Its gate current across the 1.09 Mohm of the two resistors pulled vref about 80 mV below the string at tt, and by amounts that change with the corner, so every filter capacitor is MIM.
