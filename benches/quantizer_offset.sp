quantizer offset referred to w, bisection on one decision a run
.param w_start=0
.include $ROOT/spice/references.param

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* integrator outputs through their output resistance, w = y1 + 2 y2 set on y1 alone
vy1p y1p_source 0 {vcm_level + w_start/2}
vy1n y1n_source 0 {vcm_level - w_start/2}
vy2p y2p_source 0 {vcm_level}
vy2n y2n_source 0 {vcm_level}
ry1p y1p_source y1p 1k
ry1n y1n_source y1n 1k
ry2p y2p_source y2p 1k
ry2n y2n_source y2n 1k
vvcm vcm_source 0 {vcm_level}
rvcm vcm_source vcm 50

* bias block stand-in
ibias ib 0 5u

* integ for the first 20 ns, so the operating point has no floating top plate, then hold
vinteg integ_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vintegb integb_source 0 pwl(0 0 20n 0 20.5n {vdd})
rinteg integ_source integ 100
rintegb integb_source integ_b 100

* one comparator clock 40 ns into hold
vclk clk_source 0 pwl(0 0 60n 0 60.2n {vddd})
rclk clk_source clk_in 100
xclk clk_in clk clk_b vddd 0 logic_buffer

xdut y1p y1n y2p y2n clk integ integ_b out out_b ib vcm vdda 0 quantizer

* set-reset latch start state
.nodeset v(xdut.top_p)=0.2 v(xdut.top_n)=0.2 v(xdut.hold_p)=0 v(xdut.hold_n)={vdd}

* bridge input load
xcout out 0 cap_cmim w=2.6u l=2.6u
xcoutb out_b 0 cap_cmim w=2.6u l=2.6u

.control
save out vdda
let level = @vdda[dc]
let common = @vvcm[dc]
let low = -0.02
let high = 0.02
let steps = 10
let window = 0
while window < 2
  let ones = 0
  let step = 0
  while step < steps
    let middle = 0.5 * (low + high)
    let plus = common + 0.5 * middle
    let minus = common - 0.5 * middle
    alter vy1p dc = $&plus
    alter vy1n dc = $&minus
    * the 1 ns step limit avoids a timestep failure at the integ edge
    tran 100p 90n 0 1n
    meas tran decision find v(out) at=90n
    if decision > 0.5 * level
      let high = middle
      let ones = ones + 1
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

  * every decision one way: the trip point lies outside the window
  let pinned = (ones eq 0) + (ones eq steps)
  if pinned > 0
    let window = window + 1
    let low = -0.2
    let high = 0.2
    let steps = 12
  else
    let window = 3
  end
end
if window = 2
  echo "quantizer_offset: trip point outside +-200 mV"
  let offset_mv = 999
else
  let offset_mv = 500 * (low + high)
end
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
