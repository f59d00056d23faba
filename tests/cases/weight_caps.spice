* ----------------------------------------------------------------------
* weight_caps.spice
* branch net pieces and their caps for the capacitance reader
* ----------------------------------------------------------------------

* To the substrate BR0 has 0.40 fF, BR1 0.52 fF, BR10 0.90 fF and VBP
* 0.65 fF. The other caps join two nets that are not ground, or lie in
* another subcircuit.

.subckt sw_cell VDD BR0
Cw0 BR0 untied_substrate 100f
.ends sw_cell

.subckt dac10_array VDD VBP BR0 BR1
+ BR10
X0 BR0__2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03
Cw0 BR0 untied_substrate 1.5e-16
Cw1 BR0__2 untied_substrate 2.5e-16
Cw2 untied_substrate BR1__label3xn4 0.4f
Cw3 BR1 0 1.2e-16
Cw4 BR10__1 untied_substrate 9e-16
Cw5 BR0__2 BR1 3e-15
Cw6 BR10 VDD__label0xt2 2e-15
Cw7 BR1__label3xn4 VBP 1p
Cw8 VBP__label1xt0 untied_substrate
+ 6.5e-16
Cw9 VDD untied_substrate 1e-14
Rsubstrate untied_substrate 0 1m
.ends dac10_array
