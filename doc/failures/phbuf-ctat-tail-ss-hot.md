# phbuf: a 250 µA threshold-referenced tail leaves the converter unable to switch at ss_hot

The first tail on the threshold-referenced nbias (20 µm / 2 µm, 250 µA at tt, with the 2.9 kohm rppd loads and the 2 µm restoring device xi1p of the mirrored-tail converter) falls with temperature as the temperature hold needs, so at ss_hot it carries about 170 µA. In a hand run of the blocks bench at ss_hot on the merged extraction of the ring, the buffered divider check at 500 MHz gave no fb edge at all. A trace of its deck showed the first stage switching (outn 0.70 to 1.14 V), but the second stage's output amp fell only to 0.29 V, and the ratioed first inverter then lifted mid to 0.50 V, so the output inverter never switched. The same run read df/dvdd over abs(Kvco) at 0.093 at ss_hot, because the converter's delay there hung on a marginal swing.

The fix is a larger tail, 300 µA at tt and about 200 µA at ss_hot (19 µm / 1.5 µm at first, 13.2 µm / 1.5 µm on a higher nbias in the end), and xi1p at 3 µm instead of 2 µm. In the same deck at ss_hot, with the 19 µm tail and 3.5 kohm loads, amp then fell to 0.23 V and mid reached 1.01 V. A first stage that has to work with a third less current at the hot corner needs this check at ss_hot, not only at tt.
