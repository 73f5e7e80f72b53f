* Monitor bench: XOR average, ladder and comparator with the controller's bridges
* The deck supplies vdd and drives i_p and q_p.

* Logic supply
vlogic vlogic 0 {vdd}

* Quadrature monitor
Xxor vdd 0 i_p q_p avg xoravg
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

* Bridge out through kit buffers
aleave [lad4_logic lad3_logic lad2_logic lad1_logic lad0_logic cmp_clk_logic]
+ [lad4_bridge lad3_bridge lad2_bridge lad1_bridge lad0_bridge cmp_clk_bridge] leave
.model leave dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f
Xbuf_lad4 lad4_bridge 0 0 vlogic vlogic lad4 sky130_fd_sc_hd__buf_1
Xbuf_lad3 lad3_bridge 0 0 vlogic vlogic lad3 sky130_fd_sc_hd__buf_1
Xbuf_lad2 lad2_bridge 0 0 vlogic vlogic lad2 sky130_fd_sc_hd__buf_1
Xbuf_lad1 lad1_bridge 0 0 vlogic vlogic lad1 sky130_fd_sc_hd__buf_1
Xbuf_lad0 lad0_bridge 0 0 vlogic vlogic lad0 sky130_fd_sc_hd__buf_1
Xbuf_cmp_clk cmp_clk_bridge 0 0 vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_1
