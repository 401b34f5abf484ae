* bias start-up, reference current and vmid

xdut vdd 0 en nbias_ring nbias_inj nbias_pd vmid bias

* slow supply ramp from zero, en toggled, then a fast ramp
vdd vdd 0 pwl(0 0 20u {vdd} 40u {vdd} 40.01u 0 45u 0 45.2u {vdd})
ven en 0 pwl(0 0 20u {vdd} 30u {vdd} 30.001u 0 34u 0 34.001u {vdd} 40u {vdd} 40.01u 0 45u 0 45.2u {vdd})

* ring tails, injector and detector dac as loads, each at a fixed drain voltage
vtail tail 0 0.5
xtail tail nbias_ring 0 0 sky130_fd_pr__nfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
vsense sense 0 0.9
xsense sense nbias_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinj inj 0 0.5
xinj inj nbias_inj 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpd pd 0 0.9
xpd pd nbias_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cmid vmid 0 2p

.control
tran 5n 50u
let isense = -i(vsense)*1e6
let itail = -i(vtail)*1e3
let ipd = -i(vpd)*1e6
let pbias = -i(vdd)*v(vdd)*1e3
meas tran iref_ua avg isense from=28u to=30u
meas tran ring_tails_ma avg itail from=28u to=30u
meas tran pd_copy_ua avg ipd from=28u to=30u
meas tran vmid_v avg v(vmid) from=28u to=30u
meas tran power_mw avg pbias from=28u to=30u
let target = 0.9*iref_ua
meas tran ramp_start_s trig at=0 targ isense val=$&target rise=1
meas tran off_ua avg isense from=33u to=34u
meas tran enable_start_s trig v(en) val=0.9 td=33u rise=1 targ isense val=$&target td=34u rise=1
meas tran enable_ua avg isense from=38u to=40u
meas tran fast_start_s trig at=45u targ isense val=$&target td=45u rise=1
meas tran fast_ua avg isense from=48u to=50u
wrdata bias.txt v(vdd) v(en) isense v(vmid) v(xdut.vn) v(xdut.kick)
.endc
.end
