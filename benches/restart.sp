wasvco restart from halt at VCT 0.3 V with VOUT stored at 0.7 V, then a fade
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). The source reaches 0.45 V so that VCT, behind the Schottky diode of
* the rectifier, comes near 0.3 V. It fades at tfade, a few cycles after the first
* doubler phase (near 39 us at 0.9 V), and the run ends once RUN has fallen.
.param tfade={vdd > 1.25 ? 32u : (vdd > 1.0 ? 34u : 44u)}
.csparam tfade={tfade}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.1 4u 0.1 6u 0.45 {tfade} 0.45 {tfade+2u} 0)
RSRC src srcd 1k
XD srcd vct 0 schottky_nbl1 nx=10 ny=10
CRES vct 0 1n
VAM vct vctpin 0
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* NODE LOAD ON VCT AFTER THE FADE
* 180 kohm with the macro's own draw takes the 1 nF from 0.29 V to the stop in
* about 60 us. An S4 that closes with CT below VOUT returns C(VOUT - 2 VCT) each
* cycle from the stored 0.7 V, about 2 uA near 0.3 V at slow, more than this
* load sinks, so VCT rises instead and RUN stays high.
RBLEED vct bleed 180k
SBLEED bleed 0 bleedon 0 storeswitch
VBLEEDON bleedon 0 pwl(0 0 {tfade} 0 {tfade+0.1u} 1)

* MACRO AND LOADS
XDUT vctpin vref en vout clk rdy vdd 0 wasvco
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f
* The node's storage on VOUT: 10 nF, set to 0.7 V by the .ic below and held there
* by a bench switch through the first 0.5 us of the uic start, before EN rises.
CSTORE vout 0 10n
VSTORE store 0 0.7
VHOLD hold 0 pwl(0 1 0.5u 1 0.6u 0)
SSTORE store vout hold 0 storeswitch
.model storeswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* The operating point fails with the extracted core, and so does the transient
* fallback, so the run starts from uic with VCT and VOUT set here.
.ic v(vct)=0.1 v(vout)=0.7

.control
set num_threads=1
let half = vdd/2
let low = vdd/10
save v(vct) v(vout) v(xdut.ph1) v(xdut.run) i(VAM)
stop when time > $&tfade when v(xdut.run) < $&low
tran 10n 125u 0 2n uic
let tend = time[length(time)-1]

* charge returned through the VCT pin, to the run's end
let back = -i(VAM) * (i(VAM) lt 0)
meas tran qback integ back from=6u to=$&tend
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran vct_phase_v find v(vct) when v(xdut.ph1)=$&half rise=1
meas tran vout_start_v find v(vout) at=0.8u
let run_v = v(xdut.run)[length(time)-1]
let vct_end_v = v(vct)[length(time)-1]
let vout_v = v(vout)[length(time)-1]

* rise of VCT over the run, zero where VCT fell
let rise = 1000*(vct_end_v - vct_phase_v)
let vct_rise_mv = rise * (rise gt 0)
let qback_nc = qback*1e9
let run_fell = run_v lt half
let t_phase_us = t_phase*1e6
let t_fade_us = tfade*1e6
let t_end_us = tend*1e6
print qback_nc
print run_fell
print vct_rise_mv
print t_phase_us
print t_fade_us
print t_end_us
print vout_start_v
print vout_v
print vct_phase_v
print vct_end_v
.endc
.end
