* div16 stand-in: XSPICE toggle chain
.subckt div16 vdd vss clk rstb fb
aclk [clk rstb] [dclk drst] tobits
ainv drst dreset inverter
aone one highsource
at0 one dclk zero dreset q0 q0b toggle
at1 one q0b zero dreset q1 q1b toggle
at2 one q1b zero dreset q2 q2b toggle
at3 one q2b zero dreset q3 q3b toggle
azero zero lowsource
aout [q3] [fb] toanalog
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=1.2 t_rise=60p t_fall=60p input_load=0)
.model toggle d_tff(clk_delay=20p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model highsource d_pullup
.model lowsource d_pulldown
.ends div16
