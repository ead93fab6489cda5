wasvco supply current halted with EN high and the source dark
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). The source runs the macro for a few cycles and then goes dark.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.5 6u 0.5 8u 0)
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* MACRO AND LOADS
XDUT vct vref en vout clk rdy vdd 0 wasvco
BLOAD vout 0 i=1u*(1+tanh((v(vout)-0.15)/0.03))
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f

.control
set num_threads=1
let half = vdd/2
save i(VDD) v(xdut.run) v(vct) v(clk)
tran 20n 40u 0 2n
meas tran tclk when v(clk)=$&half rise=2
meas tran trun when v(xdut.run)=$&half fall=1
meas tran idd avg i(VDD) from=30u to=40u
meas tran idd_early avg i(VDD) from=20u to=30u
meas tran run_v find v(xdut.run) at=40u
let idd_na = -idd*1e9
let idd_early_na = -idd_early*1e9
print idd_na
print idd_early_na
print run_v
let clock_us = tclk*1e6
print clock_us
.endc
.end
