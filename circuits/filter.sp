.subckt filter ipd vctrl vmid preset vdd vss
* c1, rz and c3 return to vdd, so that vctrl follows the supply as the ring's pmos loads do

* integrating branch
* c1 of about 2.5 pf in two plates, which holds the tracking bandwidth under 3 mhz at ff_cold
xc1a ipd zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b ipd zero sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrz zero vdd vss sky130_fd_pr__res_high_po w=2 l=5 $ about 1 kohm, kept small so that its square ripple stays below c1's triangle

* ripple pole near 20 mhz
xr3 ipd vctrl vss sky130_fd_pr__res_high_po w=0.35 l=23 $ about 24 kohm against c3 and the ring's control gates
xc3 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, with about 0.13 pf of ring gates and wire

* preset
xmpreset ipd preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage while the loop holds vctrl

.ends filter
