wasvco clock at VCT 0.5 V, doubler running
.include circuits/wasvco.spice
.csparam vdd={vdd}
* Each run ends about one to two clock periods after the last edge that it
* measures, and its length follows VDD, for the clock is slowest at 0.9 V. A
* corner whose clock is slower or faster than its supply suggests sets runscale.
.param runscale=1
.param tstop={runscale*(vdd > 1.25 ? 24u : (vdd > 1.0 ? 25u : 29u))}
.csparam tstop={tstop}
.option trtol=0.3 klu
* trtol 0.3 lets the whole macro run, with steps of at most 8 ns
* (doc/failures.rst, whole macro). The frequency is taken over four cycles from
* the second rising CLK edge after the first doubler phase, so the doubler runs
* at every corner.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.5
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
save v(clk) v(vct) v(vout) v(xdut.ph1)

tran 10n $&tstop 0 8n
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran t_from when v(clk)=$&half rise=2 td=$&t_phase
meas tran t_to when v(clk)=$&half rise=6 td=$&t_phase
meas tran vct_v avg v(vct) from=$&t_from to=$&t_to
meas tran vout_v avg v(vout) from=$&t_from to=$&t_to
let f_mhz = 4/(t_to - t_from)/1e6
let t_phase_us = t_phase*1e6
print f_mhz
print vct_v
print vout_v
print t_phase_us
.endc
.end
