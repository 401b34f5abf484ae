* the cells of bench ring, with the neighbours listed
.subckt ring vdd vss outp outn
c0 outp vss 1f
.ends ring
.SUBCKT outbuf vdd vss inp inn
.ends outbuf
.subckt bias vdd vss
.ends bias
