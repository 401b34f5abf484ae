* divider and outbuf: counting at the top frequency, restart position, slip flag, clock duty

* clocks: the ring's stage c is stood in for by a differential sine through 3 kohm;
* the counting test runs at 1.2 times the ring's top frequency at the corner, picked by the supply
.param fcount = {vdd > 1.85 ? 2.6e9 : (vdd < 1.75 ? 1.6e9 : 2.1e9)}

vdd vdd 0 {vdd}
vdiv vddd 0 {vdd}
vbuf vddo 0 {vdd}
vss vss 0 0
vsync sync 0 pwl(0 0 3n 0 3.1n {vdd} 40n {vdd})
vsyncp syncp 0 pwl(0 0 3n 0 3.1n {vdd} 17n {vdd} 17.1n 0)
vlow low 0 0
vhigh high 0 {vdd}

* pulse_rise stand-in: 300 ps pulses centred at 5 ns + 10k ns, 100 ps edges, 50 ohm
vpr prs 0 pulse(0 {vdd} 4.8n 100p 100p 200p 10n)
vprp prp 0 pwl(0 0 4.8000n 0 4.9000n {vdd} 5.1000n {vdd} 5.2000n 0 14.8000n 0 14.9000n {vdd} 15.1000n {vdd} 15.2000n 0 25.6333n 0 25.7333n {vdd} 25.9333n {vdd} 26.0333n 0 34.8000n 0 34.9000n {vdd} 35.1000n {vdd} 35.2000n 0 44.8000n 0 44.9000n {vdd} 45.1000n {vdd} 45.2000n 0)

* c3
vpc3 spc3 0 sin(1.2 0.2 {fcount} 0 0 0)
vnc3 snc3 0 sin(1.2 0.2 {fcount} 0 0 {0 + 180})
rpc3 spc3 ipc3 3k
rnc3 snc3 inc3 3k
cpc3 ipc3 0 10f
cnc3 inc3 0 10f
xoc3 vdd vss ipc3 inc3 vdd crc3 crbc3 coc3 outbuf
cwrc3 crc3 0 8f $ wire estimate
cwrbc3 crbc3 0 8f $ wire estimate
cwoc3 coc3 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpc3 cbc3 coc3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc3 cbc3 coc3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbc3 cbc3 0 60f $ the clkbuf_16 output stage's gates
rprc3 prs prc3 50
cprc3 prc3 0 12f $ wire estimate
xdc3 vdd vss crc3 crbc3 prc3 low low low doc3 dobc3 slc3 divider
cdoc3 doc3 0 18f $ two gilbert-cell gates and wire
cdobc3 dobc3 0 18f $ two gilbert-cell gates and wire

* c4
vpc4 spc4 0 sin(1.2 0.2 {fcount} 0 0 0)
vnc4 snc4 0 sin(1.2 0.2 {fcount} 0 0 {0 + 180})
rpc4 spc4 ipc4 3k
rnc4 snc4 inc4 3k
cpc4 ipc4 0 10f
cnc4 inc4 0 10f
xoc4 vdd vss ipc4 inc4 vdd crc4 crbc4 coc4 outbuf
cwrc4 crc4 0 8f $ wire estimate
cwrbc4 crbc4 0 8f $ wire estimate
cwoc4 coc4 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpc4 cbc4 coc4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc4 cbc4 coc4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbc4 cbc4 0 60f $ the clkbuf_16 output stage's gates
rprc4 prs prc4 50
cprc4 prc4 0 12f $ wire estimate
xdc4 vdd vss crc4 crbc4 prc4 low high low doc4 dobc4 slc4 divider
cdoc4 doc4 0 18f $ two gilbert-cell gates and wire
cdobc4 dobc4 0 18f $ two gilbert-cell gates and wire

* c5
vpc5 spc5 0 sin(1.2 0.2 {fcount} 0 0 0)
vnc5 snc5 0 sin(1.2 0.2 {fcount} 0 0 {0 + 180})
rpc5 spc5 ipc5 3k
rnc5 snc5 inc5 3k
cpc5 ipc5 0 10f
cnc5 inc5 0 10f
xoc5 vdd vss ipc5 inc5 vdd crc5 crbc5 coc5 outbuf
cwrc5 crc5 0 8f $ wire estimate
cwrbc5 crbc5 0 8f $ wire estimate
cwoc5 coc5 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpc5 cbc5 coc5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc5 cbc5 coc5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbc5 cbc5 0 60f $ the clkbuf_16 output stage's gates
rprc5 prs prc5 50
cprc5 prc5 0 12f $ wire estimate
xdc5 vdd vss crc5 crbc5 prc5 high low low doc5 dobc5 slc5 divider
cdoc5 doc5 0 18f $ two gilbert-cell gates and wire
cdobc5 dobc5 0 18f $ two gilbert-cell gates and wire

* c6
vpc6 spc6 0 sin(1.2 0.2 {fcount} 0 0 0)
vnc6 snc6 0 sin(1.2 0.2 {fcount} 0 0 {0 + 180})
rpc6 spc6 ipc6 3k
rnc6 snc6 inc6 3k
cpc6 ipc6 0 10f
cnc6 inc6 0 10f
xoc6 vdd vss ipc6 inc6 vdd crc6 crbc6 coc6 outbuf
cwrc6 crc6 0 8f $ wire estimate
cwrbc6 crbc6 0 8f $ wire estimate
cwoc6 coc6 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpc6 cbc6 coc6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc6 cbc6 coc6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbc6 cbc6 0 60f $ the clkbuf_16 output stage's gates
rprc6 prs prc6 50
cprc6 prc6 0 12f $ wire estimate
xdc6 vdd vss crc6 crbc6 prc6 high high low doc6 dobc6 slc6 divider
cdoc6 doc6 0 18f $ two gilbert-cell gates and wire
cdobc6 dobc6 0 18f $ two gilbert-cell gates and wire

* r3e
vpr3e spr3e 0 sin(1.2 0.2 6e+08 0 0 81.000)
vnr3e snr3e 0 sin(1.2 0.2 6e+08 0 0 {81.000 + 180})
rpr3e spr3e ipr3e 3k
rnr3e snr3e inr3e 3k
cpr3e ipr3e 0 10f
cnr3e inr3e 0 10f
xor3e vdd vss ipr3e inr3e vdd crr3e crbr3e cor3e outbuf
cwrr3e crr3e 0 8f $ wire estimate
cwrbr3e crbr3e 0 8f $ wire estimate
cwor3e cor3e 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr3e cbr3e cor3e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr3e cbr3e cor3e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr3e cbr3e 0 60f $ the clkbuf_16 output stage's gates
rprr3e prs prr3e 50
cprr3e prr3e 0 12f $ wire estimate
xdr3e vdd vss crr3e crbr3e prr3e low low sync dor3e dobr3e slr3e divider
cdor3e dor3e 0 18f $ two gilbert-cell gates and wire
cdobr3e dobr3e 0 18f $ two gilbert-cell gates and wire

* r3l
vpr3l spr3l 0 sin(1.2 0.2 6e+08 0 0 279.000)
vnr3l snr3l 0 sin(1.2 0.2 6e+08 0 0 {279.000 + 180})
rpr3l spr3l ipr3l 3k
rnr3l snr3l inr3l 3k
cpr3l ipr3l 0 10f
cnr3l inr3l 0 10f
xor3l vdd vss ipr3l inr3l vdd crr3l crbr3l cor3l outbuf
cwrr3l crr3l 0 8f $ wire estimate
cwrbr3l crbr3l 0 8f $ wire estimate
cwor3l cor3l 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr3l cbr3l cor3l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr3l cbr3l cor3l vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr3l cbr3l 0 60f $ the clkbuf_16 output stage's gates
rprr3l prs prr3l 50
cprr3l prr3l 0 12f $ wire estimate
xdr3l vdd vss crr3l crbr3l prr3l low low sync dor3l dobr3l slr3l divider
cdor3l dor3l 0 18f $ two gilbert-cell gates and wire
cdobr3l dobr3l 0 18f $ two gilbert-cell gates and wire

* r4e
vpr4e spr4e 0 sin(1.2 0.2 8e+08 0 0 81.000)
vnr4e snr4e 0 sin(1.2 0.2 8e+08 0 0 {81.000 + 180})
rpr4e spr4e ipr4e 3k
rnr4e snr4e inr4e 3k
cpr4e ipr4e 0 10f
cnr4e inr4e 0 10f
xor4e vdd vss ipr4e inr4e vdd crr4e crbr4e cor4e outbuf
cwrr4e crr4e 0 8f $ wire estimate
cwrbr4e crbr4e 0 8f $ wire estimate
cwor4e cor4e 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr4e cbr4e cor4e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr4e cbr4e cor4e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr4e cbr4e 0 60f $ the clkbuf_16 output stage's gates
rprr4e prs prr4e 50
cprr4e prr4e 0 12f $ wire estimate
xdr4e vdd vss crr4e crbr4e prr4e low high sync dor4e dobr4e slr4e divider
cdor4e dor4e 0 18f $ two gilbert-cell gates and wire
cdobr4e dobr4e 0 18f $ two gilbert-cell gates and wire

* r4l
vpr4l spr4l 0 sin(1.2 0.2 8e+08 0 0 279.000)
vnr4l snr4l 0 sin(1.2 0.2 8e+08 0 0 {279.000 + 180})
rpr4l spr4l ipr4l 3k
rnr4l snr4l inr4l 3k
cpr4l ipr4l 0 10f
cnr4l inr4l 0 10f
xor4l vdd vss ipr4l inr4l vdd crr4l crbr4l cor4l outbuf
cwrr4l crr4l 0 8f $ wire estimate
cwrbr4l crbr4l 0 8f $ wire estimate
cwor4l cor4l 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr4l cbr4l cor4l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr4l cbr4l cor4l vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr4l cbr4l 0 60f $ the clkbuf_16 output stage's gates
rprr4l prs prr4l 50
cprr4l prr4l 0 12f $ wire estimate
xdr4l vdd vss crr4l crbr4l prr4l low high sync dor4l dobr4l slr4l divider
cdor4l dor4l 0 18f $ two gilbert-cell gates and wire
cdobr4l dobr4l 0 18f $ two gilbert-cell gates and wire

* r5e
vpr5e spr5e 0 sin(1.2 0.2 1e+09 0 0 81.000)
vnr5e snr5e 0 sin(1.2 0.2 1e+09 0 0 {81.000 + 180})
rpr5e spr5e ipr5e 3k
rnr5e snr5e inr5e 3k
cpr5e ipr5e 0 10f
cnr5e inr5e 0 10f
xor5e vdd vss ipr5e inr5e vdd crr5e crbr5e cor5e outbuf
cwrr5e crr5e 0 8f $ wire estimate
cwrbr5e crbr5e 0 8f $ wire estimate
cwor5e cor5e 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr5e cbr5e cor5e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr5e cbr5e cor5e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr5e cbr5e 0 60f $ the clkbuf_16 output stage's gates
rprr5e prs prr5e 50
cprr5e prr5e 0 12f $ wire estimate
xdr5e vdd vss crr5e crbr5e prr5e high low sync dor5e dobr5e slr5e divider
cdor5e dor5e 0 18f $ two gilbert-cell gates and wire
cdobr5e dobr5e 0 18f $ two gilbert-cell gates and wire

* r5l
vpr5l spr5l 0 sin(1.2 0.2 1e+09 0 0 279.000)
vnr5l snr5l 0 sin(1.2 0.2 1e+09 0 0 {279.000 + 180})
rpr5l spr5l ipr5l 3k
rnr5l snr5l inr5l 3k
cpr5l ipr5l 0 10f
cnr5l inr5l 0 10f
xor5l vdd vss ipr5l inr5l vdd crr5l crbr5l cor5l outbuf
cwrr5l crr5l 0 8f $ wire estimate
cwrbr5l crbr5l 0 8f $ wire estimate
cwor5l cor5l 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr5l cbr5l cor5l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr5l cbr5l cor5l vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr5l cbr5l 0 60f $ the clkbuf_16 output stage's gates
rprr5l prs prr5l 50
cprr5l prr5l 0 12f $ wire estimate
xdr5l vdd vss crr5l crbr5l prr5l high low sync dor5l dobr5l slr5l divider
cdor5l dor5l 0 18f $ two gilbert-cell gates and wire
cdobr5l dobr5l 0 18f $ two gilbert-cell gates and wire

* r6e
vpr6e spr6e 0 sin(1.2 0.2 1.2e+09 0 0 81.000)
vnr6e snr6e 0 sin(1.2 0.2 1.2e+09 0 0 {81.000 + 180})
rpr6e spr6e ipr6e 3k
rnr6e snr6e inr6e 3k
cpr6e ipr6e 0 10f
cnr6e inr6e 0 10f
xor6e vddo vss ipr6e inr6e vdd crr6e crbr6e cor6e outbuf
cwrr6e crr6e 0 8f $ wire estimate
cwrbr6e crbr6e 0 8f $ wire estimate
cwor6e cor6e 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr6e cbr6e cor6e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr6e cbr6e cor6e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr6e cbr6e 0 60f $ the clkbuf_16 output stage's gates
rprr6e prs prr6e 50
cprr6e prr6e 0 12f $ wire estimate
xdr6e vddd vss crr6e crbr6e prr6e high high sync dor6e dobr6e slr6e divider
cdor6e dor6e 0 18f $ two gilbert-cell gates and wire
cdobr6e dobr6e 0 18f $ two gilbert-cell gates and wire

* r6l
vpr6l spr6l 0 sin(1.2 0.2 1.2e+09 0 0 279.000)
vnr6l snr6l 0 sin(1.2 0.2 1.2e+09 0 0 {279.000 + 180})
rpr6l spr6l ipr6l 3k
rnr6l snr6l inr6l 3k
cpr6l ipr6l 0 10f
cnr6l inr6l 0 10f
xor6l vdd vss ipr6l inr6l vdd crr6l crbr6l cor6l outbuf
cwrr6l crr6l 0 8f $ wire estimate
cwrbr6l crbr6l 0 8f $ wire estimate
cwor6l cor6l 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpr6l cbr6l cor6l vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnr6l cbr6l cor6l vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbr6l cbr6l 0 60f $ the clkbuf_16 output stage's gates
rprr6l prs prr6l 50
cprr6l prr6l 0 12f $ wire estimate
xdr6l vdd vss crr6l crbr6l prr6l high high sync dor6l dobr6l slr6l divider
cdor6l dor6l 0 18f $ two gilbert-cell gates and wire
cdobr6l dobr6l 0 18f $ two gilbert-cell gates and wire

* p6
vpp6 spp6 0 sin(1.2 0.2 1.2e9 0 0 0.000)
vnp6 snp6 0 sin(1.2 0.2 1.2e9 0 0 {0.000 + 180})
rpp6 spp6 ipp6 3k
rnp6 snp6 inp6 3k
cpp6 ipp6 0 10f
cnp6 inp6 0 10f
xop6 vdd vss ipp6 inp6 vdd crp6 crbp6 cop6 outbuf
cwrp6 crp6 0 8f $ wire estimate
cwrbp6 crbp6 0 8f $ wire estimate
cwop6 cop6 0 20f $ wire estimate
* clkbuf_16 input stage as the tile's load
xbpp6 cbp6 cop6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnp6 cbp6 cop6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ccbp6 cbp6 0 60f $ the clkbuf_16 output stage's gates
rprp6 prp prp6 50
cprp6 prp6 0 12f $ wire estimate
xdp6 vdd vss crp6 crbp6 prp6 high high syncp dop6 dobp6 slp6 divider
cdop6 dop6 0 18f $ two gilbert-cell gates and wire
cdobp6 dobp6 0 18f $ two gilbert-cell gates and wire

.control
tran 7p 40n
meas tran fa when v(ipc3)=v(inc3) rise=2 td=10n
meas tran fb when v(ipc3)=v(inc3) rise=12 td=10n
let fcount = 10 / (fb - fa)

* counting: wrong ring edges over two output periods
meas tran c3a when v(doc3)={vdd/2} rise=2 td=10n
meas tran c3b when v(doc3)={vdd/2} rise=4 td=10n
let count_error_n3 = abs(floor((c3b - c3a) * fcount - 12 + 0.5))
meas tran c4a when v(doc4)={vdd/2} rise=2 td=10n
meas tran c4b when v(doc4)={vdd/2} rise=4 td=10n
let count_error_n4 = abs(floor((c4b - c4a) * fcount - 16 + 0.5))
meas tran c5a when v(doc5)={vdd/2} rise=2 td=10n
meas tran c5b when v(doc5)={vdd/2} rise=4 td=10n
let count_error_n5 = abs(floor((c5b - c5a) * fcount - 20 + 0.5))
meas tran c6a when v(doc6)={vdd/2} rise=2 td=10n
meas tran c6b when v(doc6)={vdd/2} rise=4 td=10n
let count_error_n6 = abs(floor((c6b - c6a) * fcount - 24 + 0.5))

* restart: div_out's rising edge after the restart at 25 ns, from the ring's crossing n/2 periods after the centre
meas tran r3e when v(dor3e)={vdd/2} rise=1 td=25.2n
let restart_n3_early_ps = (r3e - 2.7125e-08) * 1e12
meas tran r3l when v(dor3l)={vdd/2} rise=1 td=25.2n
let restart_n3_late_ps = (r3l - 2.7875e-08) * 1e12
meas tran r4e when v(dor4e)={vdd/2} rise=1 td=25.2n
let restart_n4_early_ps = (r4e - 2.72187e-08) * 1e12
meas tran r4l when v(dor4l)={vdd/2} rise=1 td=25.2n
let restart_n4_late_ps = (r4l - 2.77812e-08) * 1e12
meas tran r5e when v(dor5e)={vdd/2} rise=1 td=25.2n
let restart_n5_early_ps = (r5e - 2.7275e-08) * 1e12
meas tran r5l when v(dor5l)={vdd/2} rise=1 td=25.2n
let restart_n5_late_ps = (r5l - 2.7725e-08) * 1e12
meas tran r6e when v(dor6e)={vdd/2} rise=1 td=25.2n
let restart_n6_early_ps = (r6e - 2.73125e-08) * 1e12
meas tran r6l when v(dor6l)={vdd/2} rise=1 td=25.2n
let restart_n6_late_ps = (r6l - 2.76875e-08) * 1e12

* slip: clean check, planted slip at the third pulse, recovered
meas tran slip_clean find v(slp6) at=23n
meas tran slip_planted find v(slp6) at=33n
meas tran slip_recovered find v(slp6) at=39n

* outbuf at 1.2 ghz (unit r6e) and at the counting frequency (unit c6)
meas tran r6ex when v(ipr6e)=v(inr6e) rise=1 td=30n
meas tran r6exd when v(ipr6e)=v(inr6e) fall=1 td=r6ex
meas tran r6ex2 when v(ipr6e)=v(inr6e) rise=2 td=30n
meas tran r6ecr when v(crr6e)={vdd/2} rise=1 td=r6ex
meas tran r6ecf when v(crr6e)={vdd/2} fall=1 td=r6ecr
meas tran r6ebr when v(crbr6e)={vdd/2} rise=1 td=r6exd
meas tran r6eor when v(cor6e)={vdd/2} rise=1 td=r6ex
meas tran r6eof when v(cor6e)={vdd/2} fall=1 td=r6eor
meas tran c6x when v(ipc6)=v(inc6) rise=1 td=30n
meas tran c6xd when v(ipc6)=v(inc6) fall=1 td=c6x
meas tran c6x2 when v(ipc6)=v(inc6) rise=2 td=30n
meas tran c6cr when v(crc6)={vdd/2} rise=1 td=c6x
meas tran c6cf when v(crc6)={vdd/2} fall=1 td=c6cr
meas tran c6br when v(crbc6)={vdd/2} rise=1 td=c6xd
meas tran c6or when v(coc6)={vdd/2} rise=1 td=c6x
meas tran c6of when v(coc6)={vdd/2} fall=1 td=c6or
let outbuf_duty_pct = (r6ecf - r6ecr) / (r6ex2 - r6ex) * 100
let outbuf_mismatch_ps = ((r6ecr - r6ex) - (r6ebr - r6exd)) * 1e12
let clk_out_duty_pct = (r6eof - r6eor) / (r6ex2 - r6ex) * 100
let outbuf_duty_top_pct = (c6cf - c6cr) / (c6x2 - c6x) * 100
let outbuf_mismatch_top_ps = ((c6cr - c6x) - (c6br - c6xd)) * 1e12
let outbuf_delay_ps = (r6ecr - r6ex) * 1e12

* power at 1.2 ghz, unit r6e
meas tran idiv avg i(vdiv) from=20n to=40n
meas tran ibuf avg i(vbuf) from=20n to=40n
let divider_power_mw = -idiv * v(vdd)[0] * 1e3
let outbuf_power_mw = -ibuf * v(vdd)[0] * 1e3
print count_error_n3 count_error_n4 count_error_n5 count_error_n6 restart_n3_early_ps restart_n3_late_ps restart_n4_early_ps restart_n4_late_ps restart_n5_early_ps restart_n5_late_ps restart_n6_early_ps restart_n6_late_ps slip_clean slip_planted slip_recovered outbuf_duty_pct outbuf_mismatch_ps clk_out_duty_pct outbuf_duty_top_pct outbuf_mismatch_top_ps outbuf_delay_ps divider_power_mw outbuf_power_mw
.endc
.end
