* Program and swallow counters
.subckt fbcount vdd vss clk rstn m4 a0 a1 mc fb

* Buffer the prescaler clock
Xclock clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_2

* Release the reset on a clock edge
Xsync ck vdd rstn vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1

* Count M prescaler cycles down to the terminal count
Xterm p1 p0 vss vss vdd vdd tc sky130_fd_sc_hd__nor2_1
Xp1next p1 p0 tc vss vss vdd vdd p1n sky130_fd_sc_hd__a21o_1
Xm4inv m4 vss vss vdd vdd m4b sky130_fd_sc_hd__inv_1
Xp0next tc m4b p0 vss vss vdd vdd p0n sky130_fd_sc_hd__a21oi_1
Xp1 ck p1n run vss vss vdd vdd p1 sky130_fd_sc_hd__dfrtp_1
Xp0 ck p0n run vss vss vdd vdd p0 sky130_fd_sc_hd__dfrtp_1

* Count the swallow cycles down to zero
* The swallow count is at most 1 at the terminal count, so the load terms need no hold gating.
Xs1next tc a1 s1 s0 vss vss vdd vdd s1n sky130_fd_sc_hd__a22o_1
Xs0down s0 s1 vss vss vdd vdd s0d sky130_fd_sc_hd__nor2b_1
Xs0next tc a0 s0d vss vss vdd vdd s0n sky130_fd_sc_hd__a21o_1
Xs1 ck s1n run vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
Xs0 ck s0n run vss vss vdd vdd s0 sky130_fd_sc_hd__dfrtp_1

* Hold the modulus high while swallow cycles remain
* A glitch on mc after a counter edge is harmless, because the prescaler reads mc only three input cycles later.
Xmode s1 s0 vss vss vdd vdd mc sky130_fd_sc_hd__or2_1

* Retime the frame start
Xframe ck tc run vss vss vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
Xfbbuf fbq vss vss vdd vdd fb sky130_fd_sc_hd__buf_2

Cwire_ck ck vss 4f $ wire estimate
Cwire_tc tc vss 3f $ wire estimate
Cwire_run run vss 3f $ wire estimate
Cwire_mc mc vss 3f $ wire estimate
Cwire_fb fb vss 3f $ wire estimate
.ends fbcount
