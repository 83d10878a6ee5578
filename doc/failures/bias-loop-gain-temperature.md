# Loop gain spread by the beta multiplier's temperature drift

The crossover estimate ran from 0.78 MHz at ss_cold to 2.57 MHz at ff_hot_low. The oscillator gain was not the cause: at vmid in the band nearest 500 MHz it stayed between -380 and -658 MHz/V over the seven corners and crossings, and the band scaling of the pump follows the process well enough. The pump's bias came only from the beta multiplier, whose output goes as 1/(µR²), so it rose from 6.1 uA at ss_cold to 15.1 uA at ff_hot_low (7.8, 9.9 and 13.3 uA at -40, 27 and 125 °C in tt). We now feed the pump from two mirrors, one unit of the beta multiplier (2.5 uA at tt) and a threshold reference whose Vgs/R current falls slightly with temperature (4.3 uA at tt). The sum is 6.8 uA at tt, which also recentres the loop near 1.1 MHz, and moves only from 6.4 to 7.3 uA between -40 and 125 °C. The ring's replica amplifier keeps its 10 uA from the beta multiplier, so the tuning is unchanged.
