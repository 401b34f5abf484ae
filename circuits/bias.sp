.subckt bias vdd vss en nbias_ring nbias_inj nbias_pd vmid

* enable
xmpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* beta multiplier
xmp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for headroom at 1.71 v
xmp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches mp1
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, strong inversion at 20 ua
xmn2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four times mn1, sets the gm ratio
xrs vs vss vss sky130_fd_pr__res_high_po w=1 l=12 $ sets the reference current

* start-up
xmpk kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long and narrow
xmnk kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several times the pull-up once running
xmnkoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the kick off while disabled
xmnkick vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ kick, limited to tens of ua

* disable
xmpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates high
xmnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the nmos gate low

* output lines
xmpring nbias_ring vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 ua, mp1 copy
xmnring nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring tail reference, 10 ua/um at l=0.5
xmnringoff nbias_ring enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharge while disabled
xmpinj nbias_inj vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua, half of mp1
xmninj nbias_inj nbias_inj vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector reference, 10 ua/um at l=0.5
xmninjoff nbias_inj enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharge while disabled
xmppd nbias_pd vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua, quarter of mp1
xmnpd nbias_pd nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector reference, 1.25 ua/um at l=1
xmnpdoff nbias_pd enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharge while disabled

* vmid, a pmos vsg multiplier that follows the ring's pmos threshold, temperature and supply, so that
* the band search finds every output at vmid at every corner
xmpmid vmid gmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at about 4 ua/um: its threshold and temperature slope move vmid as the ring's bands move
xrmidtop vdd gmid vss sky130_fd_pr__res_high_po w=0.35 l=129 $ about 120 kohm, a quarter of the sink's current
xrmidbottom gmid vmid vss sky130_fd_pr__res_high_po w=0.35 l=26 $ a fifth of xrmidtop, so vdd - vmid is 1.2 vsg; the ratio balances the slow corner's top band against the fast corner's bottom band, with room for 10 % of drift at ss and -40 c
xmnmid vmid nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ua sink, a copy of the ring tail reference; off with the bias, when vmid rises to vdd

.ends bias
