.subckt filter ipd vctrl vmid preset vss

* integrating branch
xc1 ipd zero sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, sets the loop's unity-gain frequency
xrz zero vss vss sky130_fd_pr__res_high_po w=2 l=5 $ about 1 kohm, the stabilising zero

* ripple pole near 20 mhz
xr3 ipd vctrl vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 40 kohm
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, small against c1

* preset
xmpreset ipd preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage while the loop holds vctrl

.ends filter
