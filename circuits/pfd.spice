* Kowlane phase-frequency detector

* inverter, sized by instance
.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6} $ set by instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6} $ set by instance
.ends

* two-input NOR, sized by instance
.subckt pfd_nor a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6} $ set by instance
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6} $ set by instance
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6} $ series pair, twice the inverter width
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6} $ series pair, twice the inverter width
.ends

* edge-set flop with data tied high, qb falls on a rising clk and rises on rst
* While disabled, xpe cuts the precharge and xaoff holds a low, so qb rests high
* at either clk level. Without them a clk held high leaves a floating.
.subckt pfd_flop clk rst enb qb vdd vss
xpe pre enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ cuts the precharge while disabled, wide so xpa stays the weak device
xpa a clk pre vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge only, weak so rst wins if clk is low
xna a rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ beats the precharge device by about 4x
xpb qb a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ reset edge, sets the pulse end
xnb1 qb clk m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ set edge, stack of two for speed
xnb2 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ set edge, stack of two for speed
xaoff a enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 $ holds a low while disabled, minimum
.ends

* true and complement outputs, the pass gate stands in for the extra inverter of the complement path
.subckt pfd_drive qb out outb vdd vss
xi1 qb c1 vdd vss pfd_inv wn=0.5u wp=1u $ first stage of the complement path
xkp qb c1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 $ weak keeper, qb has no other path to a rail while clk is low
xkn qb c1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 $ partner of xkp
xi2 c1 outb vdd vss pfd_inv wn=1u wp=2u $ drives a pump switch gate and wire
xtn qb vdd t vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ pass gate matched to xi1 delay
xtp qb vss t vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ pass gate matched to xi1 delay
xi3 t out vdd vss pfd_inv wn=1u wp=2u $ drives a pump switch gate and wire
.ends

* positive-edge TSPC flop, qb = not d, with a weak keeper for the long clk-low half
.subckt pfd_sample d clk en qb vdd vss
xp1 s1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two pmos
xp2 x clk s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two pmos
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum
xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ precharge
xn2 y x s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xn3 s2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xpy y en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-06 ps=0.98e-06 $ holds y high while disabled, a clk held high leaves it floating, minimum
xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ output stage
xn4 qb clk s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xn5 s3 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ stack of two nmos
xi1 qb q vdd vss pfd_inv wn=0.3u wp=0.6u $ keeper sense, small load on qb
xi2 q qb vdd vss pfd_inv wn=0.15u wp=0.15u l=1u $ keeper, weak enough for the output stage to flip
.ends

.subckt pfd vdd vss en ref fb up upb dn dnb phase_ok

* enable complement
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ minimum inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum inverter

* input buffers rbuf and fbuf, identical
xr1 ref r1 vdd vss pfd_inv wn=0.5u wp=1u $ light load on the source
xr2 r1 rclk vdd vss pfd_inv wn=1u wp=2u $ drives flop and delay chain
xf1 fb f1 vdd vss pfd_inv wn=0.5u wp=1u $ same as xr1
xf2 f1 fclk vdd vss pfd_inv wn=1u wp=2u $ same as xr2

* detector core
xfup rclk rst enb upq vdd vss pfd_flop
xfdn fclk rst enb dnq vdd vss pfd_flop
xdup upq up upb vdd vss pfd_drive
xddn dnq dn dnb vdd vss pfd_drive

* reset NAND and delay chain
xan1 rstb up an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ series pair
xan2 an dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ series pair
xap1 rstb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ same rise as fall
xap2 rstb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ same rise as fall
xd1 rstb d1 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u $ slightly long channel for delay
xd2 d1 d2 vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u $ slightly long channel for delay
xd3 d2 rst vdd vss pfd_inv wn=1u wp=2u $ drives both flops

* lock samplers, one per input edge
xidle up dn idle vdd vss pfd_nor wn=0.5u wp=2u $ light load on up and dn
xrr rclk rrc vss rppd w=0.5u l=46u b=0 $ 24 kohm, RC sets the sample delay with little corner spread
xrc rrc vss cap_cmim w=6.5u l=6.5u $ about 63 fF
xrd1 rrc rd1 vdd vss pfd_inv wn=0.5u wp=1u $ squares up the RC edge
xrd2 rd1 rsam vdd vss pfd_inv wn=0.5u wp=1u $ sharp edge for the flop
xfr fclk frc vss rppd w=0.5u l=46u b=0 $ same as xrr
xfc frc vss cap_cmim w=6.5u l=6.5u $ same as xrc
xfd1 frc fd1 vdd vss pfd_inv wn=0.5u wp=1u $ same as xrd1
xfd2 fd1 fsam vdd vss pfd_inv wn=0.5u wp=1u $ same as xrd2
xsr idle rsam en rbusy vdd vss pfd_sample
xsf idle fsam en fbusy vdd vss pfd_sample
xok rbusy fbusy phase_ok vdd vss pfd_nor wn=0.5u wp=2u $ drives the wire to the logic

* wire to the pump and to the logic
xcwu up vss cparasitic c=4f
xcwub upb vss cparasitic c=4f
xcwd dn vss cparasitic c=4f
xcwdb dnb vss cparasitic c=4f
xcwok phase_ok vss cparasitic c=10f
.ends
