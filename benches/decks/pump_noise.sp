Kowlane charge pump, output noise with up and dn both on
<<header>>
<<netlist>>

vsup vdd 0 dc <<vdd>>
.option sparse
xbias vdd 0 en ibcp ibring vmid nbias bias
xcp vdd 0 up upb dn dnb cpen b0 b1 b2 ibcp vctrl cp
xringin ibring ibring vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* The voltage across rhold is the output noise current, because rhold is
* 1 ohm and noiseless. vinput only gives the noise run its input.
vhold hold 0 dc <<vctrl:.6g>>
rhold vctrl hold 1 noisy=0
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

* digital inputs through 1 kohm, as from a gate
ven en_src 0 dc <<vdd>>
ren en_src en 1k
vcpen cpen_src 0 dc <<vdd>>
rcpen cpen_src cpen 1k
vup up_src 0 dc <<vdd>>
rup up_src up 1k
vupb upb_src 0 dc 0.0
rupb upb_src upb 1k
vdn dn_src 0 dc <<vdd>>
rdn dn_src dn 1k
vdnb dnb_src 0 dc 0.0
rdnb dnb_src dnb 1k
vb0 b0_src 0 dc <<band0>>
rb0 b0_src b0 1k
vb1 b1_src 0 dc <<band1>>
rb1 b1_src b1 1k
vb2 b2_src 0 dc <<band2>>
rb2 b2_src b2 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl,hold) vinput dec 5 <<start:g>> <<stop:g>>
setplot noise1
wrdata pump_noise.txt onoise_spectrum
quit
.endc
.end
