* four-stage differential ring, replica bias, 3-bit band; ibias is a 10 uA sink from a PMOS diode
.subckt ring vdd vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3

* enable
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ logic inverter
xoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ holds the tails off while disabled
xampen amps en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ cuts the amplifier current while disabled

* start-up kick
xkr en kdel vss rppd w=0.5u l=40u b=0  $ with xkc, delays the kick past the bias settling
xkc kdel vss cap_cmim w=14u l=14u  $ about 0.3 pF
xkp kick kdel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ kick inverter
xkn kick kdel vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ holds kick quiet under the p0 current

* replica-bias amplifier
xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ diode for the 10 uA input
xatail atail ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  $ amplifier tail, a low-density mirror for headroom
xa1 amir vrep atail atail sg13_lv_pmos w=20u l=0.5u ng=10 ad=4.08p as=4.08p pd=28.08u ps=28.08u m=1  $ weak inversion so vctrl up to vdd-0.44 fits
xa2 vbn vctrl atail atail sg13_lv_pmos w=20u l=0.5u ng=10 ad=4.08p as=4.08p pd=28.08u ps=28.08u m=1  $ matches xa1
xm1 amir amir amps vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ mirror load
xm2 vbn amir amps vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ mirror load
xccomp vbn vss cap_cmim w=3.65u l=3.65u  $ dominant pole of the bias loop

* replica half cell
xrin vrep vdd rs vss sg13_lv_nmos w=8u l=0.52u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ 1/4 of a cell, input fully on
xrtail rs vbn vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ 1/4 of a tail
xrdiode vrep vrep vdd vdd sg13_lv_pmos w=0.85u l=0.26u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u m=1  $ 1/4 of a load
xrctl vrep vctrl vdd vdd sg13_lv_pmos w=2.25u l=0.26u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u m=1  $ 1/4 of a load
xrres vdd vrep vss rppd w=1.125u l=12u b=0  $ 1/4 of a load

* stage 0
xin0a n0 n3 s0 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ long pair for matching, switches the tail fully at 0.44 V swing
xin0b p0 p3 s0 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ pair
xtail0 s0 vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.76p as=4.76p pd=32.76u ps=32.76u m=1  $ tail, long for low supply pull
xdiode0p p0 p0 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl0p p0 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres0p vdd p0 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb0p0 p0 cb0p0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw0p0 cb0p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb0p1 p0 cb0p1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw0p1 cb0p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb0p2 p0 cb0p2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw0p2 cb0p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf0p p0 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck0p p0 kick cap_cmim w=3.16u l=3.16u  $ kick from en starts the ring
xdiode0n n0 n0 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl0n n0 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres0n vdd n0 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb0n0 n0 cb0n0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw0n0 cb0n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb0n1 n0 cb0n1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw0n1 cb0n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb0n2 n0 cb0n2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw0n2 cb0n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf0n n0 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck0n n0 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0

* stage 1
xin1a n1 p0 s1 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ long pair for matching, switches the tail fully at 0.44 V swing
xin1b p1 n0 s1 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ pair
xtail1 s1 vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.76p as=4.76p pd=32.76u ps=32.76u m=1  $ tail, long for low supply pull
xdiode1p p1 p1 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl1p p1 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres1p vdd p1 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb1p0 p1 cb1p0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw1p0 cb1p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb1p1 p1 cb1p1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw1p1 cb1p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb1p2 p1 cb1p2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw1p2 cb1p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf1p p1 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck1p p1 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0
xdiode1n n1 n1 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl1n n1 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres1n vdd n1 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb1n0 n1 cb1n0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw1n0 cb1n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb1n1 n1 cb1n1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw1n1 cb1n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb1n2 n1 cb1n2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw1n2 cb1n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf1n n1 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck1n n1 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0

* stage 2
xin2a n2 p1 s2 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ long pair for matching, switches the tail fully at 0.44 V swing
xin2b p2 n1 s2 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ pair
xtail2 s2 vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.76p as=4.76p pd=32.76u ps=32.76u m=1  $ tail, long for low supply pull
xdiode2p p2 p2 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl2p p2 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres2p vdd p2 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb2p0 p2 cb2p0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw2p0 cb2p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb2p1 p2 cb2p1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw2p1 cb2p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb2p2 p2 cb2p2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw2p2 cb2p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf2p p2 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck2p p2 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0
xdiode2n n2 n2 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl2n n2 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres2n vdd n2 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb2n0 n2 cb2n0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw2n0 cb2n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb2n1 n2 cb2n1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw2n1 cb2n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb2n2 n2 cb2n2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw2n2 cb2n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf2n n2 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck2n n2 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0

* stage 3
xin3a n3 p2 s3 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ long pair for matching, switches the tail fully at 0.44 V swing
xin3b p3 n2 s3 vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=6.12p as=6.12p pd=42.12u ps=42.12u m=1  $ pair
xtail3 s3 vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.76p as=4.76p pd=32.76u ps=32.76u m=1  $ tail, long for low supply pull
xdiode3p p3 p3 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl3p p3 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres3p vdd p3 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb3p0 p3 cb3p0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw3p0 cb3p0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb3p1 p3 cb3p1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw3p1 cb3p1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb3p2 p3 cb3p2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw3p2 cb3p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf3p p3 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck3p p3 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0
xdiode3n n3 n3 vdd vdd sg13_lv_pmos w=3.4u l=0.26u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u m=1  $ symmetric-load diode, loads 1.13x for 500 MHz near band 4 with the drawn wiring
xctl3n n3 vctrl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=4 ad=2.295p as=2.295p pd=15.54u ps=15.54u m=1  $ vctrl-driven half of the load
xres3n vdd n3 vss rppd w=4.5u l=12u b=0  $ fixed part of the load, wide for matching
xcb3n0 n3 cb3n0 cap_cmim w=4.94u l=4.94u  $ band unit x1
xsw3n0 cb3n0 band0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1  $ switch, R*C well under a stage delay
xcb3n1 n3 cb3n1 cap_cmim w=6.98u l=6.98u  $ band unit x2
xsw3n1 cb3n1 band1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ switch, R*C well under a stage delay
xcb3n2 n3 cb3n2 cap_cmim w=9.87u l=9.87u  $ band unit x4
xsw3n2 cb3n2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ switch, R*C well under a stage delay
xcf3n n3 vss cap_cmim w=4.4u l=4.4u  $ trims f at mid band, leaves room for wiring
xck3n n3 vss cap_cmim w=3.16u l=3.16u  $ matches the kick capacitor on p0
.ends ring
