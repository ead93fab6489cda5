doubler block: source fades under a charged VOUT while the phases keep running

.param vstart=0.6 high=0
* The high point stores VOUT 40 mV under the corner's output limit (DC trip of
* LIMOK with the bench's VDDP: 1.535 V at tt, 1.709 V at slow, 1.259 V at fast),
* so S4 still switches there.
.param vhigh={vdd < 1.0 ? 1.67 : (vdd > 1.3 ? 1.22 : 1.49)}
.param vstored={high > 0 ? vhigh : 1.1}
.param fclk={vdd < 1.0 ? 0.66e6 : (vdd > 1.3 ? 1.3e6 : 0.96e6)}
.param period={1/fclk} width={period/2-50n} thold=2u tfade=5u tzero=25u

* With the S4 comparator held closing, the run at slow stopped with 'Timestep
* too small' on VBST at 14.9 us. trtol 0.3 carries it, as it does the doubler
* bench.
.option trtol=0.3

* SUPPLIES
Vddp VDDP 0 {vdd}
Vbsrc vbsrc 0 {2*vdd}
Rbst vbsrc VBST 1k
Cbst VBST 0 10p

* FADING HARVESTER
Vsrc vsrc 0 pwl(0 {vstart} {tfade} {vstart} {tzero} 0)
Rsrc vsrc vres 1k
Cres vres 0 1n
Vin vres VCT 0

* PHASES, HELD WHILE VOUT AND VCT ARE CHARGED
Vhold HOLD 0 pwl(0 {vdd} {thold} {vdd} {thold+5n} 0)
Vph1 PH1 0 pulse(0 {vdd} {thold+20n} 5n 5n {width} {period})
Vph2 PH2 0 pulse(0 {vdd} {thold+period/2+20n} 5n 5n {width} {period})
Vph1h PH1H 0 pulse(0 {2*vdd} {thold+20n} 5n 5n {width} {period})
Vph2h PH2H 0 pulse(0 {2*vdd} {thold+period/2+20n} 5n 5n {width} {period})
Vstore vstore 0 {vstored}
Spre VOUT vstore HOLD 0 precharge
Cstore VOUT 0 10n                                      $ the node's storage on VOUT
Sres vres vsrc HOLD 0 precharge
.model precharge sw vt=0.4 vh=0.05 ron=100 roff=1e12

XD VCT VOUT VBST PH1 PH2 PH1H PH2H HOLD 0 VDDP 0 doubler

.control
set num_threads=1
save v(VOUT) v(VCT) i(Vin) v(xd.g4) v(xd.ct)
* Steps of at most 5 ns: with 10 ns and CFLY at 25 pF the run at tt stopped with
* "Timestep too small" on VBST at 4.0 us.

* VCT 0.6 V UNDER 1.1 V
tran 5n 45u 0 5n
let back = -i(Vin) * (i(Vin) lt 0)
meas tran qback integ back from=5u to=45u
meas tran qnet integ i(Vin) from=5u to=45u
meas tran vct_end find v(VCT) at=45u
meas tran vout_end find v(VOUT) at=45u
meas tran g4_late max v(xd.g4) from=30u to=45u
let qback_nc = qback*1e9
let qnet_nc = qnet*1e9
let vct_end_v = vct_end
let vout_end_v = vout_end
print qback_nc qnet_nc vct_end_v vout_end_v

* VCT 1.0 V UNDER THE OUTPUT LIMIT
alterparam vstart=1.0
alterparam high=1
reset
tran 5n 45u 0 5n
let back = -i(Vin) * (i(Vin) lt 0)
meas tran qback integ back from=5u to=45u
meas tran qnet integ i(Vin) from=5u to=45u
meas tran vct_end find v(VCT) at=45u
meas tran vout_end find v(VOUT) at=45u
meas tran g4max max v(xd.g4)
meas tran vout_max max v(VOUT)
let high_qback_nc = qback*1e9
let high_qnet_nc = qnet*1e9
let high_vct_end_v = vct_end
let high_vout_end_v = vout_end
let high_vg4_max_v = g4max
let high_vout_max_v = vout_max
print high_qback_nc high_qnet_nc high_vct_end_v high_vout_end_v high_vg4_max_v high_vout_max_v
.endc
.end
