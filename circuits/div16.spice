* Kowlane divide-by-16, four ripple TSPC stages

* TSPC divide-by-two, q toggles on each rising clk, rst holds q low with no clock
* In reset a clock held high leaves y with no path to a rail, and a y that leaks
* low turns xp5 on against xnr2, so xpr holds y at its precharged level.
.subckt div16_stage clk rst rstb q vdd vss
xp1 s1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of three pmos
xp2 s2 rst s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ opens the stack in reset
xp3 x clk s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of three pmos
xn1 x q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ small load on q
xnr1 x rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ reset, no speed needed
xp4 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ precharge
xn2 y x s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ stack of two nmos
xn3 s3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ stack of two nmos
xp5 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ drives the next stage clock
xn4 q clk s4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xn5 s4 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xnr2 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ reset, no speed needed
xpr y rstb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 $ holds y high in reset, minimum
.ends

.subckt div16 vdd vss clk rstb fb

* reset from the logic
xrn rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ slow control, minimum
xrp rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ slow control, minimum

* four ripple stages
xs1 clk rst rstb q1 vdd vss div16_stage
xs2 q1 rst rstb q2 vdd vss div16_stage
xs3 q2 rst rstb q3 vdd vss div16_stage
xs4 q3 rst rstb q4 vdd vss div16_stage

* output buffer to the detector
xb1n fbn q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ light load on q4
xb1p fbn q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ light load on q4
xb2n fb fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ drives the wire and fbuf
xb2p fb fbn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ drives the wire and fbuf
xcwfb fb vss cparasitic c=10f
.ends
