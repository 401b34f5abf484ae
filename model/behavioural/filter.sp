.subckt filter ipd vctrl vmid preset vdd vss
.param c1=1p rz=1k r3=20k c3=0.4p gon=2m

C1 ipd zero {c1}
Rz zero vdd {rz}
R3 ipd vctrl {r3}
C3 vctrl vdd {c3}

* preset switches, smooth in the gate voltage to keep the step size sane
Bclose close vss V=0.5+0.5*tanh((v(preset,vss)-0.9)/0.05)
Bpreset_ctrl vctrl vmid I=v(close)*{gon}*v(vctrl,vmid)
Bpreset_ipd ipd vmid I=v(close)*{gon}*v(ipd,vmid)
.ends filter
