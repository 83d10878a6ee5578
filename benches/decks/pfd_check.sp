Kowlane phase detector, pulse widths, delays and phase_ok
<<header>>
<<netlist>>

* both inputs driven alike, through 1 kohm with 100 ps edges
vsup vdd 0 <<vdd>>
vref refsrc 0 pwl(<<reference>>)
vfb fbsrc 0 pwl(<<feedback>>)
rref refsrc ref 1k
rfb fbsrc fb 1k
xpfd vdd 0 vdd ref fb up upb dn dnb phase_ok pfd
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f

.control
set num_threads=1
tran 5p <<stop:.4e>> 0 20p

* pulses and delays of the second reference cycle
meas tran up_width trig v(up) val=<<half>> rise=1 td=<<after:.4e>> targ v(up) val=<<half>> fall=1 td=<<after:.4e>>
meas tran dn_width trig v(dn) val=<<half>> rise=1 td=<<after:.4e>> targ v(dn) val=<<half>> fall=1 td=<<after:.4e>>
meas tran ref_delay trig v(ref) val=<<half>> rise=1 td=<<after:.4e>> targ v(xpfd.rclk) val=<<half>> rise=1 td=<<after:.4e>>
meas tran fb_delay trig v(fb) val=<<half>> rise=1 td=<<after:.4e>> targ v(xpfd.fclk) val=<<half>> rise=1 td=<<after:.4e>>
meas tran sample_delay trig v(xpfd.rclk) val=<<half>> rise=1 td=<<after:.4e>> targ v(xpfd.rsam) val=<<half>> rise=1 td=<<after:.4e>>
meas tran up_skew trig v(up) val=<<half>> rise=1 td=<<after:.4e>> targ v(upb) val=<<half>> fall=1 td=<<after:.4e>>
meas tran dn_skew trig v(dn) val=<<half>> rise=1 td=<<after:.4e>> targ v(dnb) val=<<half>> fall=1 td=<<after:.4e>>
meas tran supply_current avg i(vsup) from=<<supply_from:.4e>> to=<<supply_to:.4e>>

* phase_ok of each case
<<phase_ok>>
.endc
.end
