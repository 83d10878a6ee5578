* pfd stand-in: XSPICE tri-state detector with a 150 ps reset path
.subckt pfd vdd vss en ref fb up upb dn dnb phase_ok
aref [ref fb] [dref dfb] tobits
aone one highsource
aup one dref zero reset uq uqb dflop
adn one dfb zero reset dq dqb dflop
azero zero lowsource
arst [uq dq] reset resetand
aout [uq uqb dq dqb] [up upb dn dnb] toanalog
rok phase_ok vdd 10k
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p input_load=0)
.model dflop d_dff(clk_delay=30p set_delay=10p reset_delay=30p rise_delay=1p fall_delay=1p)
.model resetand d_and(rise_delay=150p fall_delay=20p)
.model highsource d_pullup
.model lowsource d_pulldown
.ends pfd
