* differential-to-CMOS converter for one ring phase, equal load on both inputs
.subckt phbuf vdd vss inp inn out

* symmetric input stage
xpa outn inp tail vss sg13_lv_nmos w=16u l=0.28u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  ; W*L above 4.4 um^2 for offset
xpb outp inn tail vss sg13_lv_nmos w=16u l=0.28u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u m=1  ; matches xpa
xda outn outn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; diode load, equal swing on both drains keeps the ring nodes equally loaded
xdb outp outp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; diode load
xtail tail vdd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; triode tail, no bias line needed

* second stage to single ended
xsa mir outp tail2 vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; offset divided by the first stage gain
xsb amp outn tail2 vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; matches xsa
xma mir mir vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; mirror load
xmb amp mir vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; mirror load
xtail2 tail2 vdd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  ; triode tail

* inverters
xi1p mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1  ; first inverter
xi1n mid amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  ; first inverter
xi2p out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u m=1  ; drives the lane load
xi2n out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  ; drives the lane load
.ends phbuf
