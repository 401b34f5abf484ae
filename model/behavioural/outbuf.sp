.subckt outbuf vdd vss inp inn clk_en clk_ring clk_ring_b clk_out
.param tau=40p delay=245p rout=100 idd=667u

.func soft(x) {0.5+0.5*tanh((x-0.5)/0.1)}
.func sharp(x) {0.5+0.5*tanh((x-0.5)/0.04)}

* differential to single-ended, then one buffer stage; 1 mV of offset keeps the operating point,
* where the ring has not started, off the bridges' threshold
Bdiff d1 vss V=0.5+0.5*tanh((v(inp,inn)+1m)/0.01)
Rdiff d1 d2 1k
Cdiff d2 vss {tau/1k}
Bline1 line1a vss V=soft(v(d2,vss))
Rline1 line1a line1 1k
Cline1 line1 vss {delay/2.76/1k}
Bline2 line2a vss V=soft(v(line1,vss))
Rline2 line2a line2 1k
Cline2 line2 vss {delay/2.76/1k}
Bline3 line3a vss V=soft(v(line2,vss))
Rline3 line3a line3 1k
Cline3 line3 vss {delay/2.76/1k}
Bline4 line4a vss V=soft(v(line3,vss))
Rline4 line4a l3 1k
Cline4 l3 vss {delay/2.76/1k}
Bbuf b1 vss V=sharp(v(l3,vss))
Rbuf b1 clock 1k
Cbuf clock vss {tau/1k}

Bclk_ring clk_ring vss V=v(vdd,vss)*v(clock,vss)
Bclk_ring_b clk_ring_b vss V=v(vdd,vss)*(1-v(clock,vss))

* enable latched while the clock is low, so clk_out never gets a short pulse
Bnorm enable_in vss V=v(clk_en,vss)/v(vdd,vss)
Bclock_low clock_low vss V=1-v(clock,vss)
Abridge [%vd(enable_in vss) %vd(clock_low vss)] [enable_d open_d] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Alatch enable_d open_d null null enable_q enable_qb latch
.model latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=1)
Aout [enable_q] [%vd(enable_a vss)] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p input_load=1e-15)

Bout out_int vss V=v(vdd,vss)*v(clock,vss)*v(enable_a,vss)
Rout out_int clk_out {rout}

Bsupply vdd vss I={idd}
.ends outbuf
