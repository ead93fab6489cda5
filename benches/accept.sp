wasvco acceptance ramp, VCT 0.3 to 1.0 V through 10 kohm
.include circuits/wasvco.spice
.csparam vdd={vdd}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.3 40u 0.3 340u 1.0 350u 1.0)
RSRC src vct 10k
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
set wr_singlescale
set wr_vecnames
save v(clk) v(vct) v(vout)
tran 10n 350u
wrdata accept.txt v(clk) v(vct)
meas tran vout_end_v find v(vout) at=350u
print vout_end_v
.endc
.end
