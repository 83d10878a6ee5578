Kowlane bias block alone, vdd - vmid at its operating point
<<header>>
<<netlist>>

vsup vdd 0 dc <<vdd>>
* en and cal follow vdd when the supply is stepped
ren vdd en 1k
xbias vdd 0 en ibcp ibring vmid nbias bias

* the pump's and the ring's bias inputs, each through its own ammeter
vmcp vdd mcp dc 0
vmring vdd mring dc 0
xcpin ibcp ibcp mcp mcp sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin ibring ibring mring mring sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* the filter loads vmid in cal
rcal vdd cal 1k
xlpf vdd 0 en vctrl cal vmid lpf

.control
set num_threads=1
<<points>>
quit
.endc
.end
