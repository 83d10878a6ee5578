# Rail drop spread by the beta multiplier's temperature drift

With the drop taken from beta-multiplier current alone, vdd - vring ran from 111 mV (ss, -40 °C) to 245 mV (ff, 125 °C), because the current of a beta multiplier in rppd goes as 1/(µR²) and the drop as 1/(µR). At ff and 125 °C that would put the ring's supply at 0.89 V for vdd of 1.14 V. The sinks' bias now takes one beta unit and six units of a threshold reference, whose Vgs/R current falls with temperature, and the drop holds 143 to 158 mV at tt, ss_hot and ff_cold from -40 to 125 °C (136 to 166 mV at the crossings of passives against transistors).
