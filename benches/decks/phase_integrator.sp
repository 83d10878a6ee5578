* the ring and divider as XSPICE models fitted to the ring's tuning, for the settling run
.subckt phase_integrator vdd vss ibias vctrl fb
<<bias_load>>

* Replica-bias lag of the ring, one pole, scaled to 1 pF to keep the matrix
* sane. With no lag both lines are left out and the oscillator follows vctrl.
<<lag_pole>>

* oscillator and divider
bdrop drop vss v={v(vdd,vss)-<<control>>}
aring drop osc ring_phase
.model ring_phase d_osc(cntl_array=[<<drops>>] freq_array=[<<frequencies>>] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
adivide osc divided divide_by_16
.model divide_by_16 d_fdiv(div_factor=<<divide>> high_cycles=<<high_cycles>> i_count=<<initial_count>>
+ rise_delay=<<delay:.4e>> fall_delay=<<delay:.4e>>)

* fb through the divider's output resistance
abridge [divided] [fbsrc] fb_driver
.model fb_driver dac_bridge(out_low=0 out_high=<<vdd>> out_undef=<<half>> t_rise=<<edge:.3e>> t_fall=<<edge:.3e>>
+ input_load=0)
rfb fbsrc fb <<source_ohm:.6g>>
xwfb fb vss cparasitic c=10f
.ends phase_integrator
