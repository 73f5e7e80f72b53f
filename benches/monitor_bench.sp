* Monitor bench: XOR average, ladder and comparator with the controller's bridges
* The deck supplies vdd and drives i_p, i_n, q_p and q_n.

* Logic supply
vlogic vlogic 0 {vdd}

* Quadrature monitor
Xxor vdd 0 i_p i_n q_p q_n chop avg xoravg
Xladder vdd 0 lad0 lad1 lad2 lad3 lad4 tap ladder
Xcmp vdd 0 cmp_clk avg tap cmp_out comparator

* Load the comparator as the controller's synchroniser does
Xcmp_load cmp_out 0 0 vlogic vlogic cmp_load sky130_fd_sc_hd__inv_1

* Reference clock at 25 MHz
vref ref_source 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Rref ref_source ref 1k

* Bridge into the controller
* Each bridge delay is set to 10 ps, well below the 40 ns reference period, in place of the 1 ns default.
aenter [ref cmp_out] [ref_logic cmp_logic] enter
.model enter adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* Bridge out through the controller's output resistance
* The ladder code, the comparator clock and the chop leave the controller's flip-flops with 100 ps edges through
* 1 kOhm, in place of kit buffers, which would be evaluated at every step of the output clock.
aleave [lad4_logic lad3_logic lad2_logic lad1_logic lad0_logic cmp_clk_logic chop_logic]
+ [lad4_bridge lad3_bridge lad2_bridge lad1_bridge lad0_bridge cmp_clk_bridge chop_bridge] leave
.model leave dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f
Rlad4 lad4_bridge lad4 1k
Rlad3 lad3_bridge lad3 1k
Rlad2 lad2_bridge lad2 1k
Rlad1 lad1_bridge lad1 1k
Rlad0 lad0_bridge lad0 1k
Rcmp_clk cmp_clk_bridge cmp_clk 1k
Rchop chop_bridge chop 1k
