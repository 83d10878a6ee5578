# phbuf: a weak second stage keeps the ring from starting in the preset runs

With the second-stage tail mirrored from nbias, the preset of the phases bench failed at tt: in its 18 ns open-loop runs the ring, started from p0 = vdd and n0 = vdd - 0.4 V, did not oscillate, and with seed 1 p0 and n0 drifted towards each other over the whole run. It failed at about 100 µA (20 µm / 2 µm, 355 µA first stage, nominal models and seed 16) and at about 200 µA (40 µm / 2 µm, 250 µA first stage, seed 1). A 300 µA mirrored tail started, and so did the 2 µm / 0.5 µm triode tail on en that the converter keeps, which draws about 270 µA at tt. A larger second stage and output inverter (24 µm / 0.75 µm pair, 18 µm / 0.6 µm mirror, output inverter at 0.3 µm) also failed with seed 1. We did not find the mechanism. The first stage's load sets how much the converter inputs damp the ring near its balanced point, so any change behind the input pair needs this start check.
