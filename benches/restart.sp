wasvco restart from halt at VCT 0.3 V with VOUT stored at 0.7 V
.include circuits/wasvco.spice
.csparam vdd={vdd}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.1 20u 0.1 25u 0.3)
RSRC src srcd 1k
XD srcd vct dpantenna l=10u w=10u
CRES vct 0 1n
VAM vct vctpin 0
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* MACRO AND LOADS
XDUT vctpin vref en vout clk rdy vdd 0 wasvco
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f
.ic v(vout)=0.7

.control
set num_threads=1
save v(vct) v(vout) i(VAM)
tran 20n 120u
let back = -i(VAM) * (i(VAM) lt 0)
meas tran qback integ back from=20u to=120u
meas tran vout_v find v(vout) at=120u
let qback_nc = qback*1e9
print qback_nc
print vout_v
.endc
.end
