Kowlane divider by 16, driven by an ideal clock
<<header>>
<<netlist>>

vsup vdd 0 <<vdd>>
vrst rstb 0 pwl(0 0 <<release:.4e>> 0 <<release_end:.4e>> <<vdd>>)
xdiv vdd 0 clk rstb fb div16
vclk clk 0 pulse(0 <<vdd>> <<delay:.4e>> <<edge:.3e>> <<edge:.3e>> <<high:.4e>> <<period:.4e>>)
cfb fb 0 5f

.control
set num_threads=1
tran <<step:.4e>> <<stop:.4e>>
meas tran reset_high max v(fb) from=<<reset_from:.4e>> to=<<release:.4e>>
meas tran first_rise when v(fb)=<<half>> rise=1 td=<<release:.4e>>
meas tran count_start when v(fb)=<<half>> rise=<<count_start>> td=<<release:.4e>>
meas tran last_rise when v(fb)=<<half>> rise=<<count_end>> td=<<release:.4e>>
meas tran supply_current avg i(vsup) from=<<release:.4e>> to=<<stop:.4e>>
.endc
.end
