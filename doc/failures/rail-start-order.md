# Rail start: overshoot, and rail_ok before the reference had settled

With the reference string resting at vdd while disabled, vref reached vdd as soon as en rose, before the sinks had any current, and vring overshot its final value by about 100 mV at tt. The string and both filter nodes are now parked at vss from en until the sinks' bias runs (alive), so vring rises from below. The park signal is en and not alive, because parking the string while disabled drew 150 uA through it.

rail_ok first compared vring with vref at every instant, so it rose at 260 ns with vring 100 mV below its final value, while vref was still rising. rail_ok now also waits for the end of the start pulse, which is timed from alive rather than en, so that the slow start of the threshold reference at ss_cold (about 450 ns) does not eat into it. The pulse resistor is rppd like the string, and the string runs at about 125 uA, so that vref is settled at the pulse's end at every corner and crossing. Before these two changes the rail started in 1,193 ns at ss_cold, and rail_ok rose 17 mV below the final vring there.
