.subckt line vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xload vdd out vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.9 as=0.9 pd=6.6 ps=6.6 m=2
.ends line
