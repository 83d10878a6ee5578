* phbuf stand-in: steep comparator with a 40 ps output pole
.subckt phbuf vdd vss en nbias inp inn out
bcmp raw vss v={0.6*v(vdd,vss)/1.2*(1 + tanh(40*v(inp,inn)))}
rout raw out 1k
cout out vss 40f
.ends phbuf
