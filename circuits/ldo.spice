* Ring rail: vring held a fixed drop below a low-passed vdd, rail_ok once it is within 20 mV
.subckt ldo vdd vss en vring rail_ok

* enable complement
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter

* start pulse
* start is high from en until about 0.35 us after the core's bias runs, while
* kdel charges through xkr. It bypasses the filters, so the reference settles as
* fast as its string allows, and rail_ok waits for its end, so that it never
* reads a vref that is still moving. The pulse is timed from alive, not en,
* because the core's own start moves with the corner.
xkr alive kdel vss rppd w=0.5u l=650u b=0  $ about 0.35 Mohm, with xkc sets the pulse. rppd, so that it tracks the string's resistors
xkc kdel vss cap_cmim w=30u l=30u  $ about 1.4 pF
xkd kdel alive_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ empties kdel until the bias runs
xkip kdelb kdel vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xkin kdelb kdel vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xsp1 startb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xsp2 startb kdelb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xsn1 startb en sn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xsn2 sn kdelb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xstp start startb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the bypass switches
xstn start startb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the bypass switches

* beta multiplier, 6 to 8 uA a branch
xcn1 vgn vgn vss vss sg13_lv_nmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ two units, long against DIBL
xcn2 kd vgn cs vss sg13_lv_nmos w=4u l=2u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ K = 4 against xcn1
xcnc vgp kc kd vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ cascode, holds xcn2's drain off vdd
xcr cs vss vss rppd w=1u l=43u b=0  $ 11 kohm, of the drop's own kind
xcp1 vgn vgp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long for output resistance
xcp2 vgp vgp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ diode, matches xcp1

* core cascode bias
* Without the cascode, xcn2's drain follows vdd and its DIBL moved the core's
* current by 6% between 1.12 and 1.26 V, and the drop with it.
xkcs kcen enb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ off while disabled
xkcr kcen kc vss rhigh w=0.5u l=18u b=0  $ about 60 kohm, so that kc and kcf are up within the start pulse
xkd1 kc kc kc2 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two diodes, kc near 0.8 V at any supply
xkd2 kc2 kc2 vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ second diode
* kc carries a fifth of vdd's ripple, which is harmless in the core and the
* reference string, whose ripple is filtered later, but not on the sense sink
xkfr kc kcf vss rhigh w=0.5u l=300u b=0  $ about 1 Mohm
xkfc kcf vss cap_cmim w=40u l=40u  $ about 2.4 pF
xkfs kc startb kcf vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bypass in start

* start-up and shutdown of the core
xsu1 kick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up
xsu2 kick vgn vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ overpowers xsu1 once the core runs
xsu3 vgp kick vgn vss sg13_lv_nmos w=4u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ injects from the PMOS diode into vgn
xsu4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ disables the kick
xoffn vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown
xoffp vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown

* threshold reference, 4.3 uA at tt
* Its current is Vgs(xtn1) / R and falls with temperature while the beta
* multiplier's rises, and the sinks take 75% of the one and 25% of the other,
* so the drop holds within a few percent from -40 to 125 C.
xtn1 tb ta vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ moderate inversion, Vgs 0.37 V at tt
xtn2 tc tb ta vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ follower onto xtr
xtr ta vss vss rppd w=0.5u l=175u b=0  $ about 90 kohm
xtp1 tc tc vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ diode
xtp2 tb tc vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 1:1 into xtn1
xtcc tb vss cap_cmim w=10u l=10u  $ 0.15 pF, dominant pole of the loop
xts1 tkick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up
xts2 tkick tb vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ overpowers xts1 once running
xts3 tc tkick tb vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ injects from the PMOS diode into tb, wide for a fast start
xts4 tkick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ disables the kick
xtoffn tb enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown
xtoffp tc en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown

* sink bias, about 35 uA into its own diode
xbp nb vgp vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ one beta unit, about 25% at 27 C
xbt nb tc vdd vdd sg13_lv_pmos w=8u l=2u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ six threshold units, about 75% at 27 C
xbn nb nb vss vss sg13_lv_nmos w=4u l=2u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ diode
xboff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shutdown

* bias detector
* alive_b stays high until the sinks' bias runs, and park holds the reference at
* vss from en until then, so that vring rises from below. Without it the string,
* with no sink current yet, carried vref to vdd and vring overshot by about
* 100 mV at enable. park is low while disabled, so the string draws nothing.
xdp alive_b vss vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up, under 0.3 uA
xdn alive_b nb vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one sink unit, overpowers xdp once nb runs
xpp1 parkb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xpp2 parkb alive_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xpn1 parkb en pn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xpn2 pn alive_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xaip alive alive_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xain alive alive_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xpip park parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xpin park parkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter

* quiet sink bias
* The sense sink turns any ripple on its gate into a ripple across the sense
* string, which the amplifier cannot tell from the rail's own, so its gate and
* the amplifier's tail are filtered, and bypassed in start like the reference.
xnf nb nbf vss rhigh w=0.5u l=300u b=0  $ about 1 Mohm
xnc nbf vss cap_cmim w=60u l=60u  $ about 5.4 pF, 30 kHz
xnfs nb start nbf vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bypass in start
xnfoff nbf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown

* reference string
* vdd less the drop, shifted down by the same string as the sense below, so the
* amplifier's NMOS pair sits about 0.45 V lower than vring, which leaves its
* cascodes in saturation at ss_hot and 1.12 V.
xrd vdd rtop vss rppd w=2u l=8.83u b=0  $ drop, 150 mV at tt
xrs rtop rcas vss rppd w=2u l=13.07u b=0  $ shift less the cascode tap, 0.25 V
xrc rcas rshift vss rppd w=2u l=10u b=0  $ cascode tap, 0.2 V above rshift
xrkc rshift kc rks vss sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ cascode, so the drop's current does not follow vdd
xrk rks nb vss vss sg13_lv_nmos w=4u l=2u m=36 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 125 uA, so that the string charges the filters within the start pulse. On nb, so that its drain's ripple stays off nbf

* reference filter, two sections at about 30 kHz
* One section leaves 30 dB of the ripple at 1 MHz, more than the whole rail may
* pass, so a second section follows.
xrf1 rshift vmidf vss rhigh w=0.5u l=330u b=0  $ about 1 Mohm
xcf1 vmidf vss cap_cmim w=60u l=60u  $ about 5.4 pF
xrf2 vmidf vref vss rhigh w=0.5u l=330u b=0  $ about 1 Mohm
xcf2 vref vss cap_cmim w=60u l=60u  $ about 5.4 pF
xpk1 rshift park vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ parks the string at vss, so vring rises from below at enable
xpk2 vmidf park vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ parks the filter at vss
xpk3 vref park vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ parks the filter at vss
xtgn1 rshift start vmidf vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ bypass in start
xtgp1 rshift startb vmidf vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ bypass in start
xtgn2 vmidf start vref vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ bypass in start
xtgp2 vmidf startb vref vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ bypass in start

* sense string, 20 mV tap for rail_ok
xsa vring vok vss rppd w=2u l=22.07u b=0  $ the shift less the tap
xsb vok vsense vss rppd w=2u l=1.0u b=0  $ tap, 20 mV
xsff vring vsense cap_cmim w=80u l=80u  $ about 10 pF across the string, five times the pair's input, so the string adds no pole near the loop's crossover
xskc vsense kcf sks vss sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matches xrkc
xsk sks nbf vss vss sg13_lv_nmos w=4u l=2u m=36 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xrk

* cascode bias, 0.2 V above the reference, filtered like it
xcsr rcas vcas vss rhigh w=0.5u l=330u b=0  $ about 1 Mohm
xcsc vcas vss cap_cmim w=60u l=60u  $ about 5.4 pF, against the cascodes' overlap with the ripple on their drains
xcss rcas start vcas vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bypass in start
xcsp rcas startb vcas vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bypass in start
xcsk vcas park vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ parks the cascodes off

* error amplifier
xat atail nbf vss vss sg13_lv_nmos w=4u l=2u m=110 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 350 uA tail, for a gain-bandwidth of about 25 MHz on the pass gate
xa1 ca vsense atail vss sg13_lv_nmos w=10u l=1u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ weak inversion, long for gain
xa2 cb vref atail vss sg13_lv_nmos w=10u l=1u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ matches xa1
xc1 amir vcas ca vss sg13_lv_nmos w=10u l=0.5u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ cascode, keeps the pair's drains and tail off the ripple
xc2 gate vcas cb vss sg13_lv_nmos w=10u l=0.5u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ cascode, also keeps the gate's ripple off vref
xm1 amir amir vdd vdd sg13_lv_pmos w=10u l=1u m=20 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ diode on vdd
xm2 gate amir vdd vdd sg13_lv_pmos w=10u l=1u m=20 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ output referenced to vdd, so the gate follows it
xmoff amir en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ shutdown

* pass device
xpass vring gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=250 ad=3.8p as=6.8p pd=20.76u ps=41.36u  $ 5 mm, 13 mA at ss_hot with Vsg near 0.5 V, where gm/gds is about 7 at 150 mV
xgoff gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds the pass gate at vdd while disabled
xdis vring enb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ empties the rail while disabled

* decoupling
xresr vring vdec vss rppd w=80u l=3u b=0  $ about 10 ohm, the loop's zero near 17 MHz
xdec1 vss vdec vss vss sg13_lv_nmos w=10u l=10u ng=1 m=950 rfmode=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ about 1.2 nF at 1 V
xdec2 vss vring vss vss sg13_lv_nmos w=10u l=10u ng=1 m=50 rfmode=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ about 65 pF straight on the rail for the ring's current

* rail_ok comparator
xqt qtail nb vss vss sg13_lv_nmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10 uA
xq1 qmir vok qtail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ tap side
xq2 qout vref qtail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xq1
xq3 qmir qmir vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode
xq4 qout qmir vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ rises once the tap is above vref
xq5 qout vss vss rhigh w=0.5u l=300u b=0  $ about 1 Mohm, holds qout low until the tail runs, so rail_ok does not pulse at enable
xop1 okb qout vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xop2 okb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xon1 okb qout on vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xon2 on en on2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xon3 on2 startb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xop3 okb startb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand
xokp rail_ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ output inverter
xokn rail_ok okb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ output inverter

* wire loads
xwg gate vss cparasitic c=100f  $ wire estimate, pass array
xwr vref vss cparasitic c=20f  $ wire estimate
xwo rail_ok vss cparasitic c=20f  $ wire estimate
.ends ldo
