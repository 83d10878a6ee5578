# phbuf: a larger second stage buys little

Doubling the converter's second-stage pair (xsa, xsb) from 8 µm / 0.5 µm to 16 µm / 0.5 µm cuts its offset by the root of two, but the spread it puts on the output edge fell only from 0.82 to 0.74 ps rms for xsb (tt, ring at band 4, 0.64 V). The extra gate capacitance sits on the first stage's 1.8 kohm loads, whose pole we estimate at about 0.6 GHz, so the edge moves 0.53 ps/mV of second-stage offset instead of 0.42 ps/mV. With the second-stage tail three and then six times wider, the sensitivity stayed at 0.53 and 0.64 ps/mV, because the slope it sees is set by the first stage. The second stage is now kept at 16 µm, and further gains have to come from a faster first stage rather than larger devices behind it.
