Kowlane divider by 16, clocked by a phase buffer from a ring-like swing
<<header>>
<<netlist>>

vsup vdd 0 <<vdd>>
vrst rstb 0 pwl(0 0 <<release:.4e>> 0 <<release_end:.4e>> <<vdd>>)
xdiv vdd 0 clk rstb fb div16

* fb drives the detector, so the delay from divclk to fb is the chip's
vinp inp 0 sin(<<offset:.4f>> <<swing>> <<frequency:.6e>> 0 0 0)
vinn inn 0 sin(<<offset:.4f>> <<swing>> <<frequency:.6e>> 0 0 180)
vbuf vddb 0 <<vdd>>

* tail bias from the bias block, its ring output into the ring's 10 uA diode
xbias vddb 0 vddb vddb ibias vmid nbias bias
xdiode ibias ibias vddb vddb sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xphdiv vddb 0 vddb nbias inp inn phk phk4 clk phbuf
xwclk clk 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xpfd vddb 0 vddb 0 fb up upb dn dnb phase_ok pfd

.control
set num_threads=1
tran <<step:.4e>> <<stop:.4e>>
meas tran reset_high max v(fb) from=<<reset_from:.4e>> to=<<release:.4e>>
meas tran first_rise when v(fb)=<<half>> rise=1 td=<<release:.4e>>
meas tran count_start when v(fb)=<<half>> rise=<<count_start>> td=<<release:.4e>>
meas tran last_rise when v(fb)=<<half>> rise=<<count_end>> td=<<release:.4e>>
meas tran supply_current avg i(vsup) from=<<release:.4e>> to=<<stop:.4e>>
set wr_singlescale
set wr_vecnames
wrdata <<name>>.txt v(clk) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(fb)
.endc
.end
