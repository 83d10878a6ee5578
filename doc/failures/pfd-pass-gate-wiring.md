# pfd: up stuck near 0.3 V

In the first pfd.spice the pass gate of the true output path had its gate and source terminals swapped, so the gate was driven from the output node and up settled at about 0.3 V while upb switched normally (tt, pfd_check deck). The pass gate now has its gates tied to vdd and vss with the flop output on the drain, and up and upb cross within 2 ps of each other at tt.
