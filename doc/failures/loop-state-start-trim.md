# Loop: the state start lost run (b)'s trim at ss_hot

Run (b)'s two step runs start from the trim run's node voltages 1 ns before the divider's release, held as operating-point constraints, with vctrl and the C1 node moved by the trim. In the CI run at 998ee2e the loop bench failed at ss_hot. In both step runs fb slipped later by 12 to 60 ps a cycle over the first three cycles, so the early run read its 70 ps step as only 8.8 ps below the settled offset at the second edge, and the bench stopped there rather than judge a step that was not there. At tt and ff_cold the trim is 0.003% and 0.02%, and nothing showed.

The slip was the ring's untrimmed error, -0.127% at ss_hot. The state also held the series node inside each of the filter's MIM capacitors (xdut.xlpf.xc1.1 and xc2.1) at its old voltage, and the capacitor's charge sits on that node, so vctrl and C1 went back to their untrimmed level as soon as the run started.

The state now holds only nodes of the deck's own subcircuits, found from the deck text (kowlane.loop.own_instances), so the nodes inside the kit's devices are left to the operating point, which puts them where their terminals are.
