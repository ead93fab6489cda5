wasvco terminal voltages, VDD falling from 1.32 V with VBST and VOUT charged
.include circuits/wasvco.spice
.option interp

* SUPPLY AND INPUTS
VDD vdd 0 pwl(0 1.32 60u 1.32 70u 0)
VSRC src 0 1.0
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u 1.32 60u 1.32 70u 0)
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* MACRO, VOUT UNLOADED
XDUT vct vref en vout clk rdy vdd 0 wasvco
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f

.control
set num_threads=1
tran 20n 160u
write stress.raw
meas tran vout_peak_v max v(vout)
meas tran vbst_peak_v max v(xdut.vbst)
print vout_peak_v
print vbst_peak_v
.endc
.end
