wasvco EN rising with the source dark
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). VCT sits at vdark, 0 or inside the hysteresis, while EN rises at
* 1 us. BIASOK comes about 6 us after EN at slow, so the run goes on to 14 us.
.param vdark=0

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 {vdark}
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
save i(VDD) v(xdut.run) v(xdut.xcore.biasok) v(clk)
tran 20n 14u 0 2n

* RUN, CLK AND CHARGE FROM VDD
meas tran run_max_v max v(xdut.run) from=0 to=14u
meas tran t_biasok when v(xdut.xcore.biasok)=$&half rise=1
meas tran q_vdd integ i(VDD) from=1u to=14u
let n = length(time)
let clk_high = v(clk) gt half
let clk_now = clk_high[1,n-1]
let clk_was = clk_high[0,n-2]
let clk_rises = clk_now gt clk_was
let clk_edges = mean(clk_rises)*length(clk_rises)
let biasok_us = (t_biasok - 1u)*1e6
let q_pc = -q_vdd*1e12
print run_max_v
print clk_edges
print q_pc
print biasok_us
.endc
.end
