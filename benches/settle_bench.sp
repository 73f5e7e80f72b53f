* Settling run stimulus: supply, preset, phase detector, pump and filter

vsupply vdd 0 {vdd}
rref ref_source ref 200
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 dc 0
rpreset preset_source preset 1k
vtap_low tap_low_source 0 dc 0
rtap_low tap_low_source tap_low 1k
vtap_high tap_high_source 0 dc 0
rtap_high tap_high_source tap_high 1k

Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump
Xfilter vdd 0 vctrl loopfilter

* Oscillator and dividers
* The analog square model runs at the feedback rate and sets a breakpoint at each of its edges. The digital d_osc
* drifted from its own phase by 0.3% of a cycle per cycle while vctrl moved, so it is not used.
afeedback vctrl fb_source oscillator
rfb fb_source fb 200
