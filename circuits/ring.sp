.subckt ring vdd vss vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b nbias_ring nbias_inj outp outn
* nbias_inj is not used here: the injector's units mirror nbias_ring, so that injection tracks the ring's tail current

* stages, each inverting; stage c drives outp and outn
xa vdd vss outp outn a_p a_n vctrl nbias_ring ring_stage
xb vdd vss a_p a_n b_p b_n vctrl nbias_ring ring_stage
xc vdd vss b_p b_n outp outn vctrl nbias_ring ring_stage

* band bank on every node
xbank_a_p vdd a_p vss band5 band4 band3 band2 band1 band0 ring_bank
xbank_a_n vdd a_n vss band5 band4 band3 band2 band1 band0 ring_bank
xbank_b_p vdd b_p vss band5 band4 band3 band2 band1 band0 ring_bank
xbank_b_n vdd b_n vss band5 band4 band3 band2 band1 band0 ring_bank
xbank_c_p vdd outp vss band5 band4 band3 band2 band1 band0 ring_bank
xbank_c_n vdd outn vss band5 band4 band3 band2 band1 band0 ring_bank

* injection sinks from b_p and outn, three parts to one; a sink's centred point lies about a tenth of a
* period after its own node's fall, so the weighted pair puts it near stage c's rising crossing at every band
xinject_b vdd vss b_p pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring ring_injector_major
xinject_c vdd vss outn pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring ring_injector_minor
* every node carries the same injector drain, so that the six nodes are loaded alike
xbalance_a_p a_p vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the b_p injector's steering drain
xbalance_a_n a_n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbalance_a_p
xbalance_b_n b_n vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbalance_a_p
xbalance_c_p outp vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbalance_a_p
xbalance_c_n outn vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ makes up the outn injector's drain to the others

* wiring
cwire_a_p a_p vss 15f $ wire estimate: stage to stage, bank bus
cwire_a_n a_n vss 15f $ wire estimate: stage to stage, bank bus
cwire_b_p b_p vss 15f $ wire estimate: stage to stage, bank bus
cwire_b_n b_n vss 15f $ wire estimate: stage to stage, bank bus
cwire_c_p outp vss 15f $ wire estimate: stage to stage, bank bus, run to outbuf
cwire_c_n outn vss 15f $ wire estimate: stage to stage, bank bus, run to outbuf
cwire_vctrl vctrl vss 10f $ wire estimate: control line to six loads
cwire_nbias nbias_ring vss 20f $ wire estimate: bias line to three tails and two injectors
.ends ring

.subckt ring_stage vdd vss inp inn outp outn vctrl nbias_ring
xpair_p outp inp tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.015 as=1.015 pd=7.29 ps=7.29 $ minimum length, because at 0.3 um its gate held the top band at ss_hot to 1130 mhz at vmid; its flicker lies inside the injection bandwidth; 2 fingers
xpair_n outn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.015 as=1.015 pd=7.29 ps=7.29 $ matches xpair_p
xtail tail nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=8.7 as=8.7 pd=60.29 ps=60.29 $ length of the bias cell's diode; 600 ua at 10 ua/um, for the top band at ss_hot; 8 fingers
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ low vt holds the low level between 0.75 and 1.2 v, so the common mode stays within 1.1 to 1.45 v; lvt minimum length; 2 fingers
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ matches xdiode_p
xcross_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=0.35 ad=1.073 as=1.073 pd=7.69 ps=7.69 $ narrower than the diode, so the load never latches; lifts the stage gain above 2 at every vctrl; 2 fingers
xcross_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=0.35 ad=1.073 as=1.073 pd=7.69 ps=7.69 $ matches xcross_p
xtune_p tune_p vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low vt and minimum length, so it conducts up to vctrl 1.2 v; width sets -13 % of frequency from vctrl 0.9 to 1.4 v
xtune_n tune_n vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xtune_p
xdegen_p tune_p outp vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.3 kohm caps the tuned load at low vctrl, which spreads k_v over 0.4 to 1.2 v and keeps the gain up
xdegen_n tune_n outn vss sky130_fd_pr__res_high_po w=1 l=3 $ matches xdegen_p
ctail tail vss 2f $ wire estimate: tail node
.ends ring_stage

* bit k switches 2^k unit capacitors from the node to vss; an open plate floats
.subckt ring_bank vdd node vss band5 band4 band3 band2 band1 band0
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=1 $ unit, 5.1 ff: 63 units take ff_cold's slowest band below 582 mhz at vmid
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=2 $ two units
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=4 $ four units
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=8 $ eight units
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=16 $ sixteen units
xcap5 node plate5 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=32 $ thirty-two units
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the bit, as q must match bit 0 to keep bands 1 and 2 in order
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 um a unit from here: q near 4 at 2 ghz; a narrower switch's loss speeds the ring up and breaks the band order, a wider one's drain slows the open bank
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the bit
xswitch4 plate4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the bit
xswitch5 plate5 band5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with the bit
* the keepers stay off; their leakage holds an open plate near vdd, because a plate left at vss swings below it,
* forward-biases the switch's drain and drifts the frequency for microseconds after every band change
xkeep0 plate0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt device, leakage above the switch's
xkeep1 plate1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep2 plate2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep3 plate3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep4 plate4 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep5 plate5 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
cplate0 plate0 vss 0.1f $ wire estimate: plate to switch
cplate1 plate1 vss 0.2f $ wire estimate: plate to switch
cplate2 plate2 vss 0.4f $ wire estimate: plate to switch
cplate3 plate3 vss 0.8f $ wire estimate: plate to switch
cplate4 plate4 vss 1.6f $ wire estimate: plate to switch
cplate5 plate5 vss 3.2f $ wire estimate: plate to switch
.ends ring_bank

* strength bits 0 to 2 switch one, two and four units; code 7 adds three more for acquisition
.subckt ring_injector_major vdd vss node pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring
xsteer node pulse common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches up to 600 ua, code 7 at tt, within the pulse edge
xdump vdd pulse_b common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsteer, so the current changes sides where pulse and pulse_b cross
xenable common inj_en sum vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ eight steering widths, so it drops little at code 7
xbit0 sum strength0 source0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its units
xbit1 sum strength1 source1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with its units
xbit2 sum strength2 source2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ scaled with its units
xunit0 source0 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ tail's length and bias line, 60 ua at tt; three quarters of the injection
xunit1 source1 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ two of xunit0
xunit2 source2 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=20.8 l=0.5 ad=6.032 as=6.032 pd=42.18 ps=42.18 $ four of xunit0
xboost2 sum strength2 boost_a vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ series switches pass only code 7
xboost1 boost_a strength1 boost_b vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xboost2
xboost0 boost_b strength0 boost_c vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xboost2
xboostunit boost_c nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=0.5 ad=4.524 as=4.524 pd=31.78 ps=31.78 $ three of xunit0, lifts code 7 to 2.5 times code 4
ccommon common vss 3f $ wire estimate: steering pair to units
.ends ring_injector_major

* the same injector at a third of the current
.subckt ring_injector_minor vdd vss node pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring
xsteer node pulse common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches up to 210 ua, code 7 at tt, within the pulse edge
xdump vdd pulse_b common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsteer, so the current changes sides where pulse and pulse_b cross
xenable common inj_en sum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight steering widths, so it drops little at code 7
xbit0 sum strength0 source0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its units
xbit1 sum strength1 source1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its units
xbit2 sum strength2 source2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its units
xunit0 source0 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ tail's length and bias line, 21 ua at tt; one quarter of the injection
xunit1 source1 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ two of xunit0
xunit2 source2 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ four of xunit0
xboost2 sum strength2 boost_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series switches pass only code 7
xboost1 boost_a strength1 boost_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xboost2
xboost0 boost_b strength0 boost_c vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xboost2
xboostunit boost_c nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ three of xunit0, lifts code 7 to 2.5 times code 4
ccommon common vss 3f $ wire estimate: steering pair to units
.ends ring_injector_minor
