quantizer decisions for both signs of w
.include $ROOT/spice/references.param
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* integrator outputs through their output resistance
* w steps through +200, -200, +2, -2, +2 and -2 mV, the last pair with y1 near its full swing
vy1p y1p_source 0 pwl(0 0.6600 390n 0.6600 410n 0.6600 890n 0.6600 910n 0.5600 1390n 0.5600 1410n 0.6050 1890n 0.6050 1910n 0.6150 2390n 0.6150 2410n 0.4650 2890n 0.4650 2910n 0.7550)
vy1n y1n_source 0 pwl(0 0.5600 390n 0.5600 410n 0.5600 890n 0.5600 910n 0.6600 1390n 0.6600 1410n 0.6150 1890n 0.6150 1910n 0.6050 2390n 0.6050 2410n 0.7550 2890n 0.7550 2910n 0.4650)
vy2p y2p_source 0 pwl(0 0.6350 390n 0.6350 410n 0.6350 890n 0.6350 910n 0.5850 1390n 0.5850 1410n 0.6130 1890n 0.6130 1910n 0.6070 2390n 0.6070 2410n 0.6830 2890n 0.6830 2910n 0.5370)
vy2n y2n_source 0 pwl(0 0.5850 390n 0.5850 410n 0.5850 890n 0.5850 910n 0.6350 1390n 0.6350 1410n 0.6070 1890n 0.6070 1910n 0.6130 2390n 0.6130 2410n 0.5370 2890n 0.5370 2910n 0.6830)
ry1p y1p_source y1p 1k
ry1n y1n_source y1n 1k
ry2p y2p_source y2p 1k
ry2n y2n_source y2n 1k
vvcm vcm_source 0 {vcm_level}
rvcm vcm_source vcm 50

* bias block stand-in
ibias ib 0 5u

* integ phases and the comparator clock
vinteg integ_source integ_start pulse(0 {vdd} 343.75n 500p 500p 124.5n 500n)
vintegb integb_source integb_start pulse({vdd} 0 343.75n 500p 500p 124.5n 500n)

* a reset for the first 20 ns, so the operating point has no floating top plate
vstart integ_start 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vstartb integb_start 0 pwl(0 {-vdd} 20n {-vdd} 20.5n 0)

rinteg integ_source integ 100
rintegb integb_source integ_b 100
vclk clk_source 0 pulse(0 {vddd} 218.75n 200p 200p 31.05n 500n)
rclk clk_source clk_in 100
xclk clk_in clk clk_b vddd 0 logic_buffer

xdut y1p y1n y2p y2n clk integ integ_b out out_b ib vcm vdda 0 quantizer

* set-reset latch start state
.nodeset v(xdut.top_p)=0.2 v(xdut.top_n)=0.2 v(xdut.hold_p)=0 v(xdut.hold_n)={vdd}

* bridge input load
xcout out 0 cap_cmim w=2.6u l=2.6u
xcoutb out_b 0 cap_cmim w=2.6u l=2.6u

.control
save vdda vdda#branch out clk xdut.tail xdut.tail2 xdut.top_p y1p y1n y2p y2n
* the 1 ns step limit avoids a timestep failure at an integ edge
tran 100p 3310n 0 1n
let vh = 0.5*v(vdda)[1]
meas tran out_0 find v(out) at=800n
meas tran out_1 find v(out) at=1300n
meas tran out_2 find v(out) at=1800n
meas tran out_3 find v(out) at=2300n
meas tran out_4 find v(out) at=2800n
meas tran out_5 find v(out) at=3300n
meas tran delay_rise trig v(clk) val=vh rise=1 td=1700n targ v(out) val=vh rise=1 td=1700n
meas tran delay_fall trig v(clk) val=vh rise=1 td=2200n targ v(out) val=vh fall=1 td=2200n
meas tran vdda_charge integ vdda#branch from=500n to=3000n
meas tran top_level find v(xdut.top_p) at=960n
meas tran tail_level find v(xdut.tail) at=960n
meas tran tail2_level find v(xdut.tail2) at=960n

* latch kick back onto y1 and y2, peak differential excursion over the +2 and -2 mV decisions
let y1_diff = v(y1p) - v(y1n)
let y2_diff = v(y2p) - v(y2n)
meas tran y1_before_2 find y1_diff at=1718n
meas tran y1_max_2 max y1_diff from=1718n to=1750n
meas tran y1_min_2 min y1_diff from=1718n to=1750n
meas tran y1_before_3 find y1_diff at=2218n
meas tran y1_max_3 max y1_diff from=2218n to=2250n
meas tran y1_min_3 min y1_diff from=2218n to=2250n
meas tran y2_before_2 find y2_diff at=1718n
meas tran y2_max_2 max y2_diff from=1718n to=1750n
meas tran y2_min_2 min y2_diff from=1718n to=1750n
meas tran y2_before_3 find y2_diff at=2218n
meas tran y2_max_3 max y2_diff from=2218n to=2250n
meas tran y2_min_3 min y2_diff from=2218n to=2250n

let wrong = 0
let bit_0 = out_0 gt vh
let wrong = wrong + (bit_0 ne 1)
let bit_1 = out_1 gt vh
let wrong = wrong + (bit_1 ne 0)
let bit_2 = out_2 gt vh
let wrong = wrong + (bit_2 ne 1)
let bit_3 = out_3 gt vh
let wrong = wrong + (bit_3 ne 0)
let bit_4 = out_4 gt vh
let wrong = wrong + (bit_4 ne 1)
let bit_5 = out_5 gt vh
let wrong = wrong + (bit_5 ne 0)
let tail_headroom = v(vdda)[1] - max(tail_level, tail2_level)
let kick_y1 = max(max(y1_max_2 - y1_before_2, y1_before_2 - y1_min_2), max(y1_max_3 - y1_before_3, y1_before_3 - y1_min_3))
let kick_y2 = max(max(y2_max_2 - y2_before_2, y2_before_2 - y2_min_2), max(y2_max_3 - y2_before_3, y2_before_3 - y2_min_3))
let kick_uv = 1e6 * max(kick_y1, kick_y2)
let vdda_ua = -vdda_charge/2500n*1e6
let delay_ns = max(delay_rise, delay_fall)*1e9
echo "decision_0 = $&bit_0"
echo "decision_1 = $&bit_1"
echo "decision_2 = $&bit_2"
echo "decision_3 = $&bit_3"
echo "decision_4 = $&bit_4"
echo "decision_5 = $&bit_5"
echo "wrong_decisions = $&wrong"
echo "delay_ns = $&delay_ns"
echo "top_level = $&top_level"
echo "tail_headroom = $&tail_headroom"
echo "vdda_ua = $&vdda_ua"
echo "kick_uv = $&kick_uv"
.endc
.end
