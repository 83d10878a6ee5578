* the ring and phase buffers as an XSPICE oscillator fitted to the ring's tuning, driving divclk through a kit buffer
.subckt fitted_oscillator vdd vss ibias vctrl divclk
<<bias_load>>
bdrop drop vss v={v(vdd,vss)-v(vctrl)}
aring drop osc ring_phase
.model ring_phase d_osc(cntl_array=[<<drops>>] freq_array=[<<frequencies>>] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* real edges into the divider
abridge [osc] [clock] clock_driver
.model clock_driver dac_bridge(out_low=0 out_high=<<vdd>> out_undef=<<half>> t_rise=<<edge:.3e>> t_fall=<<edge:.3e>>
+ input_load=0)
xdriver divclk clock vdd vss sg13g2_buf_2
.ends fitted_oscillator
