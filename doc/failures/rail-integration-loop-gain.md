# Loop gain at ss_hot lost on the rail

With the ring on a 0.99 V rail at ss_hot, Kvco at the lock point fell from -407 to -320 MHz/V, and the rebuilt pump gives about 6% less current (0.88 µA a unit at tt), so the model's crossover read 0.554 MHz against the loop_gain row's 0.6 MHz (blocks bench by hand on the branch integrate at ddfc342). The fix is more pump current per unit or a larger filter resistor at the same zero, sized from the crossover's spread over the three corners (1.194 MHz at ff_cold leaves room under 1.8 MHz). It is not made, and the rail is not merged.
