.subckt ilcm vdd vss ref_in
xring vdd vss vctrl ring
cpulse pulse vss
.ends ilcm
