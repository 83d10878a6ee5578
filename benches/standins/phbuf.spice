* phbuf stand-in: steep comparators with a 40 ps output pole, phase k, phase k+4 and the divider tap
.subckt phbuf vdd vss en nbias inp inn out outb tap
bcmp raw vss v={0.6*v(vdd,vss)/1.2*(1 + tanh(40*v(inp,inn)))}
bcmpb rawb vss v={0.6*v(vdd,vss)/1.2*(1 - tanh(40*v(inp,inn)))}
rout raw out 1k
cout out vss 40f
routb rawb outb 1k
coutb outb vss 40f
rtap raw tap 1k
ctap tap vss 40f
.ends phbuf
