.subckt pulsegen vdd vss ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b nbias_inj

* reference input, dc coupled
* gp follows ref_in at 0.3 of its swing around 3/4 vdd; gn sits at 3/4 vdd, where the rising- and
* falling-edge pulse centres come within 0.8 to 1.3 ps of each other at the three corners
xrinput_series ref_in gp vss sky130_fd_pr__res_high_po w=0.35 l=17.9487 $ input divider, scales the pad swing to 0.55 v
xrinput_top vdd gp vss sky130_fd_pr__res_high_po w=0.35 l=8.9744 $ input divider, scales the pad swing to 0.55 v
xrinput_bottom gp vss vss sky130_fd_pr__res_high_po w=0.35 l=53.8462 $ input divider, scales the pad swing to 0.55 v
xrgate_top vdd gn vss sky130_fd_pr__res_high_po w=0.35 l=14.9 $ reference divider, 0.751 of the supply
xrgate_bottom gn vss vss sky130_fd_pr__res_high_po w=0.35 l=44.8718 $ reference divider, 0.751 of the supply
xcgate gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds the reference gate against the pair's kick
xrreference vdd nd vss sky130_fd_pr__res_high_po w=0.35 l=70 $ tail reference, about 13 ua
xmreference nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reference
xmfirst_a an gp tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmfirst_b ap gn tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmfirst_tail tail1 nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference
xrfirst_a vdd an vss sky130_fd_pr__res_high_po w=0.35 l=18 $ load, 0.8 v swing
xrfirst_b vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=18 $ load, 0.8 v swing
* the second pair is driven from both sides, so the two lines below start as mirror images
xmsecond_a on ap tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xmsecond_b op an tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xmsecond_tail tail2 nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference
xrsecond_a vdd on vss sky130_fd_pr__res_high_po w=0.35 l=37 $ load, 1.35 v swing
xrsecond_b vdd op vss sky130_fd_pr__res_high_po w=0.35 l=37 $ load, 1.35 v swing

* bias of the replica's starved pmos
xmstarve_reference starve_p nbias_inj vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ua at the bias cell's density
xmstarve_p starve_p starve_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, short like the starved pmos it sets
xcstarve_p starve_p vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds the gates against the stage's kicks

* line bias
* the width is the delay from tap 3 to tap 6 of one line: two stages starved from nbias_inj with one plain
* stage between them. The starved delay goes as vdd over the bias current, which grows from ss_hot to
* ff_cold, while the plain delay shrinks, so the width holds at 289 to 311 ps at the three corners; long
* devices keep the starving current from rising with the supply
xmline_reference line_p nbias_inj vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ua at the bias cell's density
xmline_p line_p line_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 10 ua/um at l=0.5 like the starving pmos
xmline_mirror line_n line_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference to the nmos diode
xmline_n line_n line_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 20 ua/um at l=0.5 like the starving nmos
xcline_p line_p vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds the gates against the stages' kicks
xcline_n line_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the starving gates against the kicks of the stages and the replica, which narrowed the pulse by 9 ps at ff_cold with 4 by 4 um

* two mirror-image lines: b follows ref_in, a is its complement; taps 1 to 7. On the rising edge line b
* takes the pair's faster output edge, on the falling edge line a, so each pulse is timed by the same
* transitions of one line, and the skew between the lines, 30 to 260 ps over supply and temperature,
* does not enter the width
xma1p a1 op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to the pair's output levels
xma1n a1 op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed to the pair's output levels
xmb1p b1 on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to the pair's output levels
xmb1n b1 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed to the pair's output levels
xma2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xma2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xmb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xmb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xma3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xma3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xmb3p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xmb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xmtie3_ap b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, half a line stage's strength: pulls the two lines' edges together, and the stage alone sets the level
xmtie3_an b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tie, half a line stage's strength: pulls the two lines' edges together, and the stage alone sets the level
xmtie3_bp a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, half a line stage's strength: pulls the two lines' edges together, and the stage alone sets the level
xmtie3_bn a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tie, half a line stage's strength: pulls the two lines' edges together, and the stage alone sets the level
xma4p a4 a3 a4_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved stage
xma4ps a4_pull_up line_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving pmos, 30 ua: starves the tap's rising edge as the nmos starves its falling one
xma4n a4 a3 a4_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved stage
xma4ns a4_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ starving nmos, 32 ua: with the taps' loads it sets the width, 292 ps at tt
xmb4p b4 b3 b4_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved stage
xmb4ps b4_pull_up line_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving pmos, 30 ua: starves the tap's rising edge as the nmos starves its falling one
xmb4n b4 b3 b4_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved stage
xmb4ns b4_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ starving nmos, 32 ua: with the taps' loads it sets the width, 292 ps at tt
xma5p a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xma5n a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xmb5p b5 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xmb5n b5 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xma6p a6 a5 a6_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved stage
xma6ps a6_pull_up line_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving pmos, 30 ua: starves the tap's rising edge as the nmos starves its falling one
xma6n a6 a5 a6_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved stage
xma6ns a6_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ starving nmos, 32 ua: with the taps' loads it sets the width, 292 ps at tt
xmb6p b6 b5 b6_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved stage
xmb6ps b6_pull_up line_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving pmos, 30 ua: starves the tap's rising edge as the nmos starves its falling one
xmb6n b6 b5 b6_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved stage
xmb6ns b6_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ starving nmos, 32 ua: with the taps' loads it sets the width, 292 ps at tt
xma7p a7 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xma7n a7 a6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
xmb7p b7 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain stage, minimum length
xmb7n b7 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain stage, minimum length
* pulse and pulse_b
* pulse = b3 b6 + a3 a6: line b's window on the rising edge, line a's on the falling edge. pulse_b is low
* over b2 to b7 (a2 to a7), one stage wider on each side, so the injector's current always has a path.
* Each gate holds its series network twice, in both orders, so that both lines see the same gate
xmpulse_gate_n1 xp b3 pulse_gate_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, small: its input load is part of the starved stages' load
xmpulse_gate_n2 pulse_gate_n1 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, small: its input load is part of the starved stages' load
xmpulse_gate_n3 xp a3 pulse_gate_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, small: its input load is part of the starved stages' load
xmpulse_gate_n4 pulse_gate_n2 a6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, small: its input load is part of the starved stages' load
xmpulse_gate_p1 xp b3 pulse_gate_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p2 xp b6 pulse_gate_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p3 pulse_gate_p a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p4 pulse_gate_p a6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p5 xp a3 pulse_gate_q vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p6 xp a6 pulse_gate_q vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p7 pulse_gate_q b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_gate_p8 pulse_gate_q b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aoi22, half of each pmos in each order
xmpulse_b_gate_p1 xn b2 pulse_b_gate_p1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai22, as strong as a line stage
xmpulse_b_gate_p2 pulse_b_gate_p1 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai22, as strong as a line stage
xmpulse_b_gate_p3 xn a2 pulse_b_gate_p2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai22, as strong as a line stage
xmpulse_b_gate_p4 pulse_b_gate_p2 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai22, as strong as a line stage
xmpulse_b_gate_n1 xn b2 pulse_b_gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n2 xn b7 pulse_b_gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n3 pulse_b_gate_n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n4 pulse_b_gate_n a7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n5 xn a2 pulse_b_gate_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n6 xn a7 pulse_b_gate_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n7 pulse_b_gate_m b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_b_gate_n8 pulse_b_gate_m b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ oai22, minimum nmos in each order
xmpulse_inv_p po1 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer, light load on the gate
xmpulse_inv_n po1 xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first buffer, light load on the gate
xmpulse_buffer_p po2 po1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer
xmpulse_buffer_n po2 po1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
xmpulse_driver_p pulse po2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both injectors
xmpulse_driver_n pulse po2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both injectors
xmpulse_b_inv_p pn1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer, light load on the gate
xmpulse_b_inv_n pn1 xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first buffer, light load on the gate
xmpulse_b_buffer_p pn2 pn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer
xmpulse_b_buffer_n pn2 pn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer
xmpulse_b_driver_p pulse_b pn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both injectors
xmpulse_b_driver_n pulse_b pn2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both injectors
* pulse_rise = ref and not delayed ref, from a3 to b7; the dummy loads the other line's taps alike
xmrise_nor_pa pr_s a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmrise_nor_pb pr_x b7 pr_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xmrise_nor_na pr_x a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xmrise_nor_nb pr_x b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xmdummy_nor_pa prd_s b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy nor, balances the line loads
xmdummy_nor_pb prd_x a7 prd_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy nor, balances the line loads
xmdummy_nor_na prd_x b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy nor, balances the line loads
xmdummy_nor_nb prd_x a7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy nor, balances the line loads
xmrise_buffer_p pr_b pr_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer
xmrise_buffer_n pr_b pr_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output buffer
xmrise_driver_p pulse_rise pr_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's restart input
xmrise_driver_n pulse_rise pr_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the divider's restart input

* ref_clk
xmclock_tap_p rc_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small tap off line b
xmclock_tap_n rc_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small tap off line b
xmclock_dummy_p rcd_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, balances the line loads
xmclock_dummy_n rcd_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, balances the line loads
xmclock_driver_p ref_clk rc_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic clock input
xmclock_driver_n ref_clk rc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic clock input

* reference replica: from tap 5 through copies of the pulse buffers, outbuf and the divider's clock and
* output path
* tap 5 leads the pulse centre by a nearly constant time, which a copy of the pulse gate would not
* follow, so a starved stage takes its place and its widths set the replica's
* total delay
xmreplica_delay_a_p rx a5 rx_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved stage, a light load on tap 5
xmreplica_delay_a_ps rx_pull_up starve_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ width sets the replica delay: ref_pd 643 ps after the pulse centre at tt
xmreplica_delay_a_n rx a5 rx_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved stage, a light load on tap 5
xmreplica_delay_a_ns rx_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 ua from the line bias, long: a short starver on its own diode put ref_pd 93 ps rms off over mismatch seeds
xmreplica_delay_b_p ry b5 ry_pull_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as line a
xmreplica_delay_b_ps ry_pull_up starve_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as line a
xmreplica_delay_b_n ry b5 ry_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as line a
xmreplica_delay_b_ns ry_pull_down line_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as line a
xmreplica_buffer_a_p rxm rx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pulse buffer
xmreplica_buffer_a_n rxm rx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the pulse buffer
xmreplica_buffer_b_p rym ry vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pulse buffer
xmreplica_buffer_b_n rym ry vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the pulse buffer
xmreplica_driver_a_p rxb rxm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pulse driver
xmreplica_driver_a_n rxb rxm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the pulse driver
xmreplica_driver_b_p ryb rym vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pulse driver
xmreplica_driver_b_n ryb rym vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the pulse driver
xcreplica_load_a rxb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of the injector's load on pulse
xcreplica_load_b ryb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of the injector's load on pulse_b
creplica_wire_a rxb vss 15f $ wire estimate, as pulse
creplica_wire_b ryb vss 15f $ wire estimate, as pulse_b
* ring stand-in: each side through a divider to stage c's levels
xrstand_in_a_series rxb rinp vss sky130_fd_pr__res_high_po w=0.35 l=10.8 $ brings the copy to stage c's levels
xrstand_in_a_top vdd rinp vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ brings the copy to stage c's levels
xrstand_in_a_bottom rinp vss vss sky130_fd_pr__res_high_po w=0.35 l=47 $ brings the copy to stage c's levels
xrstand_in_b_series ryb rinn vss sky130_fd_pr__res_high_po w=0.35 l=10.8 $ brings the copy to stage c's levels
xrstand_in_b_top vdd rinn vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ brings the copy to stage c's levels
xrstand_in_b_bottom rinn vss vss sky130_fd_pr__res_high_po w=0.35 l=47 $ brings the copy to stage c's levels
xroutbuf_reference vdd ronb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ reference, about 30 ua, outbuf copy
xmoutbuf_reference ronb ronb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference mirror, long for matching, outbuf copy
xmoutbuf_first_a ros1n rinp rot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset, outbuf copy
xmoutbuf_first_b ros1p rinn rot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset, outbuf copy
xmoutbuf_first_tail rot1 ronb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference, outbuf copy
xroutbuf_first_common vdd roc1 vss sky130_fd_pr__res_high_po w=0.7 l=7 $ common load, sets the second pair's input level, outbuf copy
xroutbuf_first_a roc1 ros1n vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing, outbuf copy
xroutbuf_first_b roc1 ros1p vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing, outbuf copy
xmoutbuf_second_a ros2n ros1p rot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair, outbuf copy
xmoutbuf_second_b ros2p ros1n rot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair, outbuf copy
xmoutbuf_second_tail rot2 ronb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, 5x the reference, fast edges into the inverters, outbuf copy
xroutbuf_second_common vdd roc2 vss sky130_fd_pr__res_high_po w=0.7 l=10 $ common load, centres the swing on the inverter threshold, outbuf copy
xroutbuf_second_a roc2 ros2n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing, outbuf copy
xroutbuf_second_b roc2 ros2p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing, outbuf copy
xmoutbuf_inverter_ap roc1n ros2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level, outbuf copy
xmoutbuf_inverter_an roc1n ros2p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level, outbuf copy
xmoutbuf_inverter_bp roc1p ros2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level, outbuf copy
xmoutbuf_inverter_bn roc1p ros2n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level, outbuf copy
xmoutbuf_second_inverter_ap roc2p roc1n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages, outbuf copy
xmoutbuf_second_inverter_an roc2p roc1n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages, outbuf copy
xmoutbuf_second_inverter_bp roc2n roc1p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages, outbuf copy
xmoutbuf_second_inverter_bn roc2n roc1p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages, outbuf copy
xmoutbuf_tie_ap roc2n roc2p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters, outbuf copy
xmoutbuf_tie_an roc2n roc2p vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters, outbuf copy
xmoutbuf_tie_bp roc2p roc2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters, outbuf copy
xmoutbuf_tie_bn roc2p roc2n vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters, outbuf copy
xmoutbuf_driver_ap rclk roc2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select, outbuf copy
xmoutbuf_driver_an rclk roc2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select, outbuf copy
xmoutbuf_driver_bp rclkb roc2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select, outbuf copy
xmoutbuf_driver_bn rclkb roc2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select, outbuf copy
creplica_clock_wire rclk vss 8f $ wire estimate, as clk_ring
creplica_clock_b_wire rclkb vss 8f $ wire estimate, as clk_ring_b
* copies of the divider's sample inverters on its clocks
xmclock_load_a_p rclk_load rclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclock_load_a_n rclk_load rclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclock_load_b_p rclkb_load rclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclock_load_b_n rclkb_load rclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselect_a_n rma vdd rclk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's clock select
xmselect_a_p rma vss rclk vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's clock select
xmunselected_a_n rmda vss rclk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's unselected clock input
xmunselected_a_p rmda vdd rclk vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's unselected clock input
xmfirst_buffer_a_p rmba rma vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's first clock buffer
xmfirst_buffer_a_n rmba rma vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's first clock buffer
xmtrim_a rtra vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's trim switch, on as for n = 5 and 6
xctrim_a rmba rtra sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ copy of the divider's trim load
xmflop_buffer_a_p rcka rmba vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's output flop clock buffer
xmflop_buffer_a_n rcka rmba vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's output flop clock buffer
xmcounter_buffer_a_p rcca rmba vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the counter clock buffer, as load
xmcounter_buffer_a_n rcca rmba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the counter clock buffer, as load
xmselect_b_n rmb vdd rclkb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's clock select
xmselect_b_p rmb vss rclkb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's clock select
xmunselected_b_n rmdb vss rclkb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the divider's unselected clock input
xmunselected_b_p rmdb vdd rclkb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's unselected clock input
xmfirst_buffer_b_p rmbb rmb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's first clock buffer
xmfirst_buffer_b_n rmbb rmb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's first clock buffer
xmtrim_b rtrb vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's trim switch, on as for n = 5 and 6
xctrim_b rmbb rtrb sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ copy of the divider's trim load
xmflop_buffer_b_p rckb rmbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the divider's output flop clock buffer
xmflop_buffer_b_n rckb rmbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of the divider's output flop clock buffer
xmcounter_buffer_b_p rccb rmbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the counter clock buffer, as load
xmcounter_buffer_b_n rccb rmbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the counter clock buffer, as load
* output flop copies: the a halves set at the rising-edge centre, the b halves clear at the falling-edge
* centre, each through the same devices as in the divider; a and b share their output node
xmflop_a1 rfa_n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_a2 rfa_x rcka rfa_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_a3 rfa_x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_a4 rfa_y rcka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_a5 rfa_y rfa_x rfa_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_a6 rfa_n2 rcka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_a7 rq rfa_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_a8 rq rcka rfa_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_a9 rfa_n3 rfa_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_b1 rfb_n1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_b2 rfb_x rckb rfb_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_b3 rfb_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_b4 rfb_y rckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_b5 rfb_y rfb_x rfb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_b6 rfb_n2 rckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_b7 rq rfb_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmflop_b8 rq rckb rfb_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmflop_b9 rfb_n3 rfb_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_b1 rgb_n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_b2 rgb_x rckb rgb_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_b3 rgb_x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_b4 rgb_y rckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_b5 rgb_y rgb_x rgb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_b6 rgb_n2 rckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_b7 rqt rgb_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_b8 rqt rckb rgb_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_b9 rgb_n3 rgb_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_a1 rga_n1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_a2 rga_x rcka rga_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_a3 rga_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_a4 rga_y rcka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_a5 rga_y rga_x rga_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_a6 rga_n2 rcka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_a7 rqt rga_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's output flop
xmtwin_a8 rqt rcka rga_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmtwin_a9 rga_n3 rga_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's output flop
xmpredriver_p rpu rq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output predriver, copy of the divider's
xmpredriver_n rpu rq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output predriver, copy of the divider's
xmtwin_predriver_p rpub rqt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output predriver, copy of the divider's
xmtwin_predriver_n rpub rqt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output predriver, copy of the divider's
xmpredriver_tie_ap rpub rpu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tie, as strong as the predrivers, copy of the divider's
xmpredriver_tie_an rpub rpu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tie, as strong as the predrivers, copy of the divider's
xmpredriver_tie_bp rpu rpub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tie, as strong as the predrivers, copy of the divider's
xmpredriver_tie_bn rpu rpub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tie, as strong as the predrivers, copy of the divider's
* copies of the divider's state inverters on ou and oub, unloaded as there
xmstate_p rstate rpub vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstate_n rstate rpub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstate_b_p rstate_b rpu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstate_b_n rstate_b rpu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmref_pd_driver_p ref_pd rpub vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's gates, copy of the divider's
xmref_pd_driver_n ref_pd rpub vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the detector's gates, copy of the divider's
xmref_pd_b_driver_p ref_pd_b rpu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's gates, copy of the divider's
xmref_pd_b_driver_n ref_pd_b rpu vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the detector's gates, copy of the divider's
.ends pulsegen

