wasvco wake-up at VCT 0.3 V with VDD rising while EN is high
.include circuits/wasvco.spice
.csparam vsupply={vdd}
.option trtol=0.1 klu
* trtol and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). With trtol 0.3 the slow run stopped with 'Timestep too small'
* at 14.6 us, as VDD rose; with 0.1 it ran. Ring cycles are counted by the post
* script, qualified cycles only.

* SUPPLY AND INPUTS
VDD vdd 0 pwl(0 0 2u 0 12u {vdd})
VSRC src 0 0.3
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 2u 0 12u {vdd})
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
set wr_singlescale
set wr_vecnames
* v(vdd) is saved, so the supply's value goes by the name vsupply
let half = vsupply/2
save v(xdut.rdyi) v(vdd) v(en) v(xdut.ph1) v(xdut.clki) v(xdut.seqen)
tran 10n 54u 0 2n
wrdata wakevdd.txt v(xdut.clki) v(xdut.seqen) v(xdut.ph1)
let high = 0.9*vsupply
meas tran t_en when v(vdd)=$&high rise=1
meas tran t_phase when v(xdut.ph1)=$&half rise=1
let t_us = (t_phase - t_en)*1e6
print t_us
.endc
.end
