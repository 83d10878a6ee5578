* differential-to-CMOS converter for one ring phase, equal load on both inputs
.subckt phbuf vdd vss inp inn out

* input stage
xpa outn inp tail vss sg13_lv_nmos w=16u l=0.34u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  ; 5.4 um^2 for offset, and the gate area holds the ring's node capacitance
xpb outp inn tail vss sg13_lv_nmos w=16u l=0.34u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  ; matches xpa
xra vdd outn vss rppd w=2u l=13.6u b=0  ; 1.8 kohm, gain of about 3 so the second stage's offset counts less
xrb vdd outp vss rppd w=2u l=13.6u b=0  ; matches xra
xtail tail vdd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; triode tail, no bias line needed

* second stage to single ended
xsa mir outp tail2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  ; long for offset
xsb amp outn tail2 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  ; matches xsa
xma mir mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; mirror load, long for offset
xmb amp mir vdd vdd sg13_lv_pmos w=6u l=0.4u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; pulls amp up on the timed edge
xtail2 tail2 vdd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  ; triode tail

* inverters
xi1p mid amp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; only restores mid, small to keep amp light
xi1n mid amp vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; pulls mid down on the timed edge, long for threshold matching
xi2p out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  ; drives the lane load
xi2n out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; drives the lane load
.ends phbuf
