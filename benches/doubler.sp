doubler block: pumping at Vct 0.6 V with 2 uA, from empty and from a stored 0.7 V

.param vct=0.6 iload=2u vstore=0
.param fclk={vdd < 1.0 ? 0.66e6 : (vdd > 1.3 ? 1.3e6 : 0.96e6)}
.param period={1/fclk} width={period/2-50n} thold=2u tstop=60u

* At slow the run stopped with 'timestep too small' at 42.2 us, as S4 turned on,
* once S4 precharged from its limited rail. trtol 0.3 carries every corner, as it
* does the whole macro.
.option trtol=0.3

* SUPPLIES
Vddp VDDP 0 {vdd}
Vbsrc vbsrc 0 {2*vdd}
Vbst vbsrc vbm 0
Rbst vbm VBST 1k
Cbst VBST 0 10p

* HARVESTER
Vsrc vsrc 0 {vct}
Rsrc vsrc vres 1k
Cres vres 0 1n
Vin vres VCT 0

* PHASES, HELD AT FIRST
Vhold HOLD 0 pwl(0 {vdd} {thold} {vdd} {thold+5n} 0)
Vph1 PH1 0 pulse(0 {vdd} {thold+20n} 5n 5n {width} {period})
Vph2 PH2 0 pulse(0 {vdd} {thold+period/2+20n} 5n 5n {width} {period})
Vph1h PH1H 0 pulse(0 {2*vdd} {thold+20n} 5n 5n {width} {period})
Vph2h PH2H 0 pulse(0 {2*vdd} {thold+period/2+20n} 5n 5n {width} {period})

* LOAD AND STORED CHARGE
Bload VOUT 0 i={iload}*(1-exp(-max(v(VOUT),0)/0.05))
Vstore vstore 0 {vstore}
Spre VOUT vstore HOLD 0 precharge
.model precharge sw vt=0.4 vh=0.05 ron=100 roff=1e12

XD VCT VOUT VBST PH1 PH2 PH1H PH2H HOLD 0 VDDP 0 doubler

.control
set num_threads=1
save v(VOUT) v(VCT) v(VBST) i(Vin) i(Vddp) i(Vbst) v(xd.g1) v(xd.g2) v(xd.g3) v(xd.g4) v(xd.ct) v(xd.cb)
save v(xd.vpre) v(xd.xb1.t) v(xd.xb1.w) v(xd.xb3.t) v(xd.xb3.w) v(xd.xb4.t) v(xd.xb4.w)
tran 2n 60u 0 5n
meas tran vout_min min v(VOUT) from=45u to=60u
meas tran vout_mean avg v(VOUT) from=45u to=60u
meas tran vct_mean avg v(VCT) from=45u to=60u
meas tran iin avg i(Vin) from=45u to=60u
meas tran iddp avg i(Vddp) from=45u to=60u
meas tran ibst avg i(Vbst) from=45u to=60u
meas tran vout_10us find v(VOUT) at=12u
meas tran vpre_v avg v(xd.vpre) from=45u to=60u

* HIGHEST FORWARD BIAS INTO THE PRECHARGE DEVICES' WELLS
let f1 = max(v(VBST) - v(xd.xb1.w), v(xd.xb1.t) - v(xd.xb1.w))
let f3 = max(v(VBST) - v(xd.xb3.w), v(xd.xb3.t) - v(xd.xb3.w))
let f4 = max(v(xd.vpre) - v(xd.xb4.w), v(xd.xb4.t) - v(xd.xb4.w))
let fwd = max(max(f1, f3), f4)
meas tran well_fwd max fwd from=45u to=60u
let well_fwd_v = well_fwd
meas tran vg1 max v(xd.g1)
meas tran vg2 max v(xd.g2)
meas tran vg3 max v(xd.g3)
meas tran vg4 max v(xd.g4)
let gates = max(max(v(xd.g1), v(xd.g2)), max(v(xd.g3), v(xd.g4)))
meas tran hold_gate max gates from=0 to=1.9u
let hold_gate_v = hold_gate
let iin_ua = iin*1e6
let eff_pct = 100*vout_mean*2e-6/(vct_mean*iin)
let vgate_max_v = max(max(vg1, vg2), max(vg3, vg4))
let iddp_na = -iddp*1e9
let ibst_ua = ibst*1e6
print vout_min vout_mean iin_ua eff_pct vgate_max_v vg1 vg2 vg3 vg4 iddp_na ibst_ua vpre_v well_fwd_v vout_10us vct_mean hold_gate_v

* RESTART FROM A STORED 0.7 V
alterparam vstore=0.7
reset
tran 2n 40u 0 5n
meas tran vout_stored avg v(VOUT) from=30u to=40u
let stored_vout_mean = vout_stored
print stored_vout_mean
.endc
.end
