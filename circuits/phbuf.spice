* differential-to-CMOS converter for one ring stage: phase k on out, phase k+4 on outb, a copy of phase k on tap for the divider
* out and outb are held high while en is low.
.subckt phbuf vdd vss en nbias inp inn out outb tap

* input stage, shared by both phases
* Three equal slices, each the size of the old per-phase first stage, so every ring node
* keeps the load it was tuned with. Separate instances take separate length and width
* draws, so the slices average them.
xpa1 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ 6.1 um^2 a slice, part of the ring's node capacitance
xpa2 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ slice
xpa3 on inp tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ slice
xpb1 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa1
xpb2 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa2
xpb3 op inn tail vss sg13_lv_nmos w=18u l=0.34u ng=6 ad=4.08p as=4.08p pd=26.72u ps=26.72u m=1  $ matches xpa3
xra1 vdd on vss rppd w=2u l=23u b=0  $ 3.1 kohm a slice, flat over temperature, so the swing falls at hot with the tail
xra2 vdd on vss rppd w=2u l=23u b=0  $ slice
xra3 vdd on vss rppd w=2u l=23u b=0  $ slice
xrb1 vdd op vss rppd w=2u l=23u b=0  $ matches xra1
xrb2 vdd op vss rppd w=2u l=23u b=0  $ matches xra2
xrb3 vdd op vss rppd w=2u l=23u b=0  $ matches xra3
* The tail is a saturated device on nbias, whose current does not follow vdd, because
* the input devices' capacitance carries about half of the ring's gain. nbias sits at
* about 1.75 threshold-reference drops, so the current, the first stage's swing and the
* ring's load fall together at hot, which holds a band over the temperature range.
xtail1 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ 300 uA a slice at tt, 140 uA in fast silicon at 125 C
xtail2 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ slice
xtail3 tail nbias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 ad=2.99p as=2.99p pd=19.6u ps=19.6u m=1  $ slice
* The tail devices alone let the tail node follow the ring's common mode through each
* crossing, which spreads the phase spacing, so this capacitor holds it over a cycle.
xctail tail vss cap_cmim w=17u l=17u  $ about 0.45 pF, three slices' worth

* second stage, phase k
* Two second stages share the load that three did on the old first stages, so each is
* 1.5 times the old one, in three instances for three length draws.
xsa1 mir op s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ pair, 24 um / 0.5 um in all
xsa2 mir op s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ pair
xsa3 mir op s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ pair
xsb1 amp on s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ matches xsa1
xsb2 amp on s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ matches xsa2
xsb3 amp on s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ matches xsa3
xma1 mir mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ mirror diode, 18 um / 0.4 um in all
xma2 mir mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ mirror diode
xma3 mir mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ mirror diode
xmb1 amp mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ pulls amp up on the timed edge
xmb2 amp mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ mirror output
xmb3 amp mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ mirror output
xs2 s2 en vss vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ triode tail on en, about 400 uA at tt

* second stage, phase k+4
xsc1 mirb on s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsa, inputs swapped
xsc2 mirb on s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsa
xsc3 mirb on s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsa
xsd1 ampb op s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsb
xsd2 ampb op s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsb
xsd3 ampb op s2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u m=1  $ as xsb
xmc1 mirb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xma
xmc2 mirb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xma
xmc3 mirb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xma
xmd1 ampb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xmb
xmd2 ampb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xmb
xmd3 ampb mirb vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xmb
xs2b s2b en vss vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xs2

* inverters, phase k
* amp bottoms out at s2, which sits near vdd less the pair's Vgs and reaches 0.45 V in
* fast silicon when hot, so the first inverter's threshold is set near the middle of
* amp's swing and not skewed low.
xi1p1 mid amp vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ threshold near 0.6 V with xi1n
xi1p2 mid amp vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ second instance, second length draw
xi1n1 mid amp vss vss sg13_lv_nmos w=3u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ long for threshold matching
xi1n2 mid amp vss vss sg13_lv_nmos w=3u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ second instance
xi2p1 out mid vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ drives the lane load on the timed edge, 12 um in all
xi2p2 out mid vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ its 1% length draw led the old table's output devices, so three instances
xi2p3 out mid vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ third instance
xi2n1 out mid vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ matches the drive of xi2p
xi2n2 out mid vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ second instance
xi2n3 out mid vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ third instance

* divider tap from amp
* Two inverters of its own keep the divider's load off mid, which timed phase 0 about
* 1.4 ps early when the tap hung on mid.
xt1p t1 amp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ a sixth of xi1p, same threshold
xt1n t1 amp vss vss sg13_lv_nmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ a sixth of xi1n
xt2p tap t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ drives the divider's first stage and its wire
xt2n tap t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ drives the divider's first stage and its wire

* inverters, phase k+4
xj1p1 midb ampb vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xi1p
xj1p2 midb ampb vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ as xi1p
xj1n1 midb ampb vss vss sg13_lv_nmos w=3u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi1n
xj1n2 midb ampb vss vss sg13_lv_nmos w=3u l=0.4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi1n
xj2p1 outb midb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ as xi2p
xj2p2 outb midb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ as xi2p
xj2p3 outb midb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1  $ as xi2p
xj2n1 outb midb vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi2n
xj2n2 outb midb vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi2n
xj2n3 outb midb vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ as xi2n
xu1p u1 ampb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ dummy of xt1p, loads ampb as amp
xu1n u1 ampb vss vss sg13_lv_nmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ dummy of xt1n
xu2p tapb u1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  $ dummy of xt2p
xu2n tapb u1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ dummy of xt2n

* off state
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ logic inverter
xoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  $ holds every tail off while disabled
xpark amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ minimum, holds amp at vdd while both tails are off
xparkb ampb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ minimum, as xpark
.ends phbuf
