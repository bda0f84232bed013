sar comparator speed and current
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}
iib ib 0 5u

* 0.5 mV steps through the top-plate impedance, sign changing every slot
vp source_p 0 pwl(0 0.30025 62.5n 0.30025 62.6n 0.29975 125n 0.29975 125.1n 0.30025 187.5n 0.30025 187.6n 0.29975 250n 0.29975 250.1n 0.30025)
vn source_n 0 pwl(0 0.29975 62.5n 0.29975 62.6n 0.30025 125n 0.30025 125.1n 0.29975 187.5n 0.29975 187.6n 0.30025 250n 0.30025 250.1n 0.29975)
rp source_p inp 20k
rn source_n inn 20k
cp inp 0 320f
cn inn 0 320f

* sar clock, evaluations in the second half of slots s0 to s4
vclk clock_source 0 pwl(0 0 31.25n 0 31.35n {vdd} 62.5n {vdd} 62.6n 0
+ 93.75n 0 93.85n {vdd} 125n {vdd} 125.1n 0
+ 156.25n 0 156.35n {vdd} 187.5n {vdd} 187.6n 0
+ 218.75n 0 218.85n {vdd} 250n {vdd} 250.1n 0
+ 281.25n 0 281.35n {vdd} 312.5n {vdd} 312.6n 0) r=0
rclk clock_source clk 100

* code 8
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut inp inn clk trim3 trim2 trim1 trim0 out out_b ib vdda 0 sar_comparator

* logic buffer inputs
cout out 0 5f
coutb out_b 0 5f

.ic v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
save v(out) v(clk) v(half) i(vdda)
tran 0.1n 1000n
meas tran clock1 when v(clk)=v(half) rise=1
meas tran up1 when v(out)=v(half) rise=1
meas tran clock2 when v(clk)=v(half) rise=2
meas tran down2 when v(out)=v(half) fall=1
let resolve_up_ns = (up1 - clock1) * 1e9
let resolve_down_ns = (down2 - clock2) * 1e9
echo "resolve_up_ns = $&resolve_up_ns"
echo "resolve_down_ns = $&resolve_down_ns"
meas tran supply_current avg i(vdda) from=500n to=1000n
let current_ua = -supply_current * 1e6
echo "comparator_current_ua = $&current_ua"
.endc
.end
