.subckt ilcm vdd vss ref_in en band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en
+ ratio1 ratio0 ipd_code1 ipd_code0 pd_en preset div_sync clk_en clk_out ref_clk div_out slip

xbias vdd vss en nbias_ring nbias_inj nbias_pd vmid bias
xpulsegen vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b nbias_inj pulsegen
xring vdd vss vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b
+ nbias_ring nbias_inj ring_p ring_n ring
xoutbuf vdd vss ring_p ring_n clk_en clk_ring clk_ring_b clk_out outbuf
xdivider vdd vss clk_ring clk_ring_b pulse_rise ratio1 ratio0 div_sync div_out div_out_b slip divider
xdetector vdd vss ref_pd ref_pd_b div_out div_out_b pd_en ipd_code1 ipd_code0 nbias_pd ipd detector
xfilter ipd vctrl vmid preset vdd vss filter

* inter-block wiring at about 0.15 ff/um
cpulse pulse vss 15f $ wire estimate: pulsegen to both injectors, 100 um
cpulse_b pulse_b vss 15f $ wire estimate: pulsegen to both injectors, 100 um
cpulse_rise pulse_rise vss 12f $ wire estimate: pulsegen to divider, 80 um
cref_pd ref_pd vss 10f $ wire estimate: pulsegen to detector, 70 um
cref_pd_b ref_pd_b vss 10f $ wire estimate: pulsegen to detector, 70 um
cring_p ring_p vss 3f $ wire estimate: ring to outbuf, abutted
cring_n ring_n vss 3f $ wire estimate: ring to outbuf, abutted
cclk_ring clk_ring vss 8f $ wire estimate: outbuf to divider, 50 um
cclk_ring_b clk_ring_b vss 8f $ wire estimate: outbuf to divider, 50 um
cdiv_out div_out vss 8f $ wire estimate: divider to detector, 50 um
cdiv_out_b div_out_b vss 8f $ wire estimate: divider to detector, 50 um
cipd ipd vss 5f $ wire estimate: detector to filter, 30 um
cvctrl vctrl vss 15f $ wire estimate: filter to ring, 100 um
cvmid vmid vss 10f $ wire estimate: bias to filter, 70 um
cnbias_ring nbias_ring vss 20f $ wire estimate: bias to ring, 130 um
cnbias_inj nbias_inj vss 20f $ wire estimate: bias to pulsegen, 130 um
cnbias_pd nbias_pd vss 20f $ wire estimate: bias to detector, 130 um
.ends ilcm
