wasvco terminal voltages at VDD 1.32 V, EN rising at VCT 1.0 V into an empty VOUT, then EN falling
.include circuits/wasvco.spice
.option interp trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). The unloaded VOUT climbs toward 2 VCT and stops at the
* doubler's output limit, where S4 stops switching.

* SUPPLY AND INPUTS
VDD vdd 0 1.32
VSRC src 0 1.0
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u 1.32 18u 1.32 18.01u 0)
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* MACRO, VOUT UNLOADED
XDUT vct vref en vout clk rdy vdd 0 wasvco
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f

.control
set num_threads=1
tran 10n 22u 0 2n
write stress.raw
meas tran vout_peak_v max v(vout)
meas tran vbst_peak_v max v(xdut.vbst)
print vout_peak_v
print vbst_peak_v

* JUNCTION FORWARD BIAS
* For a PMOS a source or drain above its n-well, for an NMOS a p-well above
* its source or drain: the booster's transfer and refresh pairs, XFF, and XPC
* in each bootstrapped gate.
let fwd = v(xdut.xclk.pumpa) - v(xdut.xclk.wellt)
let next = v(xdut.xclk.pumpb) - v(xdut.xclk.wellt)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xclk.wellt)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.xclk.pumpa)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.xclk.pumpb)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.vddp)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.vpre) - v(xdut.vbst)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb1.t) - v(xdut.xdbl.xb1.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xdbl.xb1.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb3.t) - v(xdut.xdbl.xb3.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xdbl.xb3.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb4.t) - v(xdut.xdbl.xb4.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.vpre) - v(xdut.xdbl.xb4.w)
let fwd = (fwd + next + abs(fwd - next))/2
meas tran junction_v max fwd
print junction_v
.endc
.end
