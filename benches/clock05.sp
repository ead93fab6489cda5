wasvco clock at VCT 0.5 V, doubler running
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). The frequency is taken over six cycles from 12 us; the doubler
* runs from about 9 us at fast, 12 us at tt and 15 us at slow.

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
save v(clk) v(vct) v(vout)
tran 10n 24u 0 2n
meas tran tcycles trig v(clk) val=$&half rise=1 td=12u targ v(clk) val=$&half rise=7 td=12u
meas tran vct_v avg v(vct) from=12u to=24u
meas tran vout_v avg v(vout) from=12u to=24u
let f_mhz = 6/tcycles/1e6
print f_mhz
print vct_v
print vout_v
.endc
.end
