* differential-to-CMOS converter for one ring stage: phase k on out, phase k+4 on outb, a copy of phase k on tap for the divider
* Outputs held high while en is low.
.subckt phbuf vdd vss en nbias inp inn out outb tap

* input stage, shared by both phases
* Three equal slices, each the size of the old per-phase first stage, so every ring node
* keeps the load it was tuned with, and the kit's one length and width draw an instance
* is taken three times and averages.
xpa1 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ 6.1 um^2 a slice, part of the ring's node capacitance
xpa2 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ slice
xpa3 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ slice
xpb1 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa1
xpb2 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa2
xpb3 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa3
xra1 vdd on vss rppd w=2u l=23u b=0  $ 3.1 kohm a slice, 1.03 kohm in all; flat over temperature, so the swing falls at hot with the tail
xra2 vdd on vss rppd w=2u l=23u b=0  $ slice
xra3 vdd on vss rppd w=2u l=23u b=0  $ slice
xrb1 vdd op vss rppd w=2u l=23u b=0  $ matches xra1
xrb2 vdd op vss rppd w=2u l=23u b=0  $ matches xra2
xrb3 vdd op vss rppd w=2u l=23u b=0  $ matches xra3
* The tail is a saturated device on nbias, not a triode device on en. Its current
* must not follow vdd, because the input devices' capacitance carries about half of the
* ring's gain. nbias sits at about 1.75 threshold-reference drops, so the current and with
* it the ring's load fall with temperature, which holds a band over the temperature range.
xtail1 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ 300 uA a slice at tt
xtail2 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ slice
xtail3 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ slice
* The tail devices alone let the tail node follow the ring's common mode through each
* crossing, which spreads the phase spacing, so this capacitor holds it over a cycle.
xctail tail vss cap_cmim w=17u l=17u  $ about 0.45 pF, three slices' worth

* second stage, phase k
xsa mir op s2 vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=5.1p as=5.1p pd=35.1u ps=35.1u m=1  $ 1.5 times the old pair: two second stages now share what three loaded
xsb amp on s2 vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=5.1p as=5.1p pd=35.1u ps=35.1u m=1  $ matches xsa
xma mir mir vdd vdd sg13_lv_pmos w=18u l=0.4u ng=9 ad=3.83p as=3.83p pd=26.5u ps=26.5u m=1  $ mirror load, 1.5 times the old one for offset
xmb amp mir vdd vdd sg13_lv_pmos w=18u l=0.4u ng=9 ad=3.83p as=3.83p pd=26.5u ps=26.5u m=1  $ pulls amp up on the timed edge
xs2 s2 en vss vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ triode tail on en, about 400 uA at tt

* second stage, phase k+4
xsc mirb on s2b vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=5.1p as=5.1p pd=35.1u ps=35.1u m=1  $ as xsa, inputs swapped
xsd ampb op s2b vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=5.1p as=5.1p pd=35.1u ps=35.1u m=1  $ as xsb
xmc mirb mirb vdd vdd sg13_lv_pmos w=18u l=0.4u ng=9 ad=3.83p as=3.83p pd=26.5u ps=26.5u m=1  $ as xma
xmd ampb mirb vdd vdd sg13_lv_pmos w=18u l=0.4u ng=9 ad=3.83p as=3.83p pd=26.5u ps=26.5u m=1  $ as xmb
xs2b s2b en vss vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xs2

* inverters, phase k
* amp bottoms out at s2, which sits near vdd less the pair's Vgs and reaches 0.45 V in
* fast silicon when hot, so the first inverter's threshold is set near the middle of
* amp's swing and not skewed low.
xi1p mid amp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ threshold near 0.6 V with xi1n
xi1n mid amp vss vss sg13_lv_nmos w=4u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ long for threshold matching
xi2p out mid vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ drives the lane load on the timed edge
xi2n out mid vss vss sg13_lv_nmos w=6u l=0.2u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ matches the drive of xi2p
xt1p tap mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ divider clock, small to keep mid light
xt1n tap mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ divider clock

* inverters, phase k+4
xj1p midb ampb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  $ as xi1p
xj1n midb ampb vss vss sg13_lv_nmos w=4u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi1n
xj2p outb midb vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6 ad=2.72p as=2.72p pd=18.72u ps=18.72u m=1  $ as xi2p
xj2n outb midb vss vss sg13_lv_nmos w=6u l=0.2u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xi2n
xu1p tapb midb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ dummy of xt1p, keeps midb loaded as mid
xu1n tapb midb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ dummy of xt1n

* off state, out and outb held high
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ logic inverter
xoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ holds every tail off while disabled
xpark amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ minimum, holds amp at vdd while both tails are off
xparkb ampb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ minimum, as xpark
.ends phbuf
