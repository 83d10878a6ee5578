* one phase's load: 400 um of 0.5 um Metal3 to four samplers
.subckt lane_load in vdd vss
xcn0 in vss cparasitic c=10f  $ half section
xr0 in tap0 Rparasitic r=18 w=0.5u l=100u  $ 100 um of Metal3
xcf0 tap0 vss cparasitic c=10f  $ half section
xtail0 vss tap0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ sampler tail gate
xreset0 vdd tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  $ the sampler's two reset devices
xcn1 tap0 vss cparasitic c=10f  $ half section
xr1 tap0 tap1 Rparasitic r=18 w=0.5u l=100u  $ 100 um of Metal3
xcf1 tap1 vss cparasitic c=10f  $ half section
xtail1 vss tap1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ sampler tail gate
xreset1 vdd tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  $ the sampler's two reset devices
xcn2 tap1 vss cparasitic c=10f  $ half section
xr2 tap1 tap2 Rparasitic r=18 w=0.5u l=100u  $ 100 um of Metal3
xcf2 tap2 vss cparasitic c=10f  $ half section
xtail2 vss tap2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ sampler tail gate
xreset2 vdd tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  $ the sampler's two reset devices
xcn3 tap2 vss cparasitic c=10f  $ half section
xr3 tap2 tap3 Rparasitic r=18 w=0.5u l=100u  $ 100 um of Metal3
xcf3 tap3 vss cparasitic c=10f  $ half section
xtail3 vss tap3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u m=1  $ sampler tail gate
xreset3 vdd tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  $ the sampler's two reset devices
.ends lane_load
