* Behavioural stand-ins for loop bring-up

* Ring and divide-by-2, fitted near lock: f = 700 MHz + 1.2 GHz/V below vlock
.subckt ring_behavioural vdd vss vctrl out vlock=0.75
Bfreq vss phase i = time > 0 ? max(0, 700e6 + 1.2e9 * ({vlock} - v(vctrl))) : 0
Cphase phase vss 1
Rphase phase vss 1e15
Bout out vss v = 0.9 * (1 + tanh(20 * sin(3.14159265 * v(phase))))
.ends ring_behavioural

* Feedback divider counting output edges while rstn is high
.subckt divider_behavioural vdd vss clk rstn fb ratio=14
aclk [clk rstn] [dclk drst] clock_in
agate [dclk drst] dgated gate
acount dgated fb_digital counter
afb [fb_digital] [fb] digital_out
.model gate d_and(rise_delay=1p fall_delay=1p)
.model counter d_fdiv(div_factor={ratio} high_cycles={ratio / 2} i_count=0 rise_delay=100p fall_delay=100p)
.model clock_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model digital_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider_behavioural

* Tri-state PFD with 300 ps reset delay
.subckt pfd_behavioural vdd vss ref fb up upb dn dnb
aref [ref] [dref] pfd_in
afb [fb] [dfb] pfd_in
aone one high
aup one dref null reset dup dupb dff
adn one dfb null reset ddn ddnb dff
areset [dup ddn] reset and_delay
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.model high d_pullup
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model and_delay d_and(rise_delay=300p fall_delay=100p)
.model pfd_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd_behavioural

* Ideal pump: up sinks current from vctrl
.subckt pump_behavioural vdd vss up dn en vctrl icp=24e-6
Gpump vctrl vss cur = {icp} * (v(en) > 0.9 ? 1 : 0) * (v(up) - v(dn)) / 1.8
.ends pump_behavioural
