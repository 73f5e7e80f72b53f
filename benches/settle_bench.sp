* Settling run stimulus: supply, preset, phase detector, pump and filter

vsupply vdd 0 {vdd}
rref ref_source ref 200
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 dc 0
rpreset preset_source preset 1k

Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset cp_en vctrl chargepump
Xfilter vdd 0 vctrl loopfilter

* Oscillator and dividers
* d_osc runs at the feedback rate and queues its own edges, so they fall exactly where its phase says.
* The bench supplies the oscillator model and the ring's gate load on vctrl.
afeedback vctrl feedback_digital oscillator
afeedback_edge [feedback_digital] [fb_source] feedback_edge
.model feedback_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=30p t_fall=30p)
rfb fb_source fb 200
