.subckt bias vdd vss en nbias_ring nbias_inj nbias_pd vmid
* gate voltages of the transistor bias's mirrors at the typical corner
.param vring=0.825 vinj=0.838 vpd=0.734 idd=167u

Bon on vss V=0.5+0.5*tanh((v(en,vss)-0.5*v(vdd,vss))/0.02)

Bring ring_int vss V=v(on)*{vring}
Rring ring_int nbias_ring 10k
Binj inj_int vss V=v(on)*{vinj}
Rinj inj_int nbias_inj 10k
Bpd pd_int vss V=v(on)*{vpd}
Rpd pd_int nbias_pd 10k

* vmid follows half the supply once enabled
Bmid mid_int vss V=v(on)*0.5*v(vdd,vss)
Rmid mid_int vmid 2k

Bsupply vdd vss I=v(on)*{idd}
.ends bias
