.subckt pulsegen vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b nbias_inj
.param tau=71p tau_xor=20p replica=534p idd=278u

.func soft(x) {0.5+0.5*tanh((x-0.5)/0.1)}
.func sharp(x) {0.5+0.5*tanh((x-0.5)/0.04)}

* reference buffer
Bin in0 vss V=sharp(v(ref_in,vss)/v(vdd,vss))
Rin in0 buf 1k
Cin buf vss {tau/1k}

* delay line in two equal halves of three stages
Bd1 d1a vss V=sharp(v(buf,vss))
Rd1 d1a d1 1k
Cd1 d1 vss {tau/1k}
Bd2 d2a vss V=sharp(v(d1,vss))
Rd2 d2a d2 1k
Cd2 d2 vss {tau/1k}
Bd3 d3a vss V=sharp(v(d2,vss))
Rd3 d3a half 1k
Cd3 half vss {tau/1k}
Bd4 d4a vss V=sharp(v(half,vss))
Rd4 d4a d4 1k
Cd4 d4 vss {tau/1k}
Bd5 d5a vss V=sharp(v(d4,vss))
Rd5 d5a d5 1k
Cd5 d5 vss {tau/1k}
Bd6 d6a vss V=sharp(v(d5,vss))
Rd6 d6a full 1k
Cd6 full vss {tau/1k}

* both-edge pulse and rising-edge pulse
Bx xa vss V=sharp(v(buf,vss))+sharp(v(full,vss))-2*sharp(v(buf,vss))*sharp(v(full,vss))
Rx xa x 1k
Cx x vss {tau_xor/1k}
Br ra vss V=sharp(v(buf,vss))*(1-sharp(v(full,vss)))
Rr ra rise 1k
Cr rise vss {tau_xor/1k}

* replica path from the half tap: the delay of xor, outbuf and divider flop
Breplica1 replica1a vss V=soft(v(half,vss))
Rreplica1 replica1a replica1 1k
Creplica1 replica1 vss {replica/4.14/1k}
Breplica2 replica2a vss V=soft(v(replica1,vss))
Rreplica2 replica2a replica2 1k
Creplica2 replica2 vss {replica/4.14/1k}
Breplica3 replica3a vss V=soft(v(replica2,vss))
Rreplica3 replica3a replica3 1k
Creplica3 replica3 vss {replica/4.14/1k}
Breplica4 replica4a vss V=soft(v(replica3,vss))
Rreplica4 replica4a replica4 1k
Creplica4 replica4 vss {replica/4.14/1k}
Breplica5 replica5a vss V=soft(v(replica4,vss))
Rreplica5 replica5a replica5 1k
Creplica5 replica5 vss {replica/4.14/1k}
Breplica6 replica6a vss V=soft(v(replica5,vss))
Rreplica6 replica6a pc 1k
Creplica6 pc vss {replica/4.14/1k}
Bp2 pd vss V=sharp(v(pc,vss))
Rp2 pd pdr2 1k
Cp2 pdr2 vss {tau_xor/1k}

Bpulse pulse vss V=v(vdd,vss)*v(x,vss)
Bpulse_b pulse_b vss V=v(vdd,vss)*(1-v(x,vss))
Bpulse_rise pulse_rise vss V=v(vdd,vss)*v(rise,vss)
Bref_clk ref_clk vss V=v(vdd,vss)*v(buf,vss)
Bref_pd ref_pd vss V=v(vdd,vss)*v(pdr2,vss)
Bref_pd_b ref_pd_b vss V=v(vdd,vss)*(1-v(pdr2,vss))

Bsupply vdd vss I={idd}
.ends pulsegen
