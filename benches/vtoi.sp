vtoi block: IRING against VCT
* SUPPLIES
VDDA vdda 0 pwl(0 0 1u 0 2u {vdd})
VDDI vddi 0 pwl(0 0 6u 0 7u {vdd})

* VCT SOURCE
VSRC vsrc 0 pwl(0 0.3 20u 0.3 20.1u 0.5 40u 0.5 40.1u 0.6 60u 0.6 60.1u 1.0 80u 1.0)
RSRC vsrc vct 1k
CRES vct 0 1n

* DUT AND RING INPUT
XVTOI vct iring pbias biasok vdda vddi 0 vtoi
VIR iring iload 0
XLOAD iload iload 0 0 sg13_lv_nmos w=2u l=2u

.csparam vsupply={vdd}

.control
set num_threads=1
save v(vct) v(biasok) v(pbias) i(vir) i(vdda) i(vddi) v(xvtoi.vdiv) v(xvtoi.vr) v(xvtoi.otao) v(xvtoi.fd) v(iring) v(xvtoi.nbias) v(xvtoi.start)
tran 20n 80u
let vhalf = 0.5*vsupply
meas tran t_biasok when v(biasok)=$&vhalf rise=1
let t_biasok_us = (t_biasok - 1u)*1e6
meas tran iring03 avg i(vir) from=17u to=19.5u
meas tran iring05 avg i(vir) from=37u to=39.5u
meas tran iring06 avg i(vir) from=57u to=59.5u
meas tran iring10 avg i(vir) from=77u to=79.5u
meas tran vct03 avg v(vct) from=17u to=19.5u
meas tran vct05 avg v(vct) from=37u to=39.5u
meas tran vct06 avg v(vct) from=57u to=59.5u
meas tran vct10 avg v(vct) from=77u to=79.5u
meas tran idda_na avg i(vdda) from=37u to=39.5u
meas tran iddi_na avg i(vddi) from=37u to=39.5u
let iring03_na = iring03*1e9
let iring05_na = iring05*1e9
let iring06_na = iring06*1e9
let iring10_na = iring10*1e9
let g03 = iring03/vct03
let g05 = iring05/vct05
let g06 = iring06/vct06
let g10 = iring10/vct10
let gmean = (g03+g05+g06+g10)/4
let dev03 = 100*(g03/gmean-1)
let dev05 = 100*(g05/gmean-1)
let dev06 = 100*(g06/gmean-1)
let dev10 = 100*(g10/gmean-1)
let idda = -idda_na*1e9
let iddi = -iddi_na*1e9
echo "t_biasok_us = $&t_biasok_us"
echo "iring03_na = $&iring03_na"
echo "iring05_na = $&iring05_na"
echo "iring06_na = $&iring06_na"
echo "iring10_na = $&iring10_na"
echo "dev03_pct = $&dev03"
echo "dev05_pct = $&dev05"
echo "dev06_pct = $&dev06"
echo "dev10_pct = $&dev10"
echo "idda_na = $&idda"
echo "iddi_na = $&iddi"
.endc
.end
