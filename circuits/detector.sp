.subckt detector vdd vss ref_pd ref_pd_b div div_b pd_en ipd_code1 ipd_code0 nbias_pd ipd
.param unit_w=2

* gilbert cell, reference on the lower pair
xm1a u1a ref_pd t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, light load on the inputs
xm1b u1b ref_pd_b t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm1c pp div u1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm1d qq div_b u1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm1e qq div u1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm1f pp div_b u1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* gilbert cell, divider on the lower pair
xm2a u2a div t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm2b u2b div_b t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm2c pp ref_pd u2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm2d qq ref_pd_b u2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm2e qq ref_pd u2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xm2f pp ref_pd_b u2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* tail dac, half of i_pd in each cell
xmbase1 t1 nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={1.5*unit_w} l=1 ad={1.5*unit_w*0.29} as={1.5*unit_w*0.29} pd={2*(1.5*unit_w+0.29)} ps={2*(1.5*unit_w+0.29)} $ three half units
xmsw1a t1 ipd_code0 d1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
xmbit1a d1a nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={0.5*unit_w} l=1 ad={0.5*unit_w*0.29} as={0.5*unit_w*0.29} pd={2*(0.5*unit_w+0.29)} ps={2*(0.5*unit_w+0.29)} $ one half unit
xmsw1b t1 ipd_code1 d1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
xmbit1b d1b nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)} $ two half units
xmbase2 t2 nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={1.5*unit_w} l=1 ad={1.5*unit_w*0.29} as={1.5*unit_w*0.29} pd={2*(1.5*unit_w+0.29)} ps={2*(1.5*unit_w+0.29)} $ three half units
xmsw2a t2 ipd_code0 d2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
xmbit2a d2a nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={0.5*unit_w} l=1 ad={0.5*unit_w*0.29} as={0.5*unit_w*0.29} pd={2*(0.5*unit_w+0.29)} ps={2*(0.5*unit_w+0.29)} $ one half unit
xmsw2b t2 ipd_code1 d2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
xmbit2b d2b nbias_pd vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)} $ two half units

* bypass while disabled
* the tails feed the cascodes directly, so the mirror keeps its working point even while
* the inputs stand still or are not complementary
xmby1 pp enb t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, so that its charge at enable is small
xmby2 qq enb t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches mby1

* cascodes, so that the cells see the same drains whatever ipd is
xmcp a vk pp vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low drop, long for a high output resistance
xmcq o2 vk qq vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches mcp
xmkp vk pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 6 ua, keeps vk stiff against the cells' edges
xmbp pp nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=10 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ bleed keeps the idle cascode on, long for matching
xmbq qq nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=10 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ matches mbp
xmk1 vk vk vx vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode replica at about the same current density
xmk2 vx vk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ in triode, sets the cells' drains about 0.25 v up

* output mirror
xmra a g vdd vdd sky130_fd_pr__pfet_01v8 w=16.7 l=5 ad=4.843 as=4.843 pd=34.0 ps=34.0 $ area for about 0.6 % matching, saturated at 1.4 v out and 1.71 v supply; scaled with the dac so that g stays near 0.5 v
xmrb o2 g vdd vdd sky130_fd_pr__pfet_01v8 w=16.7 l=5 ad=4.843 as=4.843 pd=34.0 ps=34.0 $ matches mra
xcai a ipd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pf to the output, holds the ripple on a near that on ipd and damps the equaliser

* output switch
* while disabled the output half of the mirror and the q current are turned into a, so
* the mirror keeps its working point and the output carries no current
xmeninv enb pd_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmeninvn enb pd_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xmton o2 pd_en ipd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance across 0.4 to 1.4 v
xmtop o2 enb ipd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low resistance across 0.4 to 1.4 v
xmtfn o2 enb a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the output switch
xmtfp o2 pd_en a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the output switch

* equaliser, nmos pair
xmna pd1 a tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for inputs up to 1.4 v
xmnb pd2 ipd tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mna
xmnt tn nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about 1 ua

* equaliser, pmos pair
xmpa nd1 a tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for inputs down to 0.4 v
xmpb nd2 ipd tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mpa
xmpt tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 ua, more than the nmos pair for even gain at low inputs
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for mpt
xmnpbias pbias nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about 1 ua

* equaliser, folded loads summed at o
xmpd1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, headroom for the nmos pair
xmpd1m o pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources mna plus mpb into o
xmpd2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xmpd2m nd1 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies mnb into nd1
xmnd1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, headroom for the pmos pair
xmnd1m o nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks mpa plus mnb from o
xmnd2 nd2 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xmnd2m pd1 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies mpb into pd1

* slow trim of the working point
* a copy of the equaliser's output current is integrated on ci, and the integral sets the far
* end of rp through two followers, so that the fast path needs no standing error; o rests at
* vi - vgs + vsg, which follows the supply and temperature as the mirror gate needs, with vi
* 1.05 to 1.64 v over 1.71 to 1.89 v and -40 to 125 c, close to o, so that the copies see
* about the drain voltage of the devices that they copy
xmpd1i vi pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of mpd1m for the integrator
xmnd1i vi nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of mnd1m for the integrator
xci vi vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ about 2.3 pf, keeps the trim well below the fast path and its tail after a 1 v output step small
xmvs vdd vi vy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, vy = vi - vgs
xmvss vy nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2.5 ua
xmvr1 vr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 4 ua, the follower's current, saturated up to vdd - 0.4 v
xmvrf vss vy vr vr sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, vr = vy + vsg; own well against the body effect

* gate driver
xrp o vr vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 6 kohm, the equaliser's proportional gain
xmf vdd o g vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower, keeps the pole at g above the loop
xmfs g nbias_pd vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 30 ua, for the larger mirror gate

.ends detector
