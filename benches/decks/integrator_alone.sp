Kowlane phase integrator alone at a fixed vctrl, without the PDK
<<integrator>>

vdd vdd 0 <<vdd>>
vctrl vctrl 0 <<vctrl>>
xosc vdd 0 0 vctrl fb phase_integrator
<<initial>>
.tran 1n <<stop:.4e>> 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fb.txt v(fb)
.endc
.end
