* outbuf at 1200 mhz with its loads, clk_en switching

* ring stand-in: stage c's waveform as its first three harmonics, fitted to runs of the ring, outbuf and
* bias near 1200 mhz (band 10 at tt, 5 at ss_hot, 20 at ff_cold, vctrl near vmid), picked by the supply.
* The second harmonic is common to both sides, the first and third are opposed
.param fring = 1.2e9
.param cm = {vdd > 1.85 ? 1.282 : (vdd < 1.75 ? 1.057 : 1.149)}
.param a1 = {vdd > 1.85 ? 0.326 : (vdd < 1.75 ? 0.414 : 0.3815)}
.param a2 = {vdd > 1.85 ? 0.041 : (vdd < 1.75 ? 0.060 : 0.0562)}
.param p2 = {vdd > 1.85 ? 218 : (vdd < 1.75 ? 201 : 216)}
.param a3 = {vdd > 1.85 ? 0.0248 : (vdd < 1.75 ? 0.0188 : 0.0236)}
.param p3 = {vdd > 1.85 ? 129 : (vdd < 1.75 ? 116 : 125)}

vdd vdd 0 {vdd}
vbuf vdd_buffer 0 {vdd}

* each side through 1 kohm, a ring node's impedance at 1.2 ghz with its bank (0.9 kohm at tt)
vp1 sp1 0 sin({cm} {a1} {fring} 0 0 0)
vp2 sp2 sp1 sin(0 {a2} {2 * fring} 0 0 {p2})
vp3 sp3 sp2 sin(0 {a3} {3 * fring} 0 0 {p3})
rp sp3 ring_p 1k
vn1 sn1 0 sin({cm} {a1} {fring} 0 0 180)
vn2 sn2 sn1 sin(0 {a2} {2 * fring} 0 0 {p2})
vn3 sn3 sn2 sin(0 {a3} {3 * fring} 0 0 {p3 + 180})
rn sn3 ring_n 1k
cring_p ring_p 0 3f $ wire estimate: ring to outbuf, abutted
cring_n ring_n 0 3f $ wire estimate: ring to outbuf, abutted

* clk_en from the logic: high, then switching every period and a 24th, so that the switchings up to
* 31 ns land at 12 phases of the clock in each direction
.param period = {1 / fring}
.param first = 10n
.param step = {period * 25 / 24}
vclk_en clk_en_source 0 pulse({vdd} 0 {first} 60p 60p {step - 60p} {2 * step})
rclk_en clk_en_source clk_en 1k
cclk_en clk_en 0 5f $ wire estimate: logic to outbuf

xoutbuf vdd_buffer 0 ring_p ring_n clk_en clk_ring clk_ring_b clk_out outbuf

* loads as in the top: the divider at n = 6, then at n = 5 from 8.5 ns, so that each clock is measured
* while it is the counted one
vratio1 ratio1 0 {vdd}
vratio0 ratio0 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0)
xdivider vdd 0 clk_ring clk_ring_b 0 ratio1 ratio0 0 div_out div_out_b slip divider
cclk_ring clk_ring 0 8f $ wire estimate: outbuf to divider
cclk_ring_b clk_ring_b 0 8f $ wire estimate: outbuf to divider
cdiv_out div_out 0 13f $ wire and detector gates, estimate
cdiv_out_b div_out_b 0 13f $ wire and detector gates, estimate
cslip slip 0 5f $ logic input, estimate
vtile vdd_tile 0 {vdd}
xtile clk_out 0 0 vdd_tile vdd_tile tile_clock sky130_fd_sc_hd__clkbuf_16
ctile_in clk_out 0 20f $ wire estimate: outbuf to the tile's clock buffer
ctile_clock tile_clock 0 50f $ tile clock net, estimate

.control
* from zero volts, because the divider's dynamic stages make the operating point slow
tran 25p 34n 0 25p uic
let vd = v(vdd)[0]
let half = vd / 2
let t = 1 / 1.2e9

* clk_ring counted, 3 to 8 ns; clk_out over four periods
meas tran ra when v(ring_p)=v(ring_n) rise=1 td=3n
meas tran ka when v(clk_ring)=$&half rise=1 td=$&ra
meas tran kaf when v(clk_ring)=$&half fall=1 td=$&ka
let outbuf_delay_ps = (ka - ra) * 1e12
let clk_ring_duty_pct = (kaf - ka) / t * 100
meas tran or1 when v(clk_out)=$&half rise=1 td=3n
meas tran or2 when v(clk_out)=$&half rise=2 td=3n
meas tran or3 when v(clk_out)=$&half rise=3 td=3n
meas tran or4 when v(clk_out)=$&half rise=4 td=3n
meas tran or5 when v(clk_out)=$&half rise=5 td=3n
meas tran of1 when v(clk_out)=$&half fall=1 td=$&or1
meas tran of2 when v(clk_out)=$&half fall=2 td=$&or1
meas tran of3 when v(clk_out)=$&half fall=3 td=$&or1
meas tran of4 when v(clk_out)=$&half fall=4 td=$&or1
let clk_out_duty_pct = (of1 + of2 + of3 + of4 - or1 - or2 - or3 - or4) / (or5 - or1) * 100
let clk_out_period_ps = (or5 - or1) / 4 * 1e12
let to = ra + 5 * t
meas tran ibuf avg i(vbuf) from=$&ra to=$&to
let outbuf_power_mw = -ibuf * vd * 1e3

* clk_ring_b counted from 9.5 ns; the skew is against clk_ring's delay while that one was counted
meas tran rb when v(ring_p)=v(ring_n) fall=1 td=9.5n
meas tran kb when v(clk_ring_b)=$&half rise=1 td=$&rb
let clk_ring_b_skew_ps = floor(((kb - rb) - (ka - ra)) * 1e14 + 0.5) / 100

* clk_out while clk_en switches: every high and low time from the first switching to 31 ns
let shortest_high = t
let shortest_low = t
let pulses = 0
let k = 1
let up = 0
let down = 0
while k < 60
  let up_before = up
  let down_before = down
  meas tran up when v(clk_out)=$&half rise=$&k td=9.9n
  meas tran down when v(clk_out)=$&half fall=1 td=$&up
  if up = up_before
    break
  end
  if down = down_before
    break
  end
  if up > 31n
    break
  end
  let pulses = pulses + 1
  let high = down - up
  if high < shortest_high
    let shortest_high = high
  end
  if k > 1
    let low = up - down_before
    if low < shortest_low
      let shortest_low = low
    end
  end
  let k = k + 1
end
let clk_out_pulses = pulses
let clk_out_shortest_high_ps = shortest_high * 1e12
let clk_out_shortest_low_ps = shortest_low * 1e12
let clk_out_shortest_ps = clk_out_shortest_high_ps
if shortest_low < shortest_high
  let clk_out_shortest_ps = clk_out_shortest_low_ps
end
* each enable passes one or two whole periods, so fewer than 9 pulses means the switchings were not seen
if pulses < 9
  let clk_out_shortest_ps = 0
end
print outbuf_delay_ps clk_ring_b_skew_ps clk_ring_duty_pct clk_out_duty_pct clk_out_period_ps outbuf_power_mw
print clk_out_pulses clk_out_shortest_ps clk_out_shortest_high_ps clk_out_shortest_low_ps
.endc
.end
