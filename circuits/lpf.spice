* Loop filter returned to vdd, R = 12.5 kohm, C1 = 70 pF, C2 = 2 pF, cal ties vctrl and C1 to vmid
.subckt lpf vdd vss en vctrl cal vmid

* series zero and ripple pole
xr vctrl zero vss rppd w=1u l=47.8u b=0  $ R = 12.5 kohm at tt
xc1 zero vdd cap_cmim w=60u l=60u m=13  $ C1 = 13 x 5.41 pF = 70 pF
xc2 vctrl vdd cap_cmim w=36.5u l=36.5u  $ C2 = 2.0 pF, pump and ring inputs add about 0.4 pF

* calibration switches
xcalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xcaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xzn zero cal vmid vss sg13_lv_nmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 1 kohm, C1 settles in 0.1 us
xzp zero calb vmid vdd sg13_lv_pmos w=8u l=0.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ partner of xzn
xvn vctrl cal vmid vss sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ C2 only, small for low leakage
xvp vctrl calb vmid vdd sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ partner of xvn

* off state
* While disabled, vctrl and C1 are held at vss. The pump's error amplifier and
* dummy buffer have NMOS inputs on vctrl, so they stay off with no tail current.
* At enable the vmid buffer charges the filter up to vmid in cal, which settled
* sooner from vss than from vdd at ss_hot and ss_cold.
* The switches are minimum size, which leaked less at ss_hot than longer ones.
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter
xoffv vctrl enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ holds vctrl at vss while disabled
xoffz zero enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ holds C1 at vss, so it empties without waiting on R

* wire loads
xwv vctrl vss cparasitic c=30f  $ wire estimate
xwm vmid vss cparasitic c=20f  $ wire estimate
.ends lpf
