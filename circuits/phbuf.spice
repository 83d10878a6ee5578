* differential-to-CMOS converter for one ring phase, equal load on both inputs, output held high while en is low
.subckt phbuf vdd vss en nbias inp inn out

* input stage
xpa outn inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ 6.1 um^2 for offset, and part of the ring's node capacitance
xpb outp inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa
xra vdd outn vss rppd w=2u l=23u b=0  $ 3.1 kohm, a swing of about 0.6 V at tt; flat over temperature, so the swing falls at hot with the tail
xrb vdd outp vss rppd w=2u l=23u b=0  $ matches xra
* The tail is a saturated device on nbias, not a triode device on en. Its current
* must not follow vdd, because the input devices' capacitance carries about half of the
* ring's gain and would then make the ring's frequency follow vdd as well. nbias sits
* at about 1.75 threshold-reference drops (bias block), so the current falls with temperature
* and the ring's load falls with it, which holds a band over the temperature range.
xtail tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ 300 uA at tt, 200 uA at ss_hot and 400 uA at ff_cold; short so that nbias carries little capacitance
* The tail device alone lets the tail node follow the ring's common mode through each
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
xi1p mid amp vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ restores mid, small to keep amp light, 3 um so mid reaches vdd at ss_hot
xi1n mid amp vss vss sg13_lv_nmos w=8u l=0.4u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ pulls mid down on the timed edge, long for threshold matching
xi2p out mid vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ drives the lane load on the timed edge, above minimum length for matching
xi2n out mid vss vss sg13_lv_nmos w=6u l=0.2u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ matches the drive of xi2p

* off state of the tail
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ logic inverter
xoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ holds every tail off while disabled
.ends phbuf
