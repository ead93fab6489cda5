clock generator block bench

.param fclk = {vdd < 1.0 ? 0.66e6 : (vdd > 1.3 ? 1.08e6 : 0.96e6)}
.param period = {1/fclk}

* Runs stalled with 'timestep too small' about 1 ns into a rising CLK edge
* whenever VBST was left to the pump, at a different edge for every small
* change. These options carried every corner through; the shunts leak 0.25 nA
* from VBST, well under its load.
.option abstol=1e-11 rshunt=1e10 trtol=1

* SUPPLIES: VDDP FROM ITS HEADER, ON WHILE HALT IS LOW; THE SECOND COPY'S RAIL
* COLLAPSES WITH HALT LOW
Vdd vdd 0 {vdd}
Venb enb 0 0
Vhalt halt 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 32u 0 32.01u {vdd})
XR enb halt vdda vddai vddp vdd 0 rails
Vddc vddc 0 pwl(0 0 1u {vdd} 32u {vdd} 34u 0)

* CLK FROM A BUFFER LIKE THE RING'S, RDY AFTER TEN MICROSECONDS
Vbuf vbuf 0 pwl(0 0 1u {vdd} 32u {vdd} 34u 0)
Vclk clksource 0 pulse(0 {vdd} 2u 3n 3n {period/2 - 3n} {period})
XB1P clkm clksource vbuf vbuf sg13_lv_pmos w=1u l=0.13u
XB1N clkm clksource 0 0 sg13_lv_nmos w=0.5u l=0.13u
XB2P clk clkm vbuf vbuf sg13_lv_pmos w=1u l=0.13u
XB2N clk clkm 0 0 sg13_lv_nmos w=0.5u l=0.13u
XB3P clkcm clksource vbuf vbuf sg13_lv_pmos w=1u l=0.13u
XB3N clkcm clksource 0 0 sg13_lv_nmos w=0.5u l=0.13u
XB4P clkc clkcm vbuf vbuf sg13_lv_pmos w=1u l=0.13u
XB4N clkc clkcm 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLclk clk 0 cparasitic c=20f
XLclkc clkc 0 cparasitic c=20f
Vrdy rdy 0 pwl(0 0 {2u + 8.3*period} 0 {2u + 8.3*period + 2n} {vdd} 32u {vdd} 32.01u 0)
Vrdyc rdyc 0 pwl(0 0 {2u + 8.3*period} 0 {2u + 8.3*period + 2n} {vdd} 32u {vdd} 32.01u 0)

X1 clk rdy halt vbst ph1 ph2 ph1h ph2h vddp 0 clkgen
X2 clkc rdyc 0 vbstc ph1c ph2c ph1hc ph2hc vddc 0 clkgen

* DOUBLER AT VCT 0.6 V WITH 2 UA, HELD UNTIL RDY
Vsrc vsrc 0 0.6
Rsrc vsrc vct 1k
Cres vct 0 1n
Vhold hold 0 pwl(0 {vdd} {2u + 8.3*period} {vdd} {2u + 8.3*period + 2n} 0 32u 0 32.01u {vdd})
XD vct vout vbst ph1 ph2 ph1h ph2h hold halt vddp 0 doubler
Bload vout 0 i=2u*(1-exp(-max(v(vout),0)/0.05))
XW1 ph1h 0 cparasitic c=20f
XW2 ph2h 0 cparasitic c=20f
XW3 vbst 0 cparasitic c=20f

* LOADS OF THE SECOND COPY
XL1c ph1c 0 cparasitic c=50f
XL2c ph2c 0 cparasitic c=50f
XL3c ph1hc 0 cparasitic c=200f
XL4c ph2hc 0 cparasitic c=200f
Ivbstc vbstc 0 pwl(0 0 2u 0 3u 0.5u 32u 0.5u 34u 0)

.save v(rdy) v(vddp) v(vbst) v(ph1) v(ph2) v(ph1h) v(ph2h) i(Vdd) v(x1.pumpa) v(x1.pumpb) v(vout)
.save v(vddc) v(vbstc) v(x2.pumpa) v(x2.pumpb)

.control
set num_threads=1
tran 5n 40u

* SETTLED VBST UNDER LOAD
meas tran vbst_v min v(vbst) from=20u to=31u
meas tran vbst_mean avg v(vbst) from=20u to=31u

* NON-OVERLAP GAPS, LOW SIDE AT VDDP/2, HIGH SIDE AT VBST/2
let half = v(vddp)/2
let halfh = v(vbst)/2
let p1 = v(ph1) - half
let p2 = v(ph2) - half
let p1h = v(ph1h) - halfh
let p2h = v(ph2h) - halfh
meas tran t1f when p1=0 fall=1 td=20u
meas tran t2r when p2=0 rise=1 td=$&t1f
meas tran t2f when p2=0 fall=1 td=$&t2r
meas tran t1r when p1=0 rise=1 td=$&t2f
meas tran t1hf when p1h=0 fall=1 td=20u
meas tran t2hr when p2h=0 rise=1 td=$&t1hf
meas tran t2hf when p2h=0 fall=1 td=$&t2hr
meas tran t1hr when p1h=0 rise=1 td=$&t2hf
let g1 = t2r - t1f
let g2 = t1r - t2f
let g3 = t2hr - t1hf
let g4 = t1hr - t2hf
let ga = (g1 + g2 - abs(g1 - g2))/2
let gb = (g3 + g4 - abs(g3 - g4))/2
let gap_ns = 1e9*(ga + gb - abs(ga - gb))/2
let gaps_ns = 1e9*vector(4)
let gaps_ns[0] = 1e9*g1
let gaps_ns[1] = 1e9*g2
let gaps_ns[2] = 1e9*g3
let gaps_ns[3] = 1e9*g4

* FIRST PHASE AFTER RDY AGAINST A SETTLED ONE
meas tran tfirst_r when p1=0 rise=1 td=3u
meas tran tfirst_f when p1=0 fall=1 td=$&tfirst_r
meas tran tlater_r when p1=0 rise=1 td=20u
meas tran tlater_f when p1=0 fall=1 td=$&tlater_r
meas tran tfirst2 when p2=0 rise=1 td=3u
meas tran tfirst2_f when p2=0 fall=1 td=$&tfirst2
let first_ph1_ns = 1e9*(tfirst_f - tfirst_r)
let ph1_ns = 1e9*(tlater_f - tlater_r)
let first_ph2_ns = 1e9*(tfirst2_f - tfirst2)
let rd = v(rdy) - half
meas tran trdy when rd=0 rise=1 td=3u
let rdy_to_ph1_ns = 1e9*(tfirst_r - trdy)

* SUPPLY CURRENT THROUGH THE HEADER OVER SIX WHOLE PERIODS
meas tran tw0 when p1=0 rise=1 td=20u
meas tran tw1 when p1=0 rise=7 td=20u
meas tran iddp avg i(Vdd) from=tw0 to=tw1
let idd_ua = -iddp/1e-6

* DISCHARGE AFTER HALT
meas tran tdis when v(vbst)=0.1 fall=last
let discharge_us = (tdis - 32u)/1e-6

* REFRESH PAIR, LARGEST VOLTAGE ACROSS TWO TERMINALS
let lva = abs(v(x1.pumpa) - v(vddp))
let lvb = abs(v(x1.pumpb) - v(vddp))
let lvab = abs(v(x1.pumpa) - v(x1.pumpb))
let lvc = abs(v(x2.pumpa) - v(vddc))
let lvd = abs(v(x2.pumpb) - v(vddc))
let lvcd = abs(v(x2.pumpa) - v(x2.pumpb))
meas tran lv1 max lva
meas tran lv2 max lvb
meas tran lv3 max lvab
meas tran lv4 max lvc
meas tran lv5 max lvd
meas tran lv6 max lvcd
let lvx = (lv1 + lv2 + abs(lv1 - lv2))/2
let lvy = (lv3 + lv4 + abs(lv3 - lv4))/2
let lvz = (lv5 + lv6 + abs(lv5 - lv6))/2
let lvxy = (lvx + lvy + abs(lvx - lvy))/2
let refresh_max_v = (lvxy + lvz + abs(lvxy - lvz))/2
meas tran vbst_collapse_v find v(vbstc) at=40u
meas tran vout_v avg v(vout) from=20u to=31u

print vbst_v vbst_mean vout_v gap_ns first_ph1_ns ph1_ns first_ph2_ns rdy_to_ph1_ns idd_ua discharge_us refresh_max_v vbst_collapse_v
.endc
.end
