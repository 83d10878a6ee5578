Kowlane loop filter, admittance at vctrl
<<header>>
<<netlist>>

vsupply vdd 0 <<vdd>>
vcal cal 0 0
vmid vmid 0 <<vmid>>
vprobe vctrl 0 dc <<vmid>> ac 1
xlpf vdd 0 vdd vctrl cal vmid lpf

.control
set num_threads=1
ac dec 20 1k 1g
set wr_singlescale
set wr_vecnames
wrdata admittance.txt real(i(vprobe)) imag(i(vprobe))
quit
.endc
.end
