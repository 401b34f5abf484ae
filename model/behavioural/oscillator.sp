.subckt oscillator vdd vss vctrl ref_pd ref_pd_b div_out div_out_b phase
.param ftarget=1.2e9 vtarget=0.9 gain=-4e8 curvature=0 lock=30e6 fref=100e6 first=10n
.param pd_delay=700p pd_high=5n div_delay=3n div_high=5n edge=60p

* ring phase against the centred injection point, in ring cycles (1 V a cycle, positive early); it
* drifts by the free-running error and injection pulls it back, Adler's equation averaged over the
* pulses, so the step size is set by the detector's edges and not by the ring
.func error(v) {gain*(v-vtarget)+curvature*(v-vtarget)*(v-vtarget)}
Bphase vss phase I=1n*(error(v(vctrl,vss))-lock*sin(2*pi*v(phase,vss)))
Cphase phase vss 1n
Rphase phase vss 1t

* square wave rising where its cycle count u is whole, high for a share duty of the cycle
.func square(u, duty) {0.5+0.5*tanh((cos(2*pi*(u-duty/2))-cos(pi*duty))/(2*pi*sin(pi*duty)*fref*edge/1.4))}

* replica path: the reference's rising edge plus the measured delay to ref_pd
Bref_pd pd_a vss V=v(vdd,vss)*square(fref*(time-first-pd_delay), pd_high*fref)
Bref_pd_b pd_b vss V=v(vdd,vss)*(1-square(fref*(time-first-pd_delay), pd_high*fref))
Rref_pd pd_a ref_pd 500
Rref_pd_b pd_b ref_pd_b 500

* divider restarted on every rising-edge pulse: its output follows the ring's offset from the
* centred point, folded into one ring period, so a slip moves it by a whole period
.func offset(p) {(p-floor(p+0.5))*fref/ftarget}
Bdiv div_a vss V=v(vdd,vss)*square(fref*(time-first-div_delay)+offset(v(phase,vss)), div_high*fref)
Bdiv_b div_b vss V=v(vdd,vss)*(1-square(fref*(time-first-div_delay)+offset(v(phase,vss)), div_high*fref))
Rdiv div_a div_out 500
Rdiv_b div_b div_out_b 500
.ends oscillator
