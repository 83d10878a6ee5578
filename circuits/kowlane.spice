* Kowlane top level: the leaf blocks joined, with estimated wire loads on the nets between them
.subckt kowlane vdd vss ref en cal cp_en div_rstb band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok vctrl vmid

xbias vdd vss en ibias_cp ibias_ring vmid nbias bias
xpfd vdd vss en ref fb up upb dn dnb phase_ok pfd
xcp vdd vss up upb dn dnb cp_en band0 band1 band2 ibias_cp vctrl cp
xlpf vdd vss en vctrl cal vmid lpf
xring vdd vss en ibias_ring vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring

* phase k from (pk, nk), phase k+4 from (nk, pk)
xph0 vdd vss en nbias p0 n0 ph0 phbuf
xph1 vdd vss en nbias p1 n1 ph1 phbuf
xph2 vdd vss en nbias p2 n2 ph2 phbuf
xph3 vdd vss en nbias p3 n3 ph3 phbuf
xph4 vdd vss en nbias n0 p0 ph4 phbuf
xph5 vdd vss en nbias n1 p1 ph5 phbuf
xph6 vdd vss en nbias n2 p2 ph6 phbuf
xph7 vdd vss en nbias n3 p3 ph7 phbuf

* divider tap on stage 0, dummies keep every ring node at three converter inputs
xphdiv vdd vss en nbias p0 n0 divclk phbuf
xdummy1 vdd vss en nbias p1 n1 dummy1 phbuf
xdummy2 vdd vss en nbias p2 n2 dummy2 phbuf
xdummy3 vdd vss en nbias p3 n3 dummy3 phbuf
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
