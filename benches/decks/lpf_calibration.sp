Kowlane vmid buffer drive and cal switches
<<header>>
<<netlist>>

vsupply vdd 0 <<vdd>>
venable en 0 <<vdd>>
xbias vdd 0 en ibias_cp ibias_ring vbuffer nbias bias

* the pump's and the ring's bias inputs, as their PMOS diodes
xcpin ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin ibias_ring ibias_ring vdd vdd sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* the buffer's vmid is pulled, the filter sees an ideal vmid with cal high
vpull vbuffer 0 dc <<vmid>>
vcal cal 0 <<vdd>>
vmid vmid 0 <<vmid>>
vprobe vctrl 0 dc <<vmid>>
xlpf vdd 0 en vctrl cal vmid lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpull <<pull_from:.4f>> <<pull_to:.4f>> <<pull:.4f>>
wrdata pull.txt i(vpull)
destroy all
dc vprobe <<offset_from:.4f>> <<offset_to:.4f>> <<offset:.4f>>
wrdata switches.txt v(xlpf.zero) i(vprobe)
quit
.endc
.end
