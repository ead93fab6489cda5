wasvco supply current with EN low
.include circuits/wasvco.spice
.csparam vdd={vdd}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.6
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 0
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
save i(VDD) i(VSRC)
tran 100n 40u
meas tran idd avg i(VDD) from=20u to=40u
meas tran isrc avg i(VSRC) from=20u to=40u
let idd_na = -idd*1e9
let ivct_na = -isrc*1e9
print idd_na
print ivct_na
.endc
.end
