* Replica-matched charge pump, ibias is a 7 uA sink from a PMOS diode, Icp = 0.94 uA x (14 + band) at tt with DIBL
.subckt cp vdd vss up upb dn dnb en band0 band1 band2 ibias vctrl

* control complements
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xb0p bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xb0n bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xb1p bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xb1n bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xb2p bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xb2n bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter

* bias input and sink gate
xbin ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ five source units, 7 uA
xbmr bm ibias vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 1:1 copy of the input
xben bm enb vbn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series enable, 35 mV at 7 uA
xbnd vbn vbn vss vss sg13_lv_nmos w=2u l=4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ eight sink units, 0.85 uA each
xboff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds every sink off when disabled
xpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds every source off when disabled
xeoff ebal en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twin of xpoff, so the pair's drains stay matched and ebal is held
xloff bload en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ holds the mirror off while disabled, a bload leaking low drives dummy and vctrl, minimum
xdtn dummy enb vctrl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ ties dummy to vctrl while disabled, minimum
xdtp dummy en vctrl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ partner of xdtn
xrtn replica enb vctrl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ ties replica to vctrl while disabled, minimum
xrtp replica en vctrl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ partner of xrtn

* sink legs, unit 2u/4u at 0.85 uA, long and narrow against DIBL
xnfix sink vbn vss vss sg13_lv_nmos w=2u l=4u m=14 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ F = 14 fixed units, as the ring's fixed node capacitance is 13.8 band units
xnb0 sink gn0 vss vss sg13_lv_nmos w=2u l=4u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ band0, one unit
xnb1 sink gn1 vss vss sg13_lv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ band1, two units
xnb2 sink gn2 vss vss sg13_lv_nmos w=2u l=4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ band2, four units
xng0 vbn band0 gn0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate pass, carries no DC
xng1 vbn band1 gn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate pass, carries no DC
xng2 vbn band2 gn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate pass, carries no DC
xnz0 gn0 bandb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate clamp
xnz1 gn1 bandb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate clamp
xnz2 gn2 bandb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate clamp

* source legs, unit 8u/1u at 0.85 uA
xpfix source vbp vdd vdd sg13_lv_pmos w=8u l=1u m=14 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ F = 14 fixed units
xpb0 source gp0 vdd vdd sg13_lv_pmos w=8u l=1u m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ band0, one unit
xpb1 source gp1 vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ band1, two units
xpb2 source gp2 vdd vdd sg13_lv_pmos w=8u l=1u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ band2, four units
xpg0 vbp bandb0 gp0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate pass, carries no DC
xpg1 vbp bandb1 gp1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate pass, carries no DC
xpg2 vbp bandb2 gp2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate pass, carries no DC
xpz0 gp0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate clamp
xpz1 gp1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate clamp
xpz2 gp2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate clamp

* steering switches, up sinks from vctrl and dn sources into it
xsdv source dnb vctrl vdd sg13_lv_pmos w=1.2u l=0.13u m=5 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ five replica switches, vctrl can sit 0.3 V above vss
xsdd source dn dummy vdd sg13_lv_pmos w=1.2u l=0.13u m=5 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ twin of the vctrl switch
xsuv sink up vctrl vss sg13_lv_nmos w=0.4u l=0.13u m=5 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ five replica switches
xsud sink upb dummy vss sg13_lv_nmos w=0.4u l=0.13u m=5 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ twin of the vctrl switch
xcdv vctrl dn vctrl vdd sg13_lv_pmos w=0.6u l=0.13u m=5 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ half-size dummy, takes back the charge xsdv injects at turn-off
xcuv vctrl upb vctrl vss sg13_lv_nmos w=0.2u l=0.13u m=5 ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ half-size dummy for xsuv

* replica branch, 1.7 uA
xrn rsink vbn vss vss sg13_lv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ two sink units
xrns rsink vdd replica vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ one fifth of the main switch, same drop at band 3
xrp rsource vbp vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ two source units
xrps rsource vss replica vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ one fifth of the main switch
xrc replica vss cap_cmim w=36u l=36u  $ 2 pF, dominant pole of the replica loop

* error amplifier, steers its pair current into the source diode
xeat etail vbn vss vss sg13_lv_nmos w=2u l=4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 3.4 uA tail, twice the replica current
xea1 ebal replica etail vss sg13_lv_nmos w=60u l=0.5u ad=20.4p as=20.4p pd=120.68u ps=120.68u  $ deep weak inversion, keeps the tail out of triode down to vctrl = 0.25 V at ss_cold
xea2 vbp vctrl etail vss sg13_lv_nmos w=60u l=0.5u ad=20.4p as=20.4p pd=120.68u ps=120.68u  $ matches xea1
xead vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ two source units, 1.7 uA at balance
xeab ebal ebal vdd vdd sg13_lv_pmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ twin of xead, equal drain voltages cancel the pair's DIBL offset

* dummy-node buffer, two stages in unity gain
* Both input drains sit at the mirror's level whatever vctrl is, because the
* output device runs at the loads' current density, so the pair's drain voltages
* match and the dummy stays within 0.4 mV of vctrl.
xbft btail vbn vss vss sg13_lv_nmos w=2u l=4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 7 uA tail
xbf1 bload dummy btail vss sg13_lv_nmos w=20u l=4u ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ weak inversion, input range to 0.3 V, fed back on the diode side
xbf2 bout vctrl btail vss sg13_lv_nmos w=20u l=4u ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ matches xbf1
xbl1 bload bload vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ mirror diode
xbl2 bout bload vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ mirror load
xbo dummy bout vdd vdd sg13_lv_pmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ two loads at the whole tail current, so bout rests at bload
xbos dummy vbn vss vss sg13_lv_nmos w=2u l=4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy of the tail
xbc dummy bz cap_cmim w=26u l=26u  $ 1 pF Miller capacitor
xbz bz bout vss rppd w=0.5u l=40u b=0  $ about 20 kohm, puts the capacitor's zero in the left half-plane, 76 to 94 degrees over the corners, crossings and window
xooff bout en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ holds xbo off while disabled, minimum
xdc dummy vdd cap_cmim w=26u l=26u  $ 1 pF, holds dummy through short pulses

* wire loads
xwv vctrl vss cparasitic c=30f  $ wire estimate
xwi ibias vss cparasitic c=10f  $ wire estimate
.ends cp
