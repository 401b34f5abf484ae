.subckt outbuf vdd vss inp inn clk_en clk_ring clk_ring_b clk_out

* bias
xrref vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ reference, about 30 ua
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference mirror, long for matching

* first pair, dc coupled to stage c
* both pairs stay linear through the crossing, so the delay follows the crossing and not the ring's slew
xm1a s1n inp t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset
xm1b s1p inn t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, long enough for a small offset
xm1t t1 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail, 3x the reference
xr1c vdd c1 vss sky130_fd_pr__res_high_po w=0.7 l=7 $ common load, sets the second pair's input level
xr1a c1 s1n vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing
xr1b c1 s1p vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ load, 0.6 v swing

* second pair
xm2a s2n s1p t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xm2b s2p s1n t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second pair
xm2t t2 nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, 5x the reference, fast edges into the inverters
xr2c vdd c2 vss sky130_fd_pr__res_high_po w=0.7 l=10 $ common load, centres the swing on the inverter threshold
xr2a c2 s2n vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing
xr2b c2 s2p vss sky130_fd_pr__res_high_po w=0.35 l=7 $ load, 0.9 v swing

* cmos, both sides
xmi1ap c1n s2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level
xmi1an c1n s2p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level
xmi1bp c1p s2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near the pair's mid level
xmi1bn c1p s2n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near the pair's mid level
xmi2ap c2p c1n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages
xmi2an c2p c1n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages
xmi2bp c2n c1p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tie and the output stages
xmi2bn c2n c1p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the tie and the output stages
* the tie is as strong as the inverters that drive it, so each edge is the mean of a fast and a slow
* side, which holds the duty cycle near 50 % at every corner
xmtap c2n c2p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters
xmtan c2n c2p vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters
xmtbp c2p c2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tie, as strong as the inverters
xmtbn c2p c2n vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tie, as strong as the inverters

* divider clocks
xmdap clk_ring c2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select
xmdan clk_ring c2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select
xmdbp clk_ring_b c2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider's clock select
xmdbn clk_ring_b c2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider's clock select

* clock enable
* clk_en is taken on the clock's falling edge (c2n rising), so the gate below only changes in the low phase
xme1 e_n1 clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop
xme2 e_x c2n e_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop, same clock load as the gate on c2p
xme3 e_x clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop
xme4 e_y c2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop, same clock load as the gate on c2p
xme5 e_y e_x e_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop
xme6 e_n2 c2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop, same clock load as the gate on c2p
xme7 e_qb e_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop
xme8 e_qb c2n e_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop, same clock load as the gate on c2p
xme9 e_n3 e_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable flop
xmeip en e_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
xmein en e_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
xmgpa nd c2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gate
xmgpb nd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gate
xmgna nd c2p g_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate, clock at the output side, wide for the tile clock's duty
xmgnb g_s en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate
xmgdum vss c2n vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ dummy gate, evens the clock gate's load on c2p
xmo1p o1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper to the tile clock buffer
xmo1n o1 nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper to the tile clock buffer
xmo2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper to the tile clock buffer
xmo2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper to the tile clock buffer
xmo3p clk_out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives one clkbuf_16 and 20 ff of wire
xmo3n clk_out o2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one clkbuf_16 and 20 ff of wire
.ends outbuf
