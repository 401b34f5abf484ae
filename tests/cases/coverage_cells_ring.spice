* the cells of bench ring, extracted ring only
.subckt ring vdd vss outp outn
c0 outp vss 1f
.ends ring
