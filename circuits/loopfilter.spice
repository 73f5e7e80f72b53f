* Second-order loop filter
.subckt loopfilter vdd vss vctrl

* Zero resistor and integrating capacitor
XR1 vctrl zero vdd sky130_fd_pr__res_high_po w=1.41 l=37.87 $ 9 kOhm, over an nwell on vdd, so its plate capacitance follows supply ripple like the MIM plates
* The kit's MIM model ignores mult, so the 2 pF unit is multiplied with m instead.
XC1 zero vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=39 $ 78 pF, metal3 plate on vdd

* Ripple capacitor
XC2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF, metal3 plate on vdd

Cstray vctrl vss 25f $ estimate of the layout's stray capacitance to substrate
.ends loopfilter
