* pulsegen: pulse width, rising and falling pulse centres, pulse_b, replica delay, power

* 100 mhz reference through 50 ohm with 100 ps edges; the input is dc coupled, so two periods
* after 20 ns are measured
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rsrc src ref_in 50
x1 vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen

* loads: injector pair 10 ff a side, divider restart input, logic clock, two gilbert-cell gates
cinj pulse 0 10f
cinjb pulse_b 0 10f
cwp pulse 0 15f $ wire estimate
cwpb pulse_b 0 15f $ wire estimate
cdiv pulse_rise 0 5f
cwr pulse_rise 0 12f $ wire estimate
clogic ref_clk 0 20f
cdet ref_pd 0 10f
cdetb ref_pd_b 0 10f
cwd ref_pd 0 10f $ wire estimate
cwdb ref_pd_b 0 10f $ wire estimate

.control
tran 2p 45n 18n
meas tran tr when v(ref_in)={vdd/2} rise=1 td=20n
meas tran tf when v(ref_in)={vdd/2} fall=1 td=20n
meas tran pr1 when v(pulse)={vdd/2} rise=1 td=20n
meas tran pf1 when v(pulse)={vdd/2} fall=1 td=20n
meas tran pr2 when v(pulse)={vdd/2} rise=2 td=20n
meas tran pf2 when v(pulse)={vdd/2} fall=2 td=20n
meas tran br1 when v(pulse_b)={vdd/2} fall=1 td=20n
meas tran bf1 when v(pulse_b)={vdd/2} rise=1 td=20n
meas tran br2 when v(pulse_b)={vdd/2} fall=2 td=20n
meas tran bf2 when v(pulse_b)={vdd/2} rise=2 td=20n
meas tran rr when v(pulse_rise)={vdd/2} rise=1 td=20n
meas tran rf when v(pulse_rise)={vdd/2} fall=1 td=20n
meas tran dr when v(ref_pd)={vdd/2} rise=1 td=20n
meas tran df when v(ref_pd)={vdd/2} fall=1 td=20n
meas tran dbf when v(ref_pd_b)={vdd/2} fall=1 td=20n
meas tran dbr when v(ref_pd_b)={vdd/2} rise=1 td=20n
meas tran xr when v(ref_pd)=v(ref_pd_b) rise=1 td=20n
meas tran xf when v(ref_pd)=v(ref_pd_b) fall=1 td=20n
meas tran idd avg i(vdd) from=20n to=40n

* centres relative to the reference edge at the pad
let centre_rise = (pr1 + pf1) / 2
let centre_fall = (pr2 + pf2) / 2
let pulse_width_ps = (pf1 - pr1) * 1e12
let pulse_width_fall_ps = (pf2 - pr2) * 1e12
let centre_mismatch_ps = (centre_rise - tr - centre_fall + tf) * 1e12
let centre_mismatch_b_ps = ((br1 + bf1) / 2 - tr - (br2 + bf2) / 2 + tf) * 1e12
let pulse_b_offset_ps = ((br1 + bf1) / 2 - centre_rise) * 1e12
let pulse_rise_offset_ps = ((rr + rf) / 2 - centre_rise) * 1e12

* replica: ref_pd's edges after the pulse centres; compare with the real path printed by the outbuf deck
let replica_rise_ps = (dr - centre_rise) * 1e12
let replica_fall_ps = (df - centre_fall) * 1e12
let replica_b_fall_ps = (dbf - centre_rise) * 1e12
let replica_b_rise_ps = (dbr - centre_fall) * 1e12
let replica_cross_rise_ps = (xr - centre_rise) * 1e12
let replica_cross_fall_ps = (xf - centre_fall) * 1e12
let power_mw = -idd * v(vdd)[0] * 1e3
print pulse_width_ps pulse_width_fall_ps centre_mismatch_ps centre_mismatch_b_ps pulse_b_offset_ps pulse_rise_offset_ps replica_rise_ps replica_fall_ps replica_b_fall_ps replica_b_rise_ps replica_cross_rise_ps replica_cross_fall_ps power_mw
.endc
.end
