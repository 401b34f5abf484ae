* the cells of bench ring, without the ring
.subckt outbuf vdd vss inp inn
.ends outbuf
