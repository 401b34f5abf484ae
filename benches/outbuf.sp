* outbuf: real path from stage c to div_out at every ratio, duty, clock skew, glitch-free enable, power

* the ring free-runs (inj_en low) at a band and vctrl near n x 200 mhz for the corner, picked by the supply;
* the real path is stage c's crossing (rising for n = 4 and 6, falling for n = 3 and 5) to the div_out edge
* it clocks, which the pulse generator's replica must equal
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vload vdd_load 0 {vdd}
xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias
cnb nbias_ring 0 20f $ wire estimate

* n = 3
.param band3 = {vdd > 1.85 ? 63 : (vdd < 1.75 ? 27 : 47)}
vctrl3 vctrl3 0 {vdd > 1.85 ? 1.0457 : (vdd < 1.75 ? 0.6794 : 0.7265)}
vb3_0 b3_0 0 {vdd * (floor(band3 / 1) - 2 * floor(band3 / 2))}
vb3_1 b3_1 0 {vdd * (floor(band3 / 2) - 2 * floor(band3 / 4))}
vb3_2 b3_2 0 {vdd * (floor(band3 / 4) - 2 * floor(band3 / 8))}
vb3_3 b3_3 0 {vdd * (floor(band3 / 8) - 2 * floor(band3 / 16))}
vb3_4 b3_4 0 {vdd * (floor(band3 / 16) - 2 * floor(band3 / 32))}
vb3_5 b3_5 0 {vdd * (floor(band3 / 32) - 2 * floor(band3 / 64))}
xring3 vdd 0 vctrl3 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0 0 0 0 0 0 0 nbias_ring nbias_inj rp3 rn3 ring
cwp3 rp3 0 3f $ wire estimate
cwn3 rn3 0 3f $ wire estimate
xbuf3 vdd 0 rp3 rn3 vdd cr3 crb3 co3 outbuf
cwr3 cr3 0 8f $ wire estimate
cwrb3 crb3 0 8f $ wire estimate
xload3 co3 0 0 vdd_load vdd_load tile3 sky130_fd_sc_hd__clkbuf_16
cwo3 co3 0 20f $ wire estimate
ctile3 tile3 0 50f $ tile clock net, estimate
xdiv3 vdd 0 cr3 crb3 0 0 0 0 do3 dob3 sl3 divider
cdo3 do3 0 12f $ detector gates and wire
cdob3 dob3 0 12f $ detector gates and wire

* n = 4
.param band4 = {vdd > 1.85 ? 51 : (vdd < 1.75 ? 13 : 27)}
vctrl4 vctrl4 0 {vdd > 1.85 ? 0.7876 : (vdd < 1.75 ? 0.6764 : 0.7199)}
vb4_0 b4_0 0 {vdd * (floor(band4 / 1) - 2 * floor(band4 / 2))}
vb4_1 b4_1 0 {vdd * (floor(band4 / 2) - 2 * floor(band4 / 4))}
vb4_2 b4_2 0 {vdd * (floor(band4 / 4) - 2 * floor(band4 / 8))}
vb4_3 b4_3 0 {vdd * (floor(band4 / 8) - 2 * floor(band4 / 16))}
vb4_4 b4_4 0 {vdd * (floor(band4 / 16) - 2 * floor(band4 / 32))}
vb4_5 b4_5 0 {vdd * (floor(band4 / 32) - 2 * floor(band4 / 64))}
xring4 vdd 0 vctrl4 b4_5 b4_4 b4_3 b4_2 b4_1 b4_0 0 0 0 0 0 0 nbias_ring nbias_inj rp4 rn4 ring
cwp4 rp4 0 3f $ wire estimate
cwn4 rn4 0 3f $ wire estimate
xbuf4 vdd 0 rp4 rn4 vdd cr4 crb4 co4 outbuf
cwr4 cr4 0 8f $ wire estimate
cwrb4 crb4 0 8f $ wire estimate
xload4 co4 0 0 vdd_load vdd_load tile4 sky130_fd_sc_hd__clkbuf_16
cwo4 co4 0 20f $ wire estimate
ctile4 tile4 0 50f $ tile clock net, estimate
xdiv4 vdd 0 cr4 crb4 0 0 vdd 0 do4 dob4 sl4 divider
cdo4 do4 0 12f $ detector gates and wire
cdob4 dob4 0 12f $ detector gates and wire

* n = 5
.param band5 = {vdd > 1.85 ? 32 : (vdd < 1.75 ? 4 : 15)}
vctrl5 vctrl5 0 {vdd > 1.85 ? 0.7882 : (vdd < 1.75 ? 0.6873 : 0.7100)}
vb5_0 b5_0 0 {vdd * (floor(band5 / 1) - 2 * floor(band5 / 2))}
vb5_1 b5_1 0 {vdd * (floor(band5 / 2) - 2 * floor(band5 / 4))}
vb5_2 b5_2 0 {vdd * (floor(band5 / 4) - 2 * floor(band5 / 8))}
vb5_3 b5_3 0 {vdd * (floor(band5 / 8) - 2 * floor(band5 / 16))}
vb5_4 b5_4 0 {vdd * (floor(band5 / 16) - 2 * floor(band5 / 32))}
vb5_5 b5_5 0 {vdd * (floor(band5 / 32) - 2 * floor(band5 / 64))}
xring5 vdd 0 vctrl5 b5_5 b5_4 b5_3 b5_2 b5_1 b5_0 0 0 0 0 0 0 nbias_ring nbias_inj rp5 rn5 ring
cwp5 rp5 0 3f $ wire estimate
cwn5 rn5 0 3f $ wire estimate
xbuf5 vdd 0 rp5 rn5 vdd cr5 crb5 co5 outbuf
cwr5 cr5 0 8f $ wire estimate
cwrb5 crb5 0 8f $ wire estimate
xload5 co5 0 0 vdd_load vdd_load tile5 sky130_fd_sc_hd__clkbuf_16
cwo5 co5 0 20f $ wire estimate
ctile5 tile5 0 50f $ tile clock net, estimate
xdiv5 vdd 0 cr5 crb5 0 vdd 0 0 do5 dob5 sl5 divider
cdo5 do5 0 12f $ detector gates and wire
cdob5 dob5 0 12f $ detector gates and wire

* n = 6
.param band6 = {vdd > 1.85 ? 20 : (vdd < 1.75 ? 0 : 7)}
vctrl6 vctrl6 0 {vdd > 1.85 ? 0.7790 : (vdd < 1.75 ? 0.5333 : 0.6895)}
vb6_0 b6_0 0 {vdd * (floor(band6 / 1) - 2 * floor(band6 / 2))}
vb6_1 b6_1 0 {vdd * (floor(band6 / 2) - 2 * floor(band6 / 4))}
vb6_2 b6_2 0 {vdd * (floor(band6 / 4) - 2 * floor(band6 / 8))}
vb6_3 b6_3 0 {vdd * (floor(band6 / 8) - 2 * floor(band6 / 16))}
vb6_4 b6_4 0 {vdd * (floor(band6 / 16) - 2 * floor(band6 / 32))}
vb6_5 b6_5 0 {vdd * (floor(band6 / 32) - 2 * floor(band6 / 64))}
xring6 vdd 0 vctrl6 b6_5 b6_4 b6_3 b6_2 b6_1 b6_0 0 0 0 0 0 0 nbias_ring nbias_inj rp6 rn6 ring
cwp6 rp6 0 3f $ wire estimate
cwn6 rn6 0 3f $ wire estimate
xbuf6 vddb 0 rp6 rn6 vdd cr6 crb6 co6 outbuf
cwr6 cr6 0 8f $ wire estimate
cwrb6 crb6 0 8f $ wire estimate
xload6 co6 0 0 vdd_load vdd_load tile6 sky130_fd_sc_hd__clkbuf_16
cwo6 co6 0 20f $ wire estimate
ctile6 tile6 0 50f $ tile clock net, estimate
xdiv6 vdd 0 cr6 crb6 0 vdd vdd 0 do6 dob6 sl6 divider
cdo6 do6 0 12f $ detector gates and wire
cdob6 dob6 0 12f $ detector gates and wire

.ic v(rp3)={0.75*vdd} v(rn3)={0.55*vdd} v(rp4)={0.75*vdd} v(rn4)={0.55*vdd} v(rp5)={0.75*vdd} v(rn5)={0.55*vdd} v(rp6)={0.75*vdd} v(rn6)={0.55*vdd}

* enable: clk_en toggles every 1.37 to 1.9 periods, so it lands at every phase of the clock
vep sep 0 sin(1.27 0.37 1.2e9 0 0 0)
ven sen 0 sin(1.27 0.37 1.2e9 0 0 180)
rep sep ep 3k
ren sen en 3k
cep ep 0 10f
cen en 0 10f
vclk_en sclk_en 0 pwl(0 0 20.0000n 0 20.0500n {vdd} 21.1792n {vdd} 21.2292n 0 22.3583n 0 22.4083n {vdd} 23.5375n {vdd} 23.5875n 0 24.7167n 0 24.7667n {vdd} 25.8958n {vdd} 25.9458n 0 27.0750n 0 27.1250n {vdd} 28.2542n {vdd} 28.3042n 0 29.4333n 0 29.4833n {vdd} 30.6125n {vdd} 30.6625n 0 31.7917n 0 31.8417n {vdd} 32.9708n {vdd} 33.0208n 0 34.1500n 0 34.2000n {vdd} 35.3292n {vdd} 35.3792n 0)
rclk_en sclk_en clk_en 50
xbufe vdd 0 ep en clk_en cre crbe coe outbuf
cwre cre 0 8f $ wire estimate
cwrbe crbe 0 8f $ wire estimate
xloade coe 0 0 vdd_load vdd_load tilee sky130_fd_sc_hd__clkbuf_16
cwoe coe 0 20f $ wire estimate
ctilee tilee 0 50f $ tile clock net, estimate

.control
tran 1.667e-11 34n 0 1.667e-11

* real path, 14 ns in: the path is 440 to 800 ps at every corner and the ring period at least 830 ps, so
* the counted crossing is the first one less than 850 ps before the div_out edge
meas tran e3r when v(do3)={vdd/2} rise=1 td=14n
meas tran e3f when v(do3)={vdd/2} fall=1 td=14n
meas tran f3a when v(rp3)=v(rn3) rise=2 td=14n
meas tran f3b when v(rp3)=v(rn3) rise=12 td=14n
let per3 = (f3b - f3a) / 10
let ring_mhz_n3 = 1e-6 / per3
let t3r = e3r - 850p
let t3f = e3f - 850p
meas tran x3r when v(rp3)=v(rn3) fall=1 td=$&t3r
meas tran x3f when v(rp3)=v(rn3) fall=1 td=$&t3f
let real_path_n3_rise_ps = (e3r - x3r) * 1e12
let real_path_n3_fall_ps = (e3f - x3f) * 1e12
let s3 = e3r - 100p
meas tran b3 when v(dob3)={vdd/2} fall=1 td=$&s3
let div_out_b_skew_n3_ps = (b3 - e3r) * 1e12

meas tran e4r when v(do4)={vdd/2} rise=1 td=14n
meas tran e4f when v(do4)={vdd/2} fall=1 td=14n
meas tran f4a when v(rp4)=v(rn4) rise=2 td=14n
meas tran f4b when v(rp4)=v(rn4) rise=12 td=14n
let per4 = (f4b - f4a) / 10
let ring_mhz_n4 = 1e-6 / per4
let t4r = e4r - 850p
let t4f = e4f - 850p
meas tran x4r when v(rp4)=v(rn4) rise=1 td=$&t4r
meas tran x4f when v(rp4)=v(rn4) rise=1 td=$&t4f
let real_path_n4_rise_ps = (e4r - x4r) * 1e12
let real_path_n4_fall_ps = (e4f - x4f) * 1e12
let s4 = e4r - 100p
meas tran b4 when v(dob4)={vdd/2} fall=1 td=$&s4
let div_out_b_skew_n4_ps = (b4 - e4r) * 1e12

meas tran e5r when v(do5)={vdd/2} rise=1 td=14n
meas tran e5f when v(do5)={vdd/2} fall=1 td=14n
meas tran f5a when v(rp5)=v(rn5) rise=2 td=14n
meas tran f5b when v(rp5)=v(rn5) rise=12 td=14n
let per5 = (f5b - f5a) / 10
let ring_mhz_n5 = 1e-6 / per5
let t5r = e5r - 850p
let t5f = e5f - 850p
meas tran x5r when v(rp5)=v(rn5) fall=1 td=$&t5r
meas tran x5f when v(rp5)=v(rn5) fall=1 td=$&t5f
let real_path_n5_rise_ps = (e5r - x5r) * 1e12
let real_path_n5_fall_ps = (e5f - x5f) * 1e12
let s5 = e5r - 100p
meas tran b5 when v(dob5)={vdd/2} fall=1 td=$&s5
let div_out_b_skew_n5_ps = (b5 - e5r) * 1e12

meas tran e6r when v(do6)={vdd/2} rise=1 td=14n
meas tran e6f when v(do6)={vdd/2} fall=1 td=14n
meas tran f6a when v(rp6)=v(rn6) rise=2 td=14n
meas tran f6b when v(rp6)=v(rn6) rise=12 td=14n
let per6 = (f6b - f6a) / 10
let ring_mhz_n6 = 1e-6 / per6
let t6r = e6r - 850p
let t6f = e6f - 850p
meas tran x6r when v(rp6)=v(rn6) rise=1 td=$&t6r
meas tran x6f when v(rp6)=v(rn6) rise=1 td=$&t6f
let real_path_n6_rise_ps = (e6r - x6r) * 1e12
let real_path_n6_fall_ps = (e6f - x6f) * 1e12
let s6 = e6r - 100p
meas tran b6 when v(dob6)={vdd/2} fall=1 td=$&s6
let div_out_b_skew_n6_ps = (b6 - e6r) * 1e12

* duty and clock skew at 1200 mhz
meas tran c6r when v(cr6)={vdd/2} rise=1 td=20n
meas tran c6f when v(cr6)={vdd/2} fall=1 td=$&c6r
meas tran c6r2 when v(cr6)={vdd/2} rise=2 td=20n
meas tran o6r when v(co6)={vdd/2} rise=1 td=20n
meas tran o6f when v(co6)={vdd/2} fall=1 td=$&o6r
meas tran x6c when v(rp6)=v(rn6) rise=1 td=20n
meas tran x6d when v(rp6)=v(rn6) fall=1 td=$&x6c
meas tran k6r when v(cr6)={vdd/2} rise=1 td=$&x6c
meas tran k6b when v(crb6)={vdd/2} rise=1 td=$&x6d
let clk_ring_duty_pct = (c6f - c6r) / (c6r2 - c6r) * 100
let clk_out_duty_pct = (o6f - o6r) / (c6r2 - c6r) * 100
let outbuf_delay_ps = (k6r - x6c) * 1e12
let clk_ring_b_skew_ps = ((k6b - x6d) - (k6r - x6c)) * 1e12

* enable: shortest high and low pulse on clk_out while clk_en toggles
meas tran e0 when v(coe)={vdd/2} rise=1 td=19.5n
meas tran er1 when v(coe)={vdd/2} rise=1 td=19.5n
meas tran ef1 when v(coe)={vdd/2} fall=1 td=19.5n
meas tran er2 when v(coe)={vdd/2} rise=2 td=19.5n
meas tran ef2 when v(coe)={vdd/2} fall=2 td=19.5n
meas tran er3 when v(coe)={vdd/2} rise=3 td=19.5n
meas tran ef3 when v(coe)={vdd/2} fall=3 td=19.5n
meas tran er4 when v(coe)={vdd/2} rise=4 td=19.5n
meas tran ef4 when v(coe)={vdd/2} fall=4 td=19.5n
meas tran er5 when v(coe)={vdd/2} rise=5 td=19.5n
meas tran ef5 when v(coe)={vdd/2} fall=5 td=19.5n
meas tran er6 when v(coe)={vdd/2} rise=6 td=19.5n
meas tran ef6 when v(coe)={vdd/2} fall=6 td=19.5n
meas tran er7 when v(coe)={vdd/2} rise=7 td=19.5n
meas tran ef7 when v(coe)={vdd/2} fall=7 td=19.5n
meas tran er8 when v(coe)={vdd/2} rise=8 td=19.5n
meas tran ef8 when v(coe)={vdd/2} fall=8 td=19.5n
meas tran er9 when v(coe)={vdd/2} rise=9 td=19.5n
meas tran ef9 when v(coe)={vdd/2} fall=9 td=19.5n
meas tran er10 when v(coe)={vdd/2} rise=10 td=19.5n
meas tran ef10 when v(coe)={vdd/2} fall=10 td=19.5n
let shortest_high_ps = 1
let shortest_low_ps = 1
let h = ef1 - er1
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er2 - ef1
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef2 - er2
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er3 - ef2
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef3 - er3
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er4 - ef3
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef4 - er4
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er5 - ef4
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef5 - er5
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er6 - ef5
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef6 - er6
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er7 - ef6
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef7 - er7
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er8 - ef7
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef8 - er8
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er9 - ef8
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef9 - er9
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let l = er10 - ef9
let shortest_low_ps = (shortest_low_ps + l - abs(shortest_low_ps - l)) / 2
let h = ef10 - er10
let shortest_high_ps = (shortest_high_ps + h - abs(shortest_high_ps - h)) / 2
let shortest_high_ps = shortest_high_ps * 1e12
let shortest_low_ps = shortest_low_ps * 1e12

* power at 1200 mhz
meas tran ib avg i(vbuf) from=14n to=34n
let outbuf_power_mw = -ib * v(vdd)[0] * 1e3

print ring_mhz_n3 ring_mhz_n4 ring_mhz_n5 ring_mhz_n6 real_path_n3_rise_ps real_path_n3_fall_ps real_path_n4_rise_ps real_path_n4_fall_ps real_path_n5_rise_ps real_path_n5_fall_ps real_path_n6_rise_ps real_path_n6_fall_ps div_out_b_skew_n3_ps div_out_b_skew_n4_ps div_out_b_skew_n5_ps div_out_b_skew_n6_ps outbuf_delay_ps clk_ring_b_skew_ps clk_ring_duty_pct clk_out_duty_pct shortest_high_ps shortest_low_ps outbuf_power_mw
.endc
.end
