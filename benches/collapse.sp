wasvco source collapse with VOUT stored, VCT through a diode
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). The source, behind the rectifier's Schottky diode, holds VCT near
* 0.6 V (vsource 0.76 V, VOUT stored at 1.1 V) or 1.0 V (vsource 1.16 V, VOUT at
* 2.0 V) until tfade, a few cycles after the first doubler phase at each supply
* (first phases at VCT 0.6 V near 10 us at 1.2 V and 22 us at 0.9 V), then
* fades to 0 within 2 us. The run ends once RUN has fallen, or at 60 us.
.param vsource=0.76 vstored=1.1
.param tfade={vdd > 1.25 ? 14u : (vdd > 1.0 ? 16u : 28u)}
.csparam tfade={tfade}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 {vsource} {tfade} {vsource} {tfade+2u} 0)
RSRC src srcd 1k
XD srcd vct 0 schottky_nbl1 nx=10 ny=10
CRES vct 0 1n
* The node's other load on VCT is switched in as the source fades: 3.3 kohm down
* to 0.3 V, then 47 kohm, about 5 uA near the stop. With the macro's own draw of
* about 0.3 uA alone, the 1 nF reservoir would need some 300 us to fall from 0.3 V
* to the stop, far over one simulation. An S4 that closes with CT below VOUT
* returns 7 to 18 uA, more than the 47 kohm sinks, and holds VCT above the stop.
* Charge pumped back is taken at the macro's pin (qback).
RFAST vct fast 3.3k
SFAST fast fastcut bleedon 0 storeswitch
SCUT fastcut 0 vct 0 cutswitch
RSLOW vct slow 47k
SSLOW slow 0 bleedon 0 storeswitch
VBLEEDON bleedon 0 pwl(0 0 {tfade} 0 {tfade+0.1u} 1)
.model cutswitch sw vt=0.3 vh=0.005 ron=100 roff=1e13
VAM vct vctpin 0
VEN enx 0 pwl(0 0 0.5u 0 0.51u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* MACRO AND LOADS
XDUT vctpin vref en vout clk rdy vdd 0 wasvco
BLOAD vout 0 i=1u*(1+tanh((v(vout)-0.15)/0.03))
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f
* The node's storage on VOUT: 10 nF, set to vstored by the .ic below and held there
* by a bench switch through the first 0.3 us of the uic start, before EN rises.
CSTORE vout 0 10n
VSTORE store 0 {vstored}
VHOLD hold 0 pwl(0 1 0.3u 1 0.4u 0)
SSTORE store vout hold 0 storeswitch
.model storeswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* The operating point fails with the extracted core at tt and slow, and so does
* the transient fallback, so the run starts from uic with VCT and VOUT set here.
.ic v(vct)={vsource} v(vout)={vstored}

.control
set num_threads=1
let half = vdd/2
let low = vdd/10
save v(vct) v(vout) v(xdut.run) v(xdut.ph1) i(VAM)
stop when time > $&tfade when v(xdut.run) < $&low
tran 10n 60u 0 2n uic
let tend = time[length(time)-1]

* charge returned through the VCT pin once the source fades, to the run's end
let back = -i(VAM) * (i(VAM) lt 0)
meas tran qback integ back from=$&tfade to=$&tend
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran vct_start_v find v(vct) at=$&tfade
meas tran vout_start_v find v(vout) at=$&tfade
let run_v = v(xdut.run)[length(time)-1]
let vct_end_v = v(vct)[length(time)-1]
let qback_nc = qback*1e9
let run_fell = run_v lt half
let t_phase_us = t_phase*1e6
let t_end_us = tend*1e6
print qback_nc
print run_fell
print t_phase_us
print t_end_us
print vct_start_v
print vout_start_v
print vct_end_v
.endc
.end
