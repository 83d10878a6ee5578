* Beta multiplier and threshold reference, 7 uA sink for the pump, 10 uA for the ring, vmid buffer 0.66 V below vdd,
* and the phase buffers' tail gate at about 1.75 threshold-reference drops above vss
.subckt bias vdd vss en ibias_cp ibias_ring vmid nbias

* enable complement
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter

* beta multiplier, 3.9 uA a branch
xcn1 vgn vgn vss vss sg13_lv_nmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ two units, long against DIBL
xcn2 vgp vgn cs vss sg13_lv_nmos w=4u l=2u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ K = 4 against xcn1
xcr cs vss vss rppd w=1u l=70u b=0  $ 18 kohm, 3.9 uA at tt and 4.4 uA at ss_hot
xcp1 vgn vgp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long for output resistance
xcp2 vgp vgp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ diode, matches xcp1

* start-up and shutdown
xsu1 kick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up, under 0.3 uA
xsu2 kick vgn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ overpowers xsu1 once the core runs
xsu3 vgp kick vgn vss sg13_lv_nmos w=4u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ injects from the PMOS diode into vgn
xsu4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ disables the kick
xoffn vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown
xoffp vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown

* threshold reference, 4.3 uA at tt
* Its current is Vgs(xtn1) / R and falls slightly with temperature, while the
* beta multiplier's rises 1.7 times from -40 to 125 C. The pump takes 2.5 uA
* of the one and 4.3 uA of the other, so its current and the loop gain hold
* within 15% over temperature.
xtn1 tb ta vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ moderate inversion, Vgs 0.37 V at tt
xtn2 tc tb ta vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ follower onto xtr, its drain matches xtp2's
xtr ta vss vss rppd w=0.5u l=175u b=0  $ about 90 kohm, 4.3 uA at 0.37 V
xtp1 tc tc vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ diode, 2 um so that xtp2 copies it with little pull from vdd, 8 um so that tc stays light and the reference starts fast
xtp2 tb tc vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 1:1 into xtn1
xtcc tb vss cap_cmim w=10u l=10u  $ 0.15 pF, dominant pole of the loop
xts1 tkick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up, under 0.3 uA
xts2 tkick tb vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tb sits 0.5 to 0.9 V once running, overpowers xts1
xts3 tc tkick tb vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ injects from the PMOS diode into tb
xts4 tkick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ disables the kick
xtoffn tb enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown
xtoffp tc en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown

* output sinks
xocp ibias_cp vgn vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2.5 uA, one unit against xcn1's two with DIBL
xoct ibias_cp ta vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 4.3 uA, copy of xtn1
xorg ibias_ring vgn vss vss sg13_lv_nmos w=4u l=2u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10 uA, DIBL at 0.78 V adds 28% to the 1:2

* phase buffer tail gate
* nbias is about 1.75 Vgs(xtn1): two copies of xtn1 under a cascode on tb, like the
* vmid sinks, mirrored up into a resistor of the same kind as xtr, so the
* process spread of the resistor cancels. The branch has its own PMOS mirror,
* so its capacitance stays off tc, where eight copies of xtp2 made the
* reference's start several times slower.
* The buffers' tails sit about 0.25 V above threshold on nbias, so their current
* falls by about 55% from -40 to 125 C, as the ring's load capacitance must to
* hold a band over temperature, and it is referenced to vss, not vdd.
xnb1 nc ta vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 8.2 uA, two copies of xtn1
xnb2 pn tb nc vss sg13_lv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ cascode, keeps xnb1's drain off vdd
xnb3 pn pn vdd vdd sg13_lv_pmos w=8u l=2u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ diode, 2 um like xtp1
xnb4 nbias pn vdd vdd sg13_lv_pmos w=8u l=2u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 33 uA, four of xnb3, so the twelve tail gates settle with a time constant of about 50 ns
xtrt nbias vss vss rppd w=0.5u l=42u b=0  $ about 22 kohm, 0.65 V at tt
xnboff pn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum
xncoff nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum, parks the node between the two off devices

* vmid reference, a PMOS diode and an rhigh below vdd, less a lift in rsil
* vref sits a lift above vx, the foot of the diode and rhigh. The lift is two
* threshold units in rsil, so it rises at slow silicon as the diode's Vsg does
* and takes most of that spread back. The beta units in rhigh rise with
* temperature as rhigh falls, so that share holds. The drop moves +12 to +32 mV
* from -40 to 125 C. The diode current is the sink at vx less the lift, so
* the sinks sit under a cascode, and the cascode's bias is set low because vx
* falls to 0.34 V at ss_hot.
xvp vp vp vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.49 to 0.61 V of the drop at about 6 uA
xvr vp vx vss rhigh w=0.5u l=10.1u b=0  $ 33 kohm, its share rises with the beta units as rhigh falls with temperature
xvl vref vx vss rsil w=0.5u l=841u b=0  $ 12 kohm, lifts vref about 0.1 V above vx
xvs vref tc vdd vdd sg13_lv_pmos w=8u l=2u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ two threshold units into the lift, copies of xtp2
xvc vx vcb vy vss sg13_lv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ cascode, wide so that it fits under vx at 1.14 V
xva vy vgn vss vss sg13_lv_nmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ two beta units, same unit as xocp
xvb vy ta vss vss sg13_lv_nmos w=2u l=2u m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ three copies of xtn1, two of them return the lift
xvbp vcb tc vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ one threshold unit for the cascode bias
xvbn vcb vcb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long diode, vcb 0.45 to 0.62 V, vy 0.22 to 0.31 V

* reference off state
* vref and vmid are parked at vdd, and vy at vss, so the disabled block has
* an operating point. At power-up the 4 pF capacitor carries vmid to vdd
* anyway, so the start from rest is the same as with vmid left floating.
xvoff vref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum
xcoff vy enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum
xmoff vmid en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum

* vmid buffer, symmetrical OTA, 58 uA quiescent and 116 uA peak
xot otail vgn vss vss sg13_lv_nmos w=4u l=2u m=6 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 12 uA tail, three times the core
xo1 da vref otail vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ input 0.48 to 0.65 V
xo2 db vmid otail vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xo1
xo3 da da vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode
xo4 db db vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode
xo5 vmid da vdd vdd sg13_lv_pmos w=2u l=0.5u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ B = 10 source side
xo6 dc db vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1:1 to the sink mirror
xo7 dc dc vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ diode
xo8 vmid dc vss vss sg13_lv_nmos w=1u l=0.5u m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ B = 10 sink side
xoc vmid vdd cap_cmim w=52u l=52u  $ 4 pF, keeps the unloaded follower stable

* buffer off state
xofa da en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum
xofb db en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum
xofc dc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown, minimum

* wire loads
xwcp ibias_cp vss cparasitic c=20f  $ wire estimate
xwrg ibias_ring vss cparasitic c=20f  $ wire estimate
xwnb nbias vss cparasitic c=40f  $ wire estimate, twelve buffers
xwvm vmid vss cparasitic c=30f  $ wire estimate
.ends bias
