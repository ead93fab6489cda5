wasvco supply current halted with EN high and the source dark
.include circuits/wasvco.spice
.csparam vdd={vdd}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.6 30u 0.6 50u 0)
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
save i(VDD) v(xdut.run) v(vct)
tran 20n 150u
meas tran trun when v(xdut.run)=$&half fall=1
meas tran idd avg i(VDD) from=100u to=150u
meas tran run_v find v(xdut.run) at=150u
let idd_na = -idd*1e9
print idd_na
print run_v
.endc
.end
