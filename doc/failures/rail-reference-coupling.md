# Ripple coupled back into vref by the amplifier's pair

At ff_cold the rejection sat at 33 to 34 dB even after the second filter section, and vref carried 0.0095 of the supply ripple where the filter alone leaves under 0.001. The pair's tail followed its drains, which move with vdd, through the pair's output conductance (about 5% of the ripple), and the large input device coupled that into vref through its gate-source capacitance, with the gate's ripple adding through the drain overlap. Cascodes on both drains of the pair, biased 0.2 V above vref from a filtered tap of the reference string, now hold the tail and the pair's drains quiet, and the rejection rose to 44 to 50 dB. The input common mode was moved to 0.45 V below vring so that the cascodes stay saturated at ss_hot and 1.12 V, where a 0.35 V shift left them in triode and the rejection fell to 31 dB.

The cascode's gate was first taken from a tap of the sense string. At enable vring is at vss, the cascodes were then off, and the rail never started.
