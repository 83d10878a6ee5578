* lpf stand-in: ideal R, C1 and C2 returned to vdd, cal as a voltage-controlled conductance
.subckt lpf vdd vss en vctrl cal vmid
.param rz=12.5k c1=70p c2=2.4p
r1 vctrl mid {rz}
cz mid vdd {c1}
cp vctrl vdd {c2}
gcal vctrl vmid value={1m*min(max(v(cal,vss)/0.6-0.5,0),1)*v(vctrl,vmid)}
gcalz mid vmid value={1m*min(max(v(cal,vss)/0.6-0.5,0),1)*v(mid,vmid)}
.ends lpf
