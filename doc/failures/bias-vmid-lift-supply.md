# vmid lift with plain sinks under it

The first lifted vmid reference (doc/attempts/vmid_drop-2.md) put the sinks at vx straight on vss, below a 1383 µm rsil lift and an rhigh. It held vdd - vmid from 0.632 to 0.672 V over the judged points, but the drop moved 43 and 36 mV from 1.14 to 1.26 V at tt at -40 and 125 °C, against 20 mV. The diode current is the sink at vx less the lift source, so every change of the sink lands in it. vx follows vdd at only 0.29 to 0.48 V, and the sinks' DIBL there, with the 5% rise of the beta unit itself, moved the diode current by 15%.

The fix has three parts. The sinks sit under a 20 µm / 0.5 µm cascode whose gate is a long NMOS diode on one threshold unit (0.45 to 0.62 V), the lift is shorter (841 µm), and the refit chose a 2 µm / 0.5 µm diode. The move is now 19.2 and 17.8 mV, and the band still holds at every judged point (doc/attempts/vmid_drop-3.md).
