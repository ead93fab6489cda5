stop comparator: VCT triangle with the ring on RUN
.option trtol=0.1
* trtol 0.1 keeps Newton from running away as the comparator flips (doc/failures.rst,
* whole macro). With 0.3 and 1 us steps, 5 of 30 slow samples stopped there.

* SUPPLIES
VDDA vdda 0 pwl(0 0 1u {vdd})
* VDDI is on for the start, off through the falling ramp and the halt, and on again
* before the restart. The ring on VDDI can't reach the comparator here because VDDA
* is ideal, and a running ring would cost most of the simulation on the slow ramp.
VDDI vddi 0 pwl(0 0 1.5u 0 2u {vdd} 3u {vdd} 4u 0 639u 0 640u {vdd})

* VCT AND VREF
* The comparator lags a falling VCT by about 11 us and a rising one by about 5 us,
* so the ramps run at 0.05 and 0.1 mV/us to keep each reading within 0.6 mV.
VSRC vsrc 0 pwl(0 0.3 3u 0.3 5u 0.226 605u 0.196 611u 0 635u 0 641u 0.224 941u 0.254)
RSRC vsrc vct 1k
CRES vct 0 1n
VREFS vrefs 0 0.225
RREF vrefs vref 100k
CREF vref 0 1p

* BLOCKS AND RUN LOAD
XVTOI vct iring pbias biasok vdda vddi 0 vtoi
XCMP vct vref pbias biasok run vdda 0 stopcmp
XRING iring run clk vddi 0 ring

.csparam vsupply={vdd}
.control
set num_threads=1
save v(vct) v(run) v(biasok) i(vdda)
* The run ends once RUN passes 0.8 V (under VDDA at every corner) on the second
* ramp, since the ring runs from there on.
stop when time > 635u when v(run) > 0.8
tran 1u 942u
let vhalf = 0.5*vsupply
meas tran t_biasok when v(biasok)=$&vhalf rise=1
meas tran t_run when v(run)=$&vhalf rise=1
meas tran v_stop find v(vct) when v(run)=$&vhalf fall=1 td=3u
meas tran v_restart find v(vct) when v(run)=$&vhalf rise=1 td=635u
meas tran run_at_zero_v avg v(run) from=615u to=633u
meas tran idda_halt avg i(vdda) from=615u to=633u
let t_decide_us = (t_run - t_biasok)*1e6
let idda_halt_na = -idda_halt*1e9
let hysteresis_mv = (v_restart - v_stop)*1e3
echo "v_stop = $&v_stop"
echo "v_restart = $&v_restart"
echo "hysteresis_mv = $&hysteresis_mv"
echo "run_at_zero_v = $&run_at_zero_v"
echo "t_decide_us = $&t_decide_us"
echo "idda_halt_na = $&idda_halt_na"
.endc
.end
