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
.ends ring

.subckt ring_stage vdd vss inp inn outp outn vctrl nbias_ring
xpair_p outp inp tail vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=1.5225 as=1.5225 pd=10.79 ps=10.79 $ minimum length, because at 0.3 um its gate held the top band at ss_hot to 1130 mhz at vmid; its flicker lies inside the injection bandwidth; width scaled with the tail; 2 fingers
xpair_n outn inn tail vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=1.5225 as=1.5225 pd=10.79 ps=10.79 $ matches xpair_p
xtail tail nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=13.05 as=13.05 pd=90.29 ps=90.29 $ length of the bias cell's diode; 900 ua at 10 ua/um, for the top band at ss_hot on the drawn ring's wiring; 12 fingers
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=1.9575 pd=13.79 ps=13.79 $ low vt holds the common mode within 1.05 to 1.35 v at every corner; lvt minimum length; width scaled with the tail; 3 fingers
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=1.9575 pd=13.79 ps=13.79 $ matches xdiode_p
xcross_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.1 l=0.35 ad=1.6095 as=1.6095 pd=11.39 ps=11.39 $ narrower than the diode, so the load never latches; lifts the stage gain above 2 at every vctrl; 3 fingers
xcross_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.1 l=0.35 ad=1.6095 as=1.6095 pd=11.39 ps=11.39 $ matches xcross_p
xtune_p tune_p vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ low vt and minimum length, so it conducts up to vctrl 1.2 v; wide enough to lift vmid's top band at ss_hot above 1200 mhz on the drawn ring; 3 fingers
xtune_n tune_n vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ matches xtune_p
xdegen_p tune_p outp vss sky130_fd_pr__res_high_po w=0.69 l=1.76 $ 1.3 kohm caps the tuned load at low vctrl, which spreads k_v over 0.4 to 1.2 v and keeps the gain up; the kit draws this resistor only in fixed widths, and 0.69 um at 1.76 um long gives the same 1.36 kohm as 1 by 3 um
xdegen_n tune_n outn vss sky130_fd_pr__res_high_po w=0.69 l=1.76 $ matches xdegen_p
.ends ring_stage

* bit k switches 2^k unit capacitors from the node to vss; an open plate floats
.subckt ring_bank vdd node vss band5 band4 band3 band2 band1 band0
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1 $ unit, 8 ff: 63 units take ff_cold's slowest band below 582 mhz at vmid
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2 $ two units
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4 $ four units
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8 $ eight units
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16 $ sixteen units
xcap5 node plate5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=32 $ thirty-two units
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 0.68 um a unit, as bit 1
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ scaled with the bit, as q must match bit 0 to keep bands 1 and 2 in order
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ 0.34 um a unit from here: q near 4 at 2 ghz; a narrower switch's loss speeds the ring up and breaks the band order, a wider one's drain slows the open bank
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.72 l=0.15 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 $ scaled with the bit
xswitch4 plate4 band4 vss vss sky130_fd_pr__nfet_01v8 w=5.44 l=0.15 ad=1.578 as=1.578 pd=11.46 ps=11.46 $ scaled with the bit
xswitch5 plate5 band5 vss vss sky130_fd_pr__nfet_01v8 w=10.88 l=0.15 ad=3.155 as=3.155 pd=22.34 ps=22.34 $ scaled with the bit
* the keepers stay off; their leakage holds an open plate near vdd, because a plate left at vss swings below it,
* forward-biases the switch's drain and drifts the frequency for microseconds after every band change
xkeep0 plate0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt device, leakage above the switch's
xkeep1 plate1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep2 plate2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep3 plate3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep4 plate4 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
xkeep5 plate5 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep0
.ends ring_bank

* strength bits 0 to 2 switch one, two and four units; code 7 adds three more for acquisition
.subckt ring_injector_major vdd vss node pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring
xsteer node pulse common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches up to 1.1 ma, code 7 at tt, within the pulse edge
xdump vdd pulse_b common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsteer, so the current changes sides where pulse and pulse_b cross
xenable common inj_en sum vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ eight steering widths, so it drops little at code 7
xbit0 sum strength0 source0 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ scaled with its units
xbit1 sum strength1 source1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=2.61 as=2.61 pd=18.29 ps=18.29 $ scaled with its units
xbit2 sum strength2 source2 vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=5.22 as=5.22 pd=36.29 ps=36.29 $ scaled with its units
xunit0 source0 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=9.36 l=0.5 ad=1.357 as=1.357 pd=9.65 ps=9.65 $ tail's length and bias line, 108 ua at tt, which holds the lock range above 2 % at ff_cold on the drawn ring; three quarters of the injection
xunit1 source1 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=18.72 l=0.5 ad=2.714 as=2.714 pd=19.01 ps=19.01 $ two of xunit0
xunit2 source2 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=37.44 l=0.5 ad=5.429 as=5.429 pd=37.73 ps=37.73 $ four of xunit0
xboost2 sum strength2 boost_a vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=3.915 as=3.915 pd=27.29 ps=27.29 $ series switches pass only code 7
xboost1 boost_a strength1 boost_b vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=3.915 as=3.915 pd=27.29 ps=27.29 $ as xboost2
xboost0 boost_b strength0 boost_c vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=3.915 as=3.915 pd=27.29 ps=27.29 $ as xboost2
xboostunit boost_c nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=28.08 l=0.5 ad=4.072 as=4.072 pd=28.37 ps=28.37 $ three of xunit0, lifts code 7 to 2.5 times code 4
.ends ring_injector_major

* the same injector at a third of the current
.subckt ring_injector_minor vdd vss node pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring
xsteer node pulse common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches up to 390 ua, code 7 at tt, within the pulse edge
xdump vdd pulse_b common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsteer, so the current changes sides where pulse and pulse_b cross
xenable common inj_en sum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight steering widths, so it drops little at code 7
xbit0 sum strength0 source0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its units
xbit1 sum strength1 source1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ scaled with its units
xbit2 sum strength2 source2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ scaled with its units
xunit0 source0 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=3.24 l=0.5 ad=0.4698 as=0.4698 pd=3.53 ps=3.53 $ tail's length and bias line, 39 ua at tt; one quarter of the injection
xunit1 source1 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=0.5 ad=0.9396 as=0.9396 pd=6.77 ps=6.77 $ two of xunit0
xunit2 source2 nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12.96 l=0.5 ad=1.879 as=1.879 pd=13.25 ps=13.25 $ four of xunit0
xboost2 sum strength2 boost_a vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ series switches pass only code 7
xboost1 boost_a strength1 boost_b vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ as xboost2
xboost0 boost_b strength0 boost_c vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=9.29 ps=9.29 $ as xboost2
xboostunit boost_c nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=9.72 l=0.5 ad=1.409 as=1.409 pd=10.01 ps=10.01 $ three of xunit0, lifts code 7 to 2.5 times code 4
.ends ring_injector_minor
