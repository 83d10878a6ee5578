* Kowlane top level: the leaf blocks joined, with estimated wire loads on the nets between them
.subckt kowlane vdd vss ref en cal cp_en div_rstb band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok vctrl vmid

xbias vdd vss en ibias_cp ibias_ring vmid nbias bias
xpfd vdd vss en ref fb up upb dn dnb phase_ok pfd
xcp vdd vss up upb dn dnb cp_en band0 band1 band2 ibias_cp vctrl cp
xlpf vdd vss en vctrl cal vmid lpf
xring vdd vss en ibias_ring vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring

* phases k and k+4 from (pk, nk), the divider tap from stage 0
xph0 vdd vss en nbias p0 n0 ph0 ph4 divclk phbuf
xph1 vdd vss en nbias p1 n1 ph1 ph5 dummy1 phbuf
xph2 vdd vss en nbias p2 n2 ph2 ph6 dummy2 phbuf
xph3 vdd vss en nbias p3 n3 ph3 ph7 dummy3 phbuf

xdiv vdd vss divclk div_rstb fb div16

* wire loads between blocks
xwvctrl vctrl vss cparasitic c=40f
xwvmid vmid vss cparasitic c=30f
xwup up vss cparasitic c=5f
xwupb upb vss cparasitic c=5f
xwdn dn vss cparasitic c=5f
xwdnb dnb vss cparasitic c=5f
xwfb fb vss cparasitic c=10f
xwdivclk divclk vss cparasitic c=10f
xwibcp ibias_cp vss cparasitic c=20f
xwibring ibias_ring vss cparasitic c=20f
.ends kowlane
