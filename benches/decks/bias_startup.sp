Kowlane bias block, start-up from enable
<<header>>
<<netlist>>

vsup vdd 0 dc <<vdd>>
vbias vddb 0 dc <<vdd>>
ven en_src 0 pulse(0 <<vdd>> <<enable_at>> 100p 100p 1 2)
ren en_src en 1k
xbias vddb 0 en ibcp ibring vmid nbias bias

* the pump's and the ring's bias inputs, each through its own ammeter
vmcp vdd mcp dc 0
vmring vdd mring dc 0
xcpin ibcp ibcp mcp mcp sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin ibring ibring mring mring sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* the filter loads vmid
vcal cal 0 dc 0
xlpf vdd 0 en vctrl cal vmid lpf

.control
set num_threads=1
set wr_singlescale
tran 0.2n <<stop>> 0 0.5n
wrdata startup.txt i(vmcp) i(vmring) v(vmid) i(vbias)
.endc
.end
