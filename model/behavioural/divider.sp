.subckt divider vdd vss clk_ring clk_ring_b pulse_rise ratio1 ratio0 div_sync div_out div_out_b slip
.param width=300p centred=305p delay=210p spacing=5n guard=50p tau_out=20p idd=444u

.func soft(x) {0.5+0.5*tanh((x-0.5)/0.1)}
.func sharp(x) {0.5+0.5*tanh((x-0.5)/0.02)}

* restart instants after the rising edge of pulse_rise: halfway between counted edges around the centred point
.param odd={width/2+centred+delay}
.param even6={odd+spacing/12}
.param even4={odd+spacing/8}

* clock to output delay of the flops, ahead of everything clocked
Bck1 ck1a vss V=soft(v(clk_ring,vss)/v(vdd,vss))
Rck1 ck1a ck1 1k
Cck1 ck1 vss {delay/2.07/1k}
Bck2 ck2a vss V=soft(v(ck1,vss))
Rck2 ck2a ck2 1k
Cck2 ck2 vss {delay/2.07/1k}
Bck3 ck3a vss V=soft(v(ck2,vss))
Rck3 ck3a ck_a 1k
Cck3 ck_a vss {delay/2.07/1k}
Bckb1 ckb1a vss V=soft(v(clk_ring_b,vss)/v(vdd,vss))
Rckb1 ckb1a ckb1 1k
Cckb1 ckb1 vss {delay/2.07/1k}
Bckb2 ckb2a vss V=soft(v(ckb1,vss))
Rckb2 ckb2a ckb2 1k
Cckb2 ckb2 vss {delay/2.07/1k}
Bckb3 ckb3a vss V=soft(v(ckb2,vss))
Rckb3 ckb3a ckb_a 1k
Cckb3 ckb_a vss {delay/2.07/1k}
Bpr pr_a vss V=v(pulse_rise,vss)/v(vdd,vss)
Br1 r1_a vss V=v(ratio1,vss)/v(vdd,vss)
Br0 r0_a vss V=v(ratio0,vss)/v(vdd,vss)
Bsync sync_a vss V=v(div_sync,vss)/v(vdd,vss)
Ain [%vd(ck_a vss) %vd(ckb_a vss) %vd(pr_a vss) %vd(r1_a vss) %vd(r0_a vss) %vd(sync_a vss)]
+ [ck ckb pr r1 r0 sync] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* counted clock: clk_ring for even ratios, clk_ring_b for odd
Amux [ck ckb r0] count_clock mux
.model mux d_lut(table_values="00110101" rise_delay=5p fall_delay=5p input_load=1e-15)

* restart window, guard wide, ending at the restart instant
Aodd_a pr odd_a delay_odd_a
.model delay_odd_a d_buffer(rise_delay={odd-guard} fall_delay={odd-guard} input_load=1e-15)
Aodd_b pr odd_b delay_odd_b
.model delay_odd_b d_buffer(rise_delay={odd} fall_delay={odd} input_load=1e-15)
Asix_a pr six_a delay_six_a
.model delay_six_a d_buffer(rise_delay={even6-guard} fall_delay={even6-guard} input_load=1e-15)
Asix_b pr six_b delay_six_b
.model delay_six_b d_buffer(rise_delay={even6} fall_delay={even6} input_load=1e-15)
Afour_a pr four_a delay_four_a
.model delay_four_a d_buffer(rise_delay={even4-guard} fall_delay={even4-guard} input_load=1e-15)
Afour_b pr four_b delay_four_b
.model delay_four_b d_buffer(rise_delay={even4} fall_delay={even4} input_load=1e-15)
Awin_odd [odd_a odd_b] win_odd window
Awin_six [six_a six_b] win_six window
Awin_four [four_a four_b] win_four window
.model window d_lut(table_values="0100" rise_delay=1p fall_delay=1p input_load=1e-15)
Agate [win_odd win_six win_four r0 r1 sync] restart gate
.model gate d_lut(table_values="0000000000000000000000000000000001010101000011110101010100110011"
+ rise_delay=1p fall_delay=1p input_load=1e-15)

* divide-by-N count with its restart value, then divide by two
Aload [restart r0 r1] [set0 set1 set2 reset0 reset1 reset2] load
.model load d_genlut(table_values="010000010001010100000000000101000100000001010101"
+ rise_delay=[1p] fall_delay=[1p] input_load=[1e-15])
Anext [c0 c1 c2 r0 r1] [n0 n1 n2 wrap] next
.model next d_genlut(table_values="10000000101000001010000010101000010000000110000001100000011000000000000000000000000100000001100000111111000111110000111100000111"
+ rise_delay=[5p] fall_delay=[5p] input_load=[1e-15])
Ac0 n0 count_clock set0 reset0 c0 c0b flop
Ac1 n1 count_clock set1 reset1 c1 c1b flop
Ac2 n2 count_clock set2 reset2 c2 c2b flop
Atoggle [half wrap] toggle toggle_gate
.model toggle_gate d_lut(table_values="0110" rise_delay=5p fall_delay=5p input_load=1e-15)
Ahalf toggle count_clock zero restart half half_b flop
.model flop d_dff(clk_delay=20p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
Azero zero tie_low
.model tie_low d_pulldown(load=1e-15)

* slip: the count was not at its restart value when the restart came
Acheck [c0 c1 c2 half r0 r1] mismatch check
.model check d_lut(table_values="1011111111111111110111111111111111011111111111111110111111111111"
+ rise_delay=1p fall_delay=1p input_load=1e-15)
Aslip mismatch restart zero zero slip_d slip_db flop

* the output edge is taken from the analog clock: the next state, held while the clock is high,
* is passed while the clock is high, so the bridges' sampling does not move div_out
Aclock_low count_clock count_clock_low inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
Anext_state toggle count_clock_low zero restart next_half next_half_b hold
.model hold d_dlatch(data_delay=1p enable_delay=1p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0
+ data_load=1e-15 enable_load=1e-15 set_load=1e-15 reset_load=1e-15)
Aout [half next_half slip_d] [%vd(half_a vss) %vd(next_a vss) %vd(slip_a vss)] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p input_load=1e-15)
Bcount count_a vss V=sharp(v(r0_a,vss))*sharp(v(ck_a,vss))+(1-sharp(v(r0_a,vss)))*sharp(v(ckb_a,vss))
Bstate state vss V=v(count_a,vss)*v(next_a,vss)+(1-v(count_a,vss))*v(half_a,vss)
Rstate state state_rc 1k
Cstate state_rc vss {tau_out/1k}
Bdiv div_out vss V=v(vdd,vss)*v(state_rc)
Bdiv_b div_out_b vss V=v(vdd,vss)*(1-v(state_rc))
Bslip slip vss V=v(vdd,vss)*v(slip_a,vss)

Bsupply vdd vss I={idd}
.ends divider
