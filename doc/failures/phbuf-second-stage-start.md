# phbuf: a weak second stage keeps the ring from starting in the preset runs

With the second-stage tail mirrored from nbias at about 100 µA (20 µm / 2 µm), the preset of the phases bench failed at tt: in its 18 ns open-loop runs the ring, started from p0 = vdd and n0 = vdd - 0.4 V, did not oscillate, and p0 and n0 drifted towards each other over the whole run. It failed with nominal models and with seed 1, and with both the 355 µA and the 250 µA first stage. A 300 µA mirrored tail started, and so did a 2 µm / 0.5 µm triode tail on en (about 130 µA), which the converter keeps. A larger second stage and output inverter (24 µm / 0.75 µm pair, 18 µm / 0.6 µm mirror, output inverter at 0.3 µm) failed the same way with seed 1. We did not find the mechanism. The first stage's load sets how much the converter inputs damp the ring near its balanced point, so any change behind the input pair needs this start check.
