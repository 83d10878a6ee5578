Kowlane bias, pump and filter enabled in cal from the disabled state
<<header>>
<<netlist>>

vsupply vdd 0 <<vdd>>

* en and cal rise together, as the sequencer enters START
venable en_src 0 pwl(0 0 <<start>> 0 <<start_end>> <<vdd>>)
renable en_src en 1k
vcal cal_src 0 pwl(0 0 <<start>> 0 <<start_end>> <<vdd>>)
rcal cal_src cal 1k

xbias vdd 0 en ibias_cp ibias_ring vmid nbias bias
xlpf vdd 0 en vctrl cal vmid lpf
xcp vdd 0 0 vdd 0 vdd 0 0 0 0 ibias_cp vctrl cp

* the ring's bias input and its control inputs, so the ring itself is left out
xringin ibias_ring ibias_ring vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cring vctrl vdd 0.4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n <<stop:.6e>> 0 2n
wrdata cal_from_rest.txt v(vctrl) v(vmid)
.endc
.end
