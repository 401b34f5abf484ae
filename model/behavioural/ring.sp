.subckt ring vdd vss vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b nbias_ring nbias_inj outp outn
.param fmax=1.7e9 step=0.04409 kv=0.4 vnominal=0.9 range_unit=0.00625
.param width=300p spacing=5n tau_inj=10p tau_pull=400p vcm=1.2 swing=0.6 idd=1.78m idd_inj=28u

.func hi(x, s) {0.5+0.5*tanh((x-0.5*s)/0.02)}
.func sinc(x) {sin(x)/x}

* codes
Bband band vss V=32*hi(v(band5,vss),v(vdd,vss))+16*hi(v(band4,vss),v(vdd,vss))+8*hi(v(band3,vss),v(vdd,vss))
+ +4*hi(v(band2,vss),v(vdd,vss))+2*hi(v(band1,vss),v(vdd,vss))+hi(v(band0,vss),v(vdd,vss))
Bstrength strength vss V=hi(v(inj_en,vss),v(vdd,vss))*(4*hi(v(strength2,vss),v(vdd,vss))
+ +2*hi(v(strength1,vss),v(vdd,vss))+hi(v(strength0,vss),v(vdd,vss)))

* free-running frequency in GHz: capacitive bank, loads on vctrl
Bfree free vss V=1e-9*{fmax}/(1+{step}*v(band))*max(0.3, 1-{kv}*(v(vctrl,vss)-{vnominal}))

* injected pulse, delayed by the injector
Bpin pin vss V=min(1, max(0, 0.5+v(pulse,pulse_b)/(2*v(vdd,vss))))
Rpin pin pinj 1k
Cpin pinj vss {tau_inj/1k}

* phase pull, scaled so that a 300 ps pulse every 5 ns gives range_unit per strength step; two
* poles spread each pull over about a ring period, as the stages do, so the phase does not jump
Bpull pull_a vss V=v(pinj)*v(phase)
Rpull_a pull_a pull_b 1k
Cpull_a pull_b vss {tau_pull/1k}
Rpull_b pull_b pull 1k
Cpull_b pull vss {tau_pull/1k}
Bcontrol control vss V=v(free)*(1-{range_unit}*v(strength)*{spacing/width}*v(pull)
+ /sinc(pi*v(free)*1e9*{width}))
Aosc %vd(control vss) %vd(phase vss) oscillator
.model oscillator sine(cntl_array=[0 1] freq_array=[0 1e9] out_low=-1 out_high=1)

Boutp outp vss V={vcm}+0.5*{swing}*v(phase)
Boutn outn vss V={vcm}-0.5*{swing}*v(phase)

Bsupply vdd vss I={idd}+{idd_inj}*v(strength)
.ends ring
