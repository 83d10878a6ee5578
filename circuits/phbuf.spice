* differential-to-CMOS converter for one ring phase, equal load on both inputs, output held high while en is low
.subckt phbuf vdd vss en ibias nbias inp inn out

* input stage
xpa outn inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ 6.1 um^2 for offset, and part of the ring's node capacitance
xpb outp inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa
xra vdd outn vss rppd w=2u l=21.8u b=0  $ 2.9 kohm, keeps the 0.7 V swing of the 250 uA tail
xrb vdd outp vss rppd w=2u l=21.8u b=0  $ matches xra
* The tail is a long saturated mirror of nbias, not a triode device on en. Its current
* must not follow vdd, because the input devices' capacitance carries about half of the
* ring's gain and would then make the ring's frequency follow vdd as well.
xtail tail nbias vss vss sg13_lv_nmos w=50u l=2u ng=25 ad=8.84p as=8.84p pd=60.84u ps=60.84u m=1  $ 250 uA
* The mirror alone lets the tail node follow the ring's common mode through each
* crossing, and that spread the phase spacing, so this capacitor holds the node
* steady over a cycle while nbias still sets the mean current.
xctail tail vss cap_cmim w=10u l=10u  $ about 0.15 pF

* second stage to single ended
xsa mir outp tail2 vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  $ long for offset
xsb amp outn tail2 vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  $ matches xsa
xma mir mir vdd vdd sg13_lv_pmos w=12u l=0.4u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ mirror load, long for offset
xmb amp mir vdd vdd sg13_lv_pmos w=12u l=0.4u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ pulls amp up on the timed edge
xtail2 tail2 en vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ triode tail on en, about 270 uA at tt

* off state, out held high
xpark amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ minimum, holds amp at vdd while both tails are off

* inverters
xi1p mid amp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ only restores mid, small to keep amp light
xi1n mid amp vss vss sg13_lv_nmos w=8u l=0.4u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ pulls mid down on the timed edge, long for threshold matching
xi2p out mid vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ drives the lane load on the timed edge, above minimum length for matching
xi2n out mid vss vss sg13_lv_nmos w=6u l=0.2u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ matches the drive of xi2p

* share of the tail bias
* Every converter puts its copy and diode on the one nbias net, so the twelve act as
* one branch and their offsets move every tail alike.
xcopy nbias ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ half the ring's 2 um / 1 um diode, 5 uA
xdiode nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ the tail is 50 of these
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ logic inverter
xoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ holds every tail off while disabled
.ends phbuf
