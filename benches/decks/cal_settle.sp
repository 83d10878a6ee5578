Kowlane loop filter in cal, settling from vss and from vdd
<<header>>
<<netlist>>

vsup vdd 0 dc <<vdd>>

* vctrl and C1 start at vss
xbias_low vdd 0 en ibcp_low ibring_low vmid_low nbias_low bias
xcpin_low ibcp_low ibcp_low vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin_low ibring_low ibring_low vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlpf_low vdd 0 en vctrl_low cal vmid_low lpf
xcp_low vdd 0 off upb off upb off off off off ibcp_low vctrl_low cp

* vctrl and C1 start at vdd
xbias_high vdd 0 en ibcp_high ibring_high vmid_high nbias_high bias
xcpin_high ibcp_high ibcp_high vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin_high ibring_high ibring_high vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlpf_high vdd 0 en vctrl_high cal vmid_high lpf
xcp_high vdd 0 off upb off upb off off off off ibcp_high vctrl_high cp

* enabled in cal, pump off
ven en_src 0 dc <<vdd>>
ren en_src en 1k
vcal cal_src 0 dc <<vdd>>
rcal cal_src cal 1k
voff off_src 0 dc 0.0
roff off_src off 1k
vupb upb_src 0 dc <<vdd>>
rupb upb_src upb 1k

.ic v(vctrl_low)=0.0 v(xlpf_low.zero)=0.0 v(vctrl_high)=<<vdd>> v(xlpf_high.zero)=<<vdd>>

.control
set num_threads=1
set wr_singlescale
tran 1n <<stop>> 0 2n
wrdata cal.txt v(vctrl_low)-v(vmid_low) v(vctrl_high)-v(vmid_high)
.endc
.end
