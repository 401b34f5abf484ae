.subckt pulsegen vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b

* reference input, dc coupled
* gp follows ref_in at 0.3 of its swing around 3/4 vdd; gn sits at 3/4 vdd, raised by 1 % of the supply,
* which cancels the skew that the one-sided drive gives the two edges
xrin ref_in gp vss sky130_fd_pr__res_high_po w=0.35 l=17.9487 $ input divider, scales the pad swing to 0.55 v
xrtop vdd gp vss sky130_fd_pr__res_high_po w=0.35 l=8.9744 $ input divider, scales the pad swing to 0.55 v
xrbot gp vss vss sky130_fd_pr__res_high_po w=0.35 l=53.8462 $ input divider, scales the pad swing to 0.55 v
xrgt vdd gn vss sky130_fd_pr__res_high_po w=0.35 l=14.17 $ reference divider, 0.76 of the supply
xrgb gn vss vss sky130_fd_pr__res_high_po w=0.35 l=44.8718 $ reference divider, 0.76 of the supply
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds the reference gate against the pair's kick
xrref vdd nd vss sky130_fd_pr__res_high_po w=0.35 l=70 $ tail reference, about 20 ua
xmdiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reference
xmia an gp tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmib ap gn tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmtail1 tail1 nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference
xrla vdd an vss sky130_fd_pr__res_high_po w=0.35 l=18 $ load, 0.7 v swing
xrlb vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=18 $ load, 0.7 v swing
* the second pair is driven from both sides, so the two lines below start as mirror images
xmsa on ap tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xmsb op an tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xmtail2 tail2 nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference
xrlc vdd on vss sky130_fd_pr__res_high_po w=0.35 l=37 $ load, swing near 1.2 v
xrld vdd op vss sky130_fd_pr__res_high_po w=0.35 l=37 $ load, swing near 1.2 v

* two mirror-image lines: b follows ref_in, a is its complement; taps 1 to 9
xma1p a1 op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to the pair's output levels
xma1n a1 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed to the pair's output levels
xmb1p b1 on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to the pair's output levels
xmb1n b1 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed to the pair's output levels
xma2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb3p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma4p a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma4n a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb4p b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb4n b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma5p a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma5n a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb5p b5 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb5n b5 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma6p a6 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma6n a6 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb6p b6 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb6n b6 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma7p a7 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma7n a7 a6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb7p b7 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb7n b7 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma8p a8 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma8n a8 a7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb8p b8 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb8n b8 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xma9p a9 a8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xma9n a9 a8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width
xmb9p b9 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line stage, sets the pulse width
xmb9n b9 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line stage, sets the pulse width

* pulse and pulse_b
xmxpp1 xp a1 xp_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse xor
xmxpp2 xp_p1 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse xor
xmxpp3 xp b1 xp_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse xor
xmxpp4 xp_p2 a9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse xor
xmxpn1 xp b1 xp_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse xor
xmxpn2 xp_n1 b9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse xor
xmxpn3 xp a1 xp_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse xor
xmxpn4 xp_n2 a9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse xor
xmxnp1 xn a1 xn_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse_b xnor
xmxnp2 xn_p1 a9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse_b xnor
xmxnp3 xn b1 xn_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse_b xnor
xmxnp4 xn_p2 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse_b xnor
xmxnn1 xn b1 xn_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse_b xnor
xmxnn2 xn_n1 a9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse_b xnor
xmxnn3 xn a1 xn_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse_b xnor
xmxnn4 xn_n2 b9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse_b xnor
xmpo1p po_b xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer
xmpo1n po_b xp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
xmpo2p pulse po_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both injectors
xmpo2n pulse po_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both injectors
xmpn1p pn_b xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer
xmpn1n pn_b xn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
xmpn2p pulse_b pn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both injectors
xmpn2n pulse_b pn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both injectors

* pulse_rise = ref and not delayed ref; the dummy loads the other line's taps alike
xmrpa pr_s a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmrpb pr_x b9 pr_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmrna pr_x a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xmrnb pr_x b9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xmrdpa prd_s b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy nor, balances the line loads
xmrdpb prd_x a9 prd_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy nor, balances the line loads
xmrdna prd_x b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy nor, balances the line loads
xmrdnb prd_x a9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy nor, balances the line loads
xmpr1p pr_b pr_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer
xmpr1n pr_b pr_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output buffer
xmpr2p pulse_rise pr_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's restart input
xmpr2n pulse_rise pr_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the divider's restart input

* ref_clk
xmrc1p rc_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small tap off line b
xmrc1n rc_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small tap off line b
xmrcdp rcd_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, balances the line loads
xmrcdn rcd_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, balances the line loads
xmrc2p ref_clk rc_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic clock input
xmrc2n ref_clk rc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic clock input

* reference replica: from the half tap, which marks the pulse centre, through copies of the
* pulse xor, outbuf and the divider's output path
xmrxp1 rx a5 rx_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the pulse xor
xmrxp2 rx_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the pulse xor
xmrxn1 rx a5 rx_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the pulse xor
xmrxn2 rx_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the pulse xor
xmryp1 ry b5 ry_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the pulse xor
xmryp2 ry_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the pulse xor
xmryn1 ry b5 ry_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the pulse xor
xmryn2 ry_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the pulse xor
xmrx1p rxm rx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pulse buffer
xmrx1n rxm rx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the pulse buffer
xmry1p rym ry vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pulse buffer
xmry1n rym ry vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the pulse buffer
xmrx2p rxb rxm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pulse driver
xmrx2n rxb rxm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the pulse driver
xmry2p ryb rym vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pulse driver
xmry2n ryb rym vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the pulse driver
xcrx rxb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of the injector's load on pulse
xcry ryb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of the injector's load on pulse_b
crwx rxb vss 15f $ wire estimate, as pulse
crwy ryb vss 15f $ wire estimate, as pulse_b
* ring stand-in: each side through a divider to stage c's levels
xrra rxb rinp vss sky130_fd_pr__res_high_po w=0.35 l=10.8 $ brings the copy to stage c's levels
xrrb vdd rinp vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ brings the copy to stage c's levels
xrrc rinp vss vss sky130_fd_pr__res_high_po w=0.35 l=47 $ brings the copy to stage c's levels
xrsa ryb rinn vss sky130_fd_pr__res_high_po w=0.35 l=10.8 $ brings the copy to stage c's levels
xrsb vdd rinn vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ brings the copy to stage c's levels
xrsc rinn vss vss sky130_fd_pr__res_high_po w=0.35 l=47 $ brings the copy to stage c's levels
xrorref vdd ronb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ reference, about 30 ua, outbuf copy
xmroref ronb ronb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference mirror, long for matching, outbuf copy
xmro1a ros1n rinp rot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset, outbuf copy
xmro1b ros1p rinn rot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset, outbuf copy
xmro1t rot1 ronb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference, outbuf copy
xror1c vdd roc1 vss sky130_fd_pr__res_high_po w=0.7 l=7 $ common load, sets the second pair's input level, outbuf copy
xror1a roc1 ros1n vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing, outbuf copy
xror1b roc1 ros1p vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing, outbuf copy
xmro2a ros2n ros1p rot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair, outbuf copy
xmro2b ros2p ros1n rot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair, outbuf copy
xmro2t rot2 ronb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, 5x the reference, fast edges into the inverters, outbuf copy
xror2c vdd roc2 vss sky130_fd_pr__res_high_po w=0.7 l=10 $ common load, centres the swing on the inverter threshold, outbuf copy
xror2a roc2 ros2n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing, outbuf copy
xror2b roc2 ros2p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing, outbuf copy
xmroi1ap roc1n ros2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level, outbuf copy
xmroi1an roc1n ros2p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level, outbuf copy
xmroi1bp roc1p ros2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level, outbuf copy
xmroi1bn roc1p ros2n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level, outbuf copy
xmroi2ap roc2p roc1n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages, outbuf copy
xmroi2an roc2p roc1n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages, outbuf copy
xmroi2bp roc2n roc1p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages, outbuf copy
xmroi2bn roc2n roc1p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages, outbuf copy
xmrotap roc2n roc2p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters, outbuf copy
xmrotan roc2n roc2p vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters, outbuf copy
xmrotbp roc2p roc2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters, outbuf copy
xmrotbn roc2p roc2n vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters, outbuf copy
xmrodap rclk roc2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select, outbuf copy
xmrodan rclk roc2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select, outbuf copy
xmrodbp rclkb roc2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select, outbuf copy
xmrodbn rclkb roc2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select, outbuf copy
crwa rclk vss 8f $ wire estimate, as clk_ring
crwb rclkb vss 8f $ wire estimate, as clk_ring_b
xmrsan rma vdd rclk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's clock select
xmrsap rma vss rclk vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's clock select
xmrdan rmda vss rclk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's unselected clock input
xmrdap rmda vdd rclk vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's unselected clock input
xmrbap rmba rma vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's first clock buffer
xmrban rmba rma vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's first clock buffer
xmrta rtra vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's trim switch, off as for n = 3 and 4
xcrta rmba rtra sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ copy of the divider's trim load
xmrqap rcka rmba vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's output flop clock buffer
xmrqan rcka rmba vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's output flop clock buffer
xmrcap rcca rmba vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the counter clock buffer, as load
xmrcan rcca rmba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the counter clock buffer, as load
xmrsbn rmb vdd rclkb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's clock select
xmrsbp rmb vss rclkb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's clock select
xmrdbn rmdb vss rclkb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's unselected clock input
xmrdbp rmdb vdd rclkb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's unselected clock input
xmrbbp rmbb rmb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's first clock buffer
xmrbbn rmbb rmb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's first clock buffer
xmrtb rtrb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's trim switch, off as for n = 3 and 4
xcrtb rmbb rtrb sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ copy of the divider's trim load
xmrqbp rckb rmbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's output flop clock buffer
xmrqbn rckb rmbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's output flop clock buffer
xmrcbp rccb rmbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the counter clock buffer, as load
xmrcbn rccb rmbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the counter clock buffer, as load
* output flop copies: the a halves set at the rising-edge centre, the b halves clear at the falling-edge
* centre, each through the same devices as in the divider; a and b share their output node
xmrfa1 rfa_n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfa2 rfa_x rcka rfa_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfa3 rfa_x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfa4 rfa_y rcka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfa5 rfa_y rfa_x rfa_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfa6 rfa_n2 rcka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfa7 rq rfa_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfa8 rq rcka rfa_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfa9 rfa_n3 rfa_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfb1 rfb_n1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfb2 rfb_x rckb rfb_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfb3 rfb_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfb4 rfb_y rckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfb5 rfb_y rfb_x rfb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfb6 rfb_n2 rckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfb7 rq rfb_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrfb8 rq rckb rfb_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrfb9 rfb_n3 rfb_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrgb1 rgb_n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrgb2 rgb_x rckb rgb_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrgb3 rgb_x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrgb4 rgb_y rckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrgb5 rgb_y rgb_x rgb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrgb6 rgb_n2 rckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrgb7 rqt rgb_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrgb8 rqt rckb rgb_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrgb9 rgb_n3 rgb_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrga1 rga_n1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrga2 rga_x rcka rga_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrga3 rga_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrga4 rga_y rcka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrga5 rga_y rga_x rga_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrga6 rga_n2 rcka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrga7 rqt rga_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmrga8 rqt rcka rga_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrga9 rga_n3 rga_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmrpup rpu rq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output predriver, copy of the divider's
xmrpun rpu rq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output predriver, copy of the divider's
xmrpvp rpub rqt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output predriver, copy of the divider's
xmrpvn rpub rqt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output predriver, copy of the divider's
xmrptap rpub rpu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tie, as strong as the predrivers, copy of the divider's
xmrptan rpub rpu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tie, as strong as the predrivers, copy of the divider's
xmrptbp rpu rpub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tie, as strong as the predrivers, copy of the divider's
xmrptbn rpu rpub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tie, as strong as the predrivers, copy of the divider's
xmrpotp ref_pd rpub vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's gates, copy of the divider's
xmrpotn ref_pd rpub vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the detector's gates, copy of the divider's
xmrpobp ref_pd_b rpu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's gates, copy of the divider's
xmrpobn ref_pd_b rpu vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the detector's gates, copy of the divider's
.ends pulsegen
