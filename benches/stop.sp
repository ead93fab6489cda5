stop comparator: VCT triangle with the ring on RUN
* SUPPLIES
VDDA vdda 0 pwl(0 0 1u {vdd})
* VDDI stands in for the header: on before BIASOK, off once RUN has fallen, on again before the restart.
VDDI vddi 0 pwl(0 0 1.5u 0 2u {vdd} 136u {vdd} 137u 0 164u 0 165u {vdd})

* VCT AND VREF
VSRC vsrc 0 pwl(0 0.3 8u 0.3 10u 0.226 130u 0.196 136u 0 160u 0 166u 0.224 286u 0.254 290u 0.3 295u 0.3)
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
tran 20n 295u
let vhalf = 0.5*vsupply
meas tran t_biasok when v(biasok)=$&vhalf rise=1
meas tran t_run when v(run)=$&vhalf rise=1
meas tran v_stop find v(vct) when v(run)=$&vhalf fall=1 td=8u
meas tran v_restart find v(vct) when v(run)=$&vhalf rise=1 td=160u
meas tran run_at_zero_v avg v(run) from=140u to=158u
meas tran idda_halt avg i(vdda) from=140u to=158u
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
