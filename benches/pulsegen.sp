* pulsegen widths, centres and replica delay

.param ref_duty=0.5 ref_high={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pulse(0 {ref_high} 2n 100p 100p {10n*ref_duty-100p} 10n)
rsrc src ref_in 50
xbias vdd vss vdd nbias_ring nbias_inj nbias_pd vmid bias
x1 vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b nbias_inj pulsegen

* loads as in the top: wires, then the inputs of the injectors, divider, detector and logic
cwp pulse 0 15f
cwpb pulse_b 0 15f
cinj pulse 0 12f
cinjb pulse_b 0 12f
cwr pulse_rise 0 12f
cdiv pulse_rise 0 2f
cwd ref_pd 0 10f
cwdb ref_pd_b 0 10f
cdet ref_pd 0 5f
cdetb ref_pd_b 0 5f
clogic ref_clk 0 5f
cwn nbias_inj 0 20f

* the second period is measured; the first sets the replica's flops
.control
tran 4p 19.6n 11n
let half = vecmax(v(src)) / 2
meas tran tr when v(ref_in)=half rise=1 td=11n
meas tran tf when v(ref_in)=half fall=1 td=11n
meas tran pr1 when v(pulse)={vdd/2} rise=1 td=11n
meas tran pf1 when v(pulse)={vdd/2} fall=1 td=11n
meas tran pr2 when v(pulse)={vdd/2} rise=2 td=11n
meas tran pf2 when v(pulse)={vdd/2} fall=2 td=11n
meas tran br1 when v(pulse_b)={vdd/2} fall=1 td=11n
meas tran bf1 when v(pulse_b)={vdd/2} rise=1 td=11n
meas tran br2 when v(pulse_b)={vdd/2} fall=2 td=11n
meas tran bf2 when v(pulse_b)={vdd/2} rise=2 td=11n
meas tran rr when v(pulse_rise)={vdd/2} rise=1 td=11n
meas tran rf when v(pulse_rise)={vdd/2} fall=1 td=11n
meas tran dr when v(ref_pd)={vdd/2} rise=1 td=11n
meas tran df when v(ref_pd)={vdd/2} fall=1 td=11n
meas tran dbf when v(ref_pd_b)={vdd/2} fall=1 td=11n
meas tran dbr when v(ref_pd_b)={vdd/2} rise=1 td=11n
meas tran xr when v(ref_pd)=v(ref_pd_b) rise=1 td=11n
meas tran xf when v(ref_pd)=v(ref_pd_b) fall=1 td=11n
meas tran idd avg i(vdd) from=11.5n to=19.5n

* centres after the reference edge at the pad; both pulses are judged
let centre_rise = (pr1 + pf1) / 2
let centre_fall = (pr2 + pf2) / 2
let pulse_width_ps = (pf1 - pr1) * 1e12
print pulse_width_ps
let pulse_width_ps = (pf2 - pr2) * 1e12
print pulse_width_ps
let pulse_width_rise_edge_ps = (pf1 - pr1) * 1e12
let pulse_width_fall_edge_ps = (pf2 - pr2) * 1e12
let centre_mismatch_ps = (centre_rise - tr - centre_fall + tf) * 1e12
let centre_spacing_error_ps = (centre_fall - centre_rise - 5e-9) * 1e12
let centre_mismatch_b_ps = ((br1 + bf1) / 2 - tr - (br2 + bf2) / 2 + tf) * 1e12
let pulse_b_offset_ps = ((br1 + bf1) / 2 - centre_rise) * 1e12
let pulse_rise_offset_ps = ((rr + rf) / 2 - centre_rise) * 1e12

* replica: ref_pd's edges after the pulse centres; the detector bench sets them against the divided path
let replica_rise_ps = (dr - centre_rise) * 1e12
let replica_fall_ps = (df - centre_fall) * 1e12
let replica_b_fall_ps = (dbf - centre_rise) * 1e12
let replica_b_rise_ps = (dbr - centre_fall) * 1e12
let replica_cross_rise_ps = (xr - centre_rise) * 1e12
let replica_cross_fall_ps = (xf - centre_fall) * 1e12
let replica_skew_ps = replica_cross_rise_ps - replica_cross_fall_ps

* the bias cell's own current is included
let power_mw = -idd * v(vdd)[0] * 1e3
print pulse_width_rise_edge_ps pulse_width_fall_edge_ps centre_mismatch_ps centre_spacing_error_ps centre_mismatch_b_ps pulse_b_offset_ps pulse_rise_offset_ps replica_rise_ps replica_fall_ps replica_b_fall_ps replica_b_rise_ps replica_cross_rise_ps replica_cross_fall_ps replica_skew_ps power_mw
.endc
.end
