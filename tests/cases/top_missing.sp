.subckt ring vdd vss vctrl outp outn
.ends ring
