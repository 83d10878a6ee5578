Kowlane ring rail, regulator with a load standing for the blocks on the rail
<<header>>
<<netlist>>

* Load. The blocks on the rail cannot run as a DC load in an AC run (the ring
* oscillates), so kit devices draw their currents here: sinks shaped like the
* ring's tails (w 24u, l 0.5u) and the converters' tails on nbias (l 1.5u), both
* near current sources as the real CML tails are, the converters' triode tails
* on en through their load resistors, and the blocks' supply capacitance.
* The sinks are biased from a quiet bench supply through a kit diode, as the
* real tails are biased from vring and nbias and not from vdd.
.subckt rail_load vring vss en bias
xring vring bias vss vss sg13_lv_nmos w=24u l=0.5u ng=12 m=6 ad=4.76p as=4.76p pd=32.76u ps=32.76u
xconv vring bias vss vss sg13_lv_nmos w=13.2u l=1.5u ng=6 m=12 ad=2.99p as=2.99p pd=19.6u ps=19.6u
xtriode vring tr vss rppd w=10u l=10u b=0
xtail tr en vss vss sg13_lv_nmos w=3u l=0.5u ng=2 m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsupply vring vss cap_cmim w=115u l=115u
.ends rail_load

* The operating point met a singular matrix at some corners (inside a resistor
* of the reference string, or at the start logic) before gmin stepping solved
* it. A shunt of 10 Tohm at every node, 0.1 pA at 1 V, avoids it.
.option rshunt=1e13

vsup vdd 0 <<supply>>
ven en <<enable>>
vbias biassup 0 <<load>>
xbiasr biassup bias 0 rppd w=1u l=20u b=0
xbiasd bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

xdut vdd 0 en vring rail_ok ldo
* the load's current, through its own ammeter
vload vring vringl dc 0
xload vringl 0 en bias rail_load
<<probe>>

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
<<analysis>>
quit
.endc
.end
