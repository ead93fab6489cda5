wasvco restart from halt at VCT 0.3 V with VOUT stored at 0.7 V
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). VOUT starts at 0.7 V from the .ic below, and a bench switch holds
* it there through the first 0.5 us of the uic start, then opens before EN rises.
* The source reaches 0.45 V so that VCT, behind the Schottky diode of the
* rectifier, comes near 0.3 V.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.1 4u 0.1 6u 0.45)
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

* MACRO, VOUT STORED AND UNLOADED
XDUT vctpin vref en vout clk rdy vdd 0 wasvco
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f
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
save v(vct) v(vout) v(xdut.ph1) v(xdut.run) i(VAM)
tran 10n 56u 0 2n uic
let back = -i(VAM) * (i(VAM) lt 0)
meas tran qback integ back from=6u to=56u
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran vout_start_v find v(vout) at=0.8u
meas tran vout_v find v(vout) at=56u
meas tran vct_end_v find v(vct) at=56u
let qback_nc = qback*1e9
let t_phase_us = t_phase*1e6
print qback_nc
print t_phase_us
print vout_start_v
print vout_v
print vct_end_v
.endc
.end
