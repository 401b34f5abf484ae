* two fingers of one transistor (one with drain and source swapped), a third of another size,
* three MIM units on one node and one on another, and two capacitors between the same nets
.subckt cell a b tail vss
X0 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=7 w=3.5 l=0.15
X1 tail g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.4 ps=2
+ w=3.5 l=0.15
X2 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=7 w=1 l=0.15
X3 a p sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
X4 a p sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
X5 a p sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
X6 b p sky130_fd_pr__cap_mim_m3_1 l=1.45 w=1.45
C0 a vss 1f
C1 vss a 2.5f
C2 b b 1f
.ends cell
