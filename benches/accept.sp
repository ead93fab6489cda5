wasvco acceptance ramp, VCT 0.3 to 1.0 V through 10 kohm
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 lets the whole macro run, with steps of at most 8 ns
* (doc/failures.rst, whole macro). The 10 kohm and 1 nF source lags the ramp by
* about 0.3 V, so the source runs to 1.25 V for the pin to pass 1.0 V; each
* cycle's frequency is divided by the pin voltage averaged over that cycle.

* SUPPLY AND INPUTS
* The operating point fails, and the transient one leaves the reservoir at about
* 0.2 V, under the restart threshold. A bench switch charges it to the source
* through 100 ohm and opens before EN rises, so the ring starts at 0.31 V and
* runs steadily by the start of the ramp at 5 us, where the measurement begins.
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.31 5u 0.31 28u 1.25 36u 1.25)
RSRC src vct 10k
CRES vct 0 1n
VFILL fill 0 pwl(0 1 0.7u 1 0.8u 0)
SFILL src vct fill 0 fillswitch
.model fillswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13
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
save v(clk) v(vct) v(vout) v(xdut.ph1)
tran 10n 36u 0 2n
wrdata accept.txt v(clk) v(vct) v(xdut.ph1)
meas tran vout_end_v avg v(vout) from=34u to=36u
print vout_end_v
.endc
.end
