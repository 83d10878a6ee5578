Kowlane loop filter, noise at the C1 node
<<header>>
<<netlist>>

.option sparse
vsupply vdd 0 <<vdd>>
vcal cal 0 0
vmid vmid 0 <<vmid>>
vprobe vctrl 0 dc <<vmid>> ac 1
xlpf vdd 0 vdd vctrl cal vmid lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xlpf.zero) vprobe dec 5 <<start:g>> <<stop:g>>
setplot noise1
wrdata resistor_noise.txt onoise_spectrum
quit
.endc
.end
