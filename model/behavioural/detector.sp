.subckt detector vdd vss ref_pd ref_pd_b div div_b pd_en ipd_code1 ipd_code0 nbias_pd ipd
.param unit=1.5u idd=55u

.func hi(x, s) {0.5+0.5*tanh((x-0.5*s)/0.02)}
.func clip(x) {min(1, max(0, x))}

Bref a vss V=clip(0.5+v(ref_pd,ref_pd_b)/(2*v(vdd,vss)))
Bdiv b vss V=clip(0.5+v(div,div_b)/(2*v(vdd,vss)))
Bxor x vss V=v(a)+v(b)-2*v(a)*v(b)
Bamp amp vss V=hi(v(pd_en,vss), v(vdd,vss))*(3+2*hi(v(ipd_code1,vss), v(vdd,vss))+hi(v(ipd_code0,vss), v(vdd,vss)))*{unit}

* source while the inputs agree, sink while they differ; both fade at the rails
Bsource vdd ipd I=v(amp)*(1-v(x))*(1-exp(-max(0, v(vdd,ipd))/0.05))
Bsink ipd vss I=v(amp)*v(x)*(1-exp(-max(0, v(ipd,vss))/0.05))

Rleak ipd vss 1g

Bsupply vdd vss I={idd}
.ends detector
