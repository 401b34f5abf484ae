* divider: counting at 1.2 times the ring's top frequency, restart edge with the ring a quarter period early and late, slip flag, power

* the counting clock is 1.2 times the ring's highest frequency (band 0 at Vctrl 0.4 V): 2375 MHz at tt from the
* ring bench's f_high_mhz, 1838 MHz at ss_hot and 3234 MHz at ff_cold from runs of the same ring, outbuf and
* bias outside the bench. dob is outbuf's delay from the ring's crossing to clk_ring at 1200 mhz, the outbuf
* deck's outbuf_delay_ps. Both are picked by the supply
.param fcount = {vdd > 1.85 ? 3.89e9 : (vdd < 1.75 ? 2.21e9 : 2.85e9)}
.param dob = {vdd > 1.85 ? 205p : (vdd < 1.75 ? 342p : 262p)}

* each run sets the ratio, the clock, the pulse centres p1 to p4 and whether pulses and div_sync are on
.param n = 6 fclk = 1.2e9 pulses = 0 sync = 0
.param p1 = 2n p2 = 12n p3 = 22n p4 = 32n
.param ratio0 = {(n == 4 || n == 6) ? vdd : 0} ratio1 = {n >= 5 ? vdd : 0}

vdd vdd 0 {vdd}
vfc fcount_probe 0 {fcount}
vr0 ratio0 0 {ratio0}
vr1 ratio1 0 {ratio1}
vsync div_sync 0 pwl(0 0 1n 0 1.1n {sync * vdd})

* clk_ring rises dob after the ring crossing at the pulse centre p1; sines keep the step count low, and
* the divider's own buffers square them
vck sck 0 sin({vdd/2} {vdd/2} {fclk} 0 0 {-360 * fclk * (p1 + dob)})
vcb scb 0 sin({vdd/2} {vdd/2} {fclk} 0 0 {-360 * fclk * (p1 + dob) + 180})
rck sck clk_ring 50
rcb scb clk_ring_b 50
cck clk_ring 0 8f $ wire estimate, outbuf to divider
ccb clk_ring_b 0 8f $ wire estimate, outbuf to divider

* pulse_rise: 300 ps pulses centred at p1 to p4
.param pv = {pulses * vdd}
vpr spr 0 pwl(0 0 {p1 - 200p} 0 {p1 - 100p} {pv} {p1 + 100p} {pv} {p1 + 200p} 0 {p2 - 200p} 0 {p2 - 100p} {pv}
+ {p2 + 100p} {pv} {p2 + 200p} 0 {p3 - 200p} 0 {p3 - 100p} {pv} {p3 + 100p} {pv} {p3 + 200p} 0 {p4 - 200p} 0
+ {p4 - 100p} {pv} {p4 + 100p} {pv} {p4 + 200p} 0)
rpr spr pulse_rise 50
cpr pulse_rise 0 12f $ wire estimate, pulsegen to divider

xdiv vdd 0 clk_ring clk_ring_b pulse_rise ratio1 ratio0 div_sync div_out div_out_b slip divider
cdo div_out 0 12f $ detector gates and wire
cdob div_out_b 0 12f $ detector gates and wire

.control
* runs start from zero volts (uic), because the divider's operating point costs more than the runs
tran 1p 2p uic
let fcv = v(fcount_probe)[0]
setplot const
let fc = tran1.fcv
let vd = tran1.v(vdd)[0]
let kstep = 1 / (20 * fc)
let k6from = 1n + 12 / fc
let k3from = 1n + 6 / fc
let k6stop = k6from + 26 / fc
let k3stop = k3from + 14 / fc

* counting at fcount: one full div_out period after the counter has settled from zero volts for one period,
* against 2n counted periods
alterparam n = 6
alterparam fclk = $&fc
reset
tran $&kstep $&k6stop 0 $&kstep uic
meas tran k6r when v(div_out)={vdd/2} rise=1 td=$&k6from
meas tran k6f when v(div_out)={vdd/2} fall=1 td=$&k6r
meas tran k6s when v(div_out)={vdd/2} rise=1 td=$&k6f
let count_error_n6 = max(abs((k6f - k6r) * fc - 6), abs((k6s - k6f) * fc - 6))
print count_error_n6

alterparam n = 3
reset
tran $&kstep $&k3stop 0 $&kstep uic
meas tran k3r when v(div_out)={vdd/2} rise=1 td=$&k3from
meas tran k3f when v(div_out)={vdd/2} fall=1 td=$&k3r
meas tran k3s when v(div_out)={vdd/2} rise=1 td=$&k3f
let count_error_n3 = max(abs((k3f - k3r) * fc - 3), abs((k3s - k3f) * fc - 3))
print count_error_n3

* restarts at 1200 mhz, n = 6: p1 centred, p2 with the ring a quarter period late, p3 a quarter period
* early, p4 one whole period late (a planted slip); div_sync is high, so every pulse restarts and checks
alterparam n = 6
alterparam fclk = 1.2e9
alterparam pulses = 1
alterparam sync = 1
alterparam p2 = 11.79167n
alterparam p3 = 22.20833n
alterparam p4 = 31.16667n
reset
tran 41.667p 36n 0 41.667p uic

* each restart sets div_out n/2 ring periods after the nominal centre and it falls n periods later; the same
* edge puts every fall at one fixed delay from its centre, a wrong one a ring period away
meas tran r61 when v(div_out)={vdd/2} fall=1 td=5n
meas tran r62 when v(div_out)={vdd/2} fall=1 td=15n
meas tran r63 when v(div_out)={vdd/2} fall=1 td=25n
* rounded to 0.01 ps, so that equal edges print as 0 and not as a rounding residue
let restart_late_n6_ps = floor(((r62 - 12n) - (r61 - 2n)) * 1e14 + 0.5) / 100
let restart_early_n6_ps = floor(((r63 - 22n) - (r61 - 2n)) * 1e14 + 0.5) / 100
meas tran slip_late find v(slip) at=20n
meas tran slip_early find v(slip) at=30n
meas tran slip_planted find v(slip) at=35.5n
let slip_clean = max(slip_late, slip_early) / vd
let slip_flagged = slip_planted / vd
meas tran ipow avg i(vdd) from=13n to=21n
let divider_power_mw = -ipow * vd * 1e3
print restart_late_n6_ps restart_early_n6_ps slip_clean slip_flagged divider_power_mw

* restarts at 1000 mhz, n = 5, where the mark is sampled on the counted clock itself
alterparam n = 5
alterparam fclk = 1e9
alterparam p2 = 11.75n
alterparam p3 = 22.25n
alterparam p4 = 40n
reset
tran 50p 31n 0 50p uic
meas tran r51 when v(div_out)={vdd/2} fall=1 td=5n
meas tran r52 when v(div_out)={vdd/2} fall=1 td=15n
meas tran r53 when v(div_out)={vdd/2} fall=1 td=25n
let restart_late_n5_ps = floor(((r52 - 12n) - (r51 - 2n)) * 1e14 + 0.5) / 100
let restart_early_n5_ps = floor(((r53 - 22n) - (r51 - 2n)) * 1e14 + 0.5) / 100
print restart_late_n5_ps restart_early_n5_ps
.endc
.end
