# vctrl follows vdd with the ring on its rail

The whole chip free-running with its pump off and 20 mV at 1 MHz on vdd (benches/ripple.py at tt, branch integrate at ddfc342) moved vring by 0.58 mV but vctrl by 1.98 mV peak to peak, and the ring's phase by 18.2 ps against the model's 1.05 ps. The filter holds vctrl against vring, so a path from vdd into vctrl of about 5% is left, which the plan budgeted at 0.1 MHz/V from the detector's drives alone. The path is not found yet; the next step is the ripple deck with one part at a time on a quiet copy of vdd. The rail is not merged until the check agrees with the model.
