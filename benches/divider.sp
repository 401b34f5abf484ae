* divider: counting at 1.2 times the ring's top frequency (n = 3, 6), restart edge at a quarter period either
* side (n = 6, and n = 3 late),
* slip flag, power at 1200 mhz

* clk_ring and clk_ring_b are full-swing sines through 50 ohm, crossing where outbuf's edges would be: the
* ring's crossing plus outbuf's delay at the corner (dob), which is picked by the supply; sines keep the
* step count low, and the divider's own buffers square them
.param fcount = {vdd > 1.85 ? 2.6e9 : (vdd < 1.75 ? 1.6e9 : 2.1e9)}
.param dob = {vdd > 1.85 ? 190p : (vdd < 1.75 ? 320p : 245p)}

vdd vdd 0 {vdd}
vpower vddp 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsync sync 0 pwl(0 0 3n 0 3.1n {vdd})
* restarts end at 20 ns for the late n = 6 unit, so the planted pulse is only checked
vsyncp syncp 0 pwl(0 0 3n 0 3.1n {vdd} 20n {vdd} 20.1n 0)

* pulse_rise: 300 ps pulses centred at 5 ns + k 10 ns; the planted copy moves the third pulse by 1 ns
vpr prs 0 pulse(0 {vdd} 4.8n 100p 100p 200p 10n)
vprp prp 0 pwl(0 0 4.8n 0 4.9n {vdd} 5.1n {vdd} 5.2n 0 14.8n 0 14.9n {vdd} 15.1n {vdd} 15.2n 0 25.8n 0 25.9n {vdd} 26.1n {vdd} 26.2n 0 34.8n 0 34.9n {vdd} 35.1n {vdd} 35.2n 0)

* counting clocks, shared by the counting units
vck sck 0 sin({vdd/2} {vdd/2} {fcount} 0 0 0)
vcbk scbk 0 sin({vdd/2} {vdd/2} {fcount} 0 0 180)

* k3
rck3 sck ck3 50
rcbk3 scbk cbk3 50
rprk3 low pk3 50
cwck3 ck3 0 8f $ wire estimate, as clk_ring
cwcbk3 cbk3 0 8f $ wire estimate, as clk_ring_b
xk3 vdd 0 ck3 cbk3 pk3 low low low ok3 obk3 sk3 divider
cdok3 ok3 0 12f $ detector gates and wire
cdobk3 obk3 0 12f $ detector gates and wire

* k6
rck6 sck ck6 50
rcbk6 scbk cbk6 50
rprk6 low pk6 50
cwck6 ck6 0 8f $ wire estimate, as clk_ring
cwcbk6 cbk6 0 8f $ wire estimate, as clk_ring_b
xk6 vdd 0 ck6 cbk6 pk6 high high low ok6 obk6 sk6 divider
cdok6 ok6 0 12f $ detector gates and wire
cdobk6 obk6 0 12f $ detector gates and wire

* r3l
vcr3l scr3l 0 sin({vdd/2} {vdd/2} 6e+08 0 0 {-360 * 6e+08 * (5.36667e-09 + dob)})
vcbr3l scbr3l 0 sin({vdd/2} {vdd/2} 6e+08 0 0 {-360 * 6e+08 * (5.36667e-09 + dob) + 180})
rcr3l scr3l cr3l 50
rcbr3l scbr3l cbr3l 50
rprr3l prs pr3l 50
cwpr3l pr3l 0 12f $ wire estimate, as pulse_rise
cwcr3l cr3l 0 8f $ wire estimate, as clk_ring
cwcbr3l cbr3l 0 8f $ wire estimate, as clk_ring_b
xr3l vdd 0 cr3l cbr3l pr3l low low sync or3l obr3l sr3l divider
cdor3l or3l 0 12f $ detector gates and wire
cdobr3l obr3l 0 12f $ detector gates and wire

* r6e
vcr6e scr6e 0 sin({vdd/2} {vdd/2} 1.2e+09 0 0 {-360 * 1.2e+09 * (4.81667e-09 + dob)})
vcbr6e scbr6e 0 sin({vdd/2} {vdd/2} 1.2e+09 0 0 {-360 * 1.2e+09 * (4.81667e-09 + dob) + 180})
rcr6e scr6e cr6e 50
rcbr6e scbr6e cbr6e 50
rprr6e prs pr6e 50
cwpr6e pr6e 0 12f $ wire estimate, as pulse_rise
cwcr6e cr6e 0 8f $ wire estimate, as clk_ring
cwcbr6e cbr6e 0 8f $ wire estimate, as clk_ring_b
xr6e vdd 0 cr6e cbr6e pr6e high high sync or6e obr6e sr6e divider
cdor6e or6e 0 12f $ detector gates and wire
cdobr6e obr6e 0 12f $ detector gates and wire

* r6l
vcr6l scr6l 0 sin({vdd/2} {vdd/2} 1.2e+09 0 0 {-360 * 1.2e+09 * (5.18333e-09 + dob)})
vcbr6l scbr6l 0 sin({vdd/2} {vdd/2} 1.2e+09 0 0 {-360 * 1.2e+09 * (5.18333e-09 + dob) + 180})
rcr6l scr6l cr6l 50
rcbr6l scbr6l cbr6l 50
rprr6l prp pr6l 50
cwpr6l pr6l 0 12f $ wire estimate, as pulse_rise
cwcr6l cr6l 0 8f $ wire estimate, as clk_ring
cwcbr6l cbr6l 0 8f $ wire estimate, as clk_ring_b
xr6l vddp 0 cr6l cbr6l pr6l high high syncp or6l obr6l sr6l divider
cdor6l or6l 0 12f $ detector gates and wire
cdobr6l obr6l 0 12f $ detector gates and wire

.tran {1/(50*fcount)} 40n 0 {1/(50*fcount)}

.control
run

* counting frequency, from the clock itself
meas tran fa when v(ck3)={vdd/2} rise=2 td=8n
meas tran fb when v(ck3)={vdd/2} rise=12 td=8n
let fcount = 10 / (fb - fa)

* counting: div_out period against 2n counted periods
meas tran k3a when v(ok3)={vdd/2} rise=2 td=8n
meas tran k3b when v(ok3)={vdd/2} rise=5 td=8n
let count_error_n3 = abs((k3b - k3a) * fcount - 18)
meas tran k6a when v(ok6)={vdd/2} rise=2 td=8n
meas tran k6b when v(ok6)={vdd/2} rise=5 td=8n
let count_error_n6 = abs((k6b - k6a) * fcount - 36)

* restart: div_out's rising edge after the 15 ns pulse, from the ring crossing n/2 periods after it
meas tran r3l when v(or3l)={vdd/2} rise=1 td=16n
let restart_n3_late_ps = (r3l - 1.786667e-08) * 1e12
meas tran r6e when v(or6e)={vdd/2} rise=1 td=16n
let restart_n6_early_ps = (r6e - 1.731667e-08) * 1e12
meas tran r6l when v(or6l)={vdd/2} rise=1 td=16n
let restart_n6_late_ps = (r6l - 1.768333e-08) * 1e12

* slip: clean check, planted slip at the third pulse, recovered
meas tran slip_clean find v(sr6l) at=23n
meas tran slip_planted find v(sr6l) at=33n
meas tran slip_recovered find v(sr6l) at=39n

* complement skew and duty at 1200 mhz
meas tran po1 when v(or6l)={vdd/2} rise=1 td=36n
meas tran pb1 when v(obr6l)={vdd/2} fall=1 td=36n
meas tran pr0 when v(or6l)={vdd/2} rise=1 td=26n
meas tran pf1 when v(or6l)={vdd/2} fall=1 td=$&pr0
let div_out_b_skew_ps = (pb1 - po1) * 1e12
let div_duty_pct = (pf1 - pr0) / 10e-9 * 100

* power at 1200 mhz
meas tran ipow avg i(vpower) from=20n to=40n
let divider_power_mw = -ipow * v(vdd)[0] * 1e3

print count_error_n3 count_error_n6 restart_n3_late_ps restart_n6_early_ps restart_n6_late_ps slip_clean slip_planted slip_recovered div_out_b_skew_ps div_duty_pct divider_power_mw
.endc
.end
