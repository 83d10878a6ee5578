Kowlane charge pump, source and sink currents into a held vctrl
<<header>>
<<netlist>>

vsup vdd 0 dc <<vdd>>
vpump vddp 0 dc <<vdd>>
xbias vdd 0 en ibcp ibring vmid nbias bias
xcp vddp 0 up upb dn dnb cpen b0 b1 b2 ibcp vctrl cp
* the ring's bias input, as its PMOS diode
xringin ibring ibring vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vc vctrl 0 dc <<vmid>>

* digital inputs through 1 kohm, as from a gate
ven en_src 0 dc <<vdd>>
ren en_src en 1k
vcpen cpen_src 0 dc <<vdd>>
rcpen cpen_src cpen 1k
vup up_src 0 dc 0.0
rup up_src up 1k
vupb upb_src 0 dc <<vdd>>
rupb upb_src upb 1k
vdn dn_src 0 dc 0.0
rdn dn_src dn 1k
vdnb dnb_src 0 dc <<vdd>>
rdnb dnb_src dnb 1k
vb0 b0_src 0 dc 0.0
rb0 b0_src b0 1k
vb1 b1_src 0 dc 0.0
rb1 b1_src b1 1k
vb2 b2_src 0 dc 0.0
rb2 b2_src b2 1k

.control
set num_threads=1
set wr_singlescale

* one sweep of vctrl over the window for each band and pump state
<<sweeps>>
.endc
.end
