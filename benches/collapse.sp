wasvco source collapse with VOUT charged to 1.1 V, VCT through a diode
.include circuits/wasvco.spice
.csparam vdd={vdd}
.param vstart=0.6 vstored=1.1

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 {vstart} 40u {vstart} 140u 0)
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
BLOAD vout 0 i=1u*(1+tanh((v(vout)-0.15)/0.03))
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f
.ic v(vout)={vstored}

.control
set num_threads=1
let half = vdd/2
save v(vct) v(vout) v(xdut.run) i(VAM)
tran 20n 200u

* charge returned through the VCT pin once the source fades
let back = -i(VAM) * (i(VAM) lt 0)
meas tran qback integ back from=40u to=200u
meas tran run_v find v(xdut.run) at=200u
meas tran vct_end_v find v(vct) at=200u
let qback_nc = qback*1e9
let run_fell = run_v lt half
print qback_nc
print run_fell
print vct_end_v
.endc
.end
