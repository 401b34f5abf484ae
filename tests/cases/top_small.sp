.subckt ilcm vdd vss ref_in en clk_out
+ div_out slip
xring vdd vss vctrl pulse pulse_b ring_p
+ ring_n ring
xoutbuf vdd vss ring_p ring_n clk_ring clk_out outbuf
xdivider vdd vss clk_ring pulse div_out slip divider

* wiring
cpulse pulse vss 15f $ wire estimate: pulsegen to both injectors, 100 um
cring_p ring_p vss 3f $ wire estimate: ring to outbuf, abutted
cdiv_out div_out vss 8f
.ends ilcm
