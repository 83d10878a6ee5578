* ring stand-in: phase integrator with eight sine taps, f = f0 + kvco*(vctrl - vmid)
.subckt ring vdd vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3
.param f0=500meg kvco=-400meg
rib ibias vdd 60k
gphase vss phase value={(f0 + kvco*(v(vctrl,vss) - (v(vdd,vss) - vmid_drop)))*1e-9}
cphase phase vss 1e-9
.ic v(phase)=0
bp0 p0 vss v={v(vdd,vss) - 0.25 + 0.2*sin(6.283185307*v(phase))}
bn0 n0 vss v={v(vdd,vss) - 0.25 - 0.2*sin(6.283185307*v(phase))}
bp1 p1 vss v={v(vdd,vss) - 0.25 + 0.2*sin(6.283185307*(v(phase) - 0.125))}
bn1 n1 vss v={v(vdd,vss) - 0.25 - 0.2*sin(6.283185307*(v(phase) - 0.125))}
bp2 p2 vss v={v(vdd,vss) - 0.25 + 0.2*sin(6.283185307*(v(phase) - 0.25))}
bn2 n2 vss v={v(vdd,vss) - 0.25 - 0.2*sin(6.283185307*(v(phase) - 0.25))}
bp3 p3 vss v={v(vdd,vss) - 0.25 + 0.2*sin(6.283185307*(v(phase) - 0.375))}
bn3 n3 vss v={v(vdd,vss) - 0.25 - 0.2*sin(6.283185307*(v(phase) - 0.375))}
.ends ring
