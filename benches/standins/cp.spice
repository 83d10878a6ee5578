* cp stand-in: ideal currents steered by up and dn, up sinks from vctrl
.subckt cp vdd vss up upb dn dnb en band0 band1 band2 ibias vctrl
.param icp=20u
gcp vctrl vss value={icp*(min(max(v(up,vss)/1.2,0),1) - min(max(v(dn,vss)/1.2,0),1))*min(max(v(en,vss)/0.6-0.5,0),1)}
rib ibias vdd 60k
.ends cp
