* bias stand-in: ideal sinks, a vdd-referenced vmid and the phase buffers' tail gate
.subckt bias vdd vss en ibias_cp ibias_ring vmid nbias
gcp ibias_cp vss value={10u*min(max(v(en,vss)/0.6-0.5,0),1)}
gring ibias_ring vss value={10u*min(max(v(en,vss)/0.6-0.5,0),1)}
emid vmidi vss vdd vss 1
vdrop vmidi vmidx {vmid_drop}
rmid vmidx vmid 2k
enb nbiasx vss en vss 0.54
rnb nbiasx nbias 22k
.ends bias
