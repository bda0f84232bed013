sar adc transfer, every code edge by bisection on the first decision
.param vin=5m code=16
.include $ROOT/spice/references.param
.include $ROOT/spice/sar_adc.spice

vdda vdda 0 {vdd}
iib ib_cmp 0 5u

* references through their buffers' impedance
vrefp refp_source 0 {vrefp_level}
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 {vrefn_level}
rrefn refn_source vrefn 50
crefn vrefn 0 20p
vcmx cmx_source 0 {vcmx_level}
rcmx cmx_source vcmx 500
ccmx vcmx 0 5p

* input through the driver's impedance
vinp inp_source 0 {0.6 + vin/2}
vinn inn_source 0 {0.6 - vin/2}
rinp inp_source inp 200
rinn inn_source inn 200

* phases
* integ (eq) until 20 ns, track 22 to 53 ns, ptop falls at 53 ns, trk 1 ns later, hold from 56 ns
vptop ptop 0 pwl(0 0 22n 0 22.1n {vdd} 53n {vdd} 53.1n 0)
vtrk trk 0 pwl(0 0 22.5n 0 22.6n {vdd} 54n {vdd} 54.1n 0)
vtrkb trk_b 0 pwl(0 {vdd} 22.5n {vdd} 22.6n 0 54n 0 54.1n {vdd})
vhold hold 0 pwl(0 0 56n 0 56.1n {vdd})
vholdb hold_b 0 pwl(0 {vdd} 56n {vdd} 56.1n 0)
vinteg integ 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vintegb integ_b 0 pwl(0 0 20n 0 20.1n {vdd})

* comparator clock, high in the second half of each slot from the sampling instant
vclk cmp_clk 0 pulse(0 {vdd} 84.25n 100p 100p 31.15n 62.5n)

* static trial code through the logic buffers' impedance
vb4 b4s 0 {vdd*floor(code/16)}
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0s 0 {vdd*(code-2*floor(code/2))}
rb4 b4s b4 500
rb3 b3s b3 500
rb2 b2s b2 500
rb1 b1s b1 500
rb0 b0s b0 500
vbar4 b4bs 0 {vdd-vdd*floor(code/16)}
vbar3 b3bs 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
vbar2 b2bs 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
vbar1 b1bs 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
vbar0 b0bs 0 {vdd-vdd*(code-2*floor(code/2))}
rb4b b4bs b4_b 500
rb3b b3bs b3_b 500
rb2b b2bs b2_b 500
rb1b b1bs b1_b 500
rb0b b0bs b0_b 500

vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut inp inn vrefp vrefn vcmx trk trk_b ptop hold hold_b integ integ_b cmp_clk b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b trim3 trim2 trim1 trim0 cmp_out ib_cmp vdda 0 sar_adc

* controller bridge input
ccmp cmp_out 0 5f

* 1 Tohm from every node to ground, so the rails and plates that float between open switches have
* an operating point
.option rshunt=1e12

.control
save v(cmp_out) v(vdda)
* sources are altered in place of alterparam and reset, which would read the models again for every decision
let level = @vdda[dc]
let lsb = 0.0525
let narrow = 0.25 * lsb
let wide = 1.5 * lsb
let worst = 0
let worst_code = 0
let runs = 0
let code = 1
while code <= 31
  let bits = code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let high_level = level * floor(bits / weight)
    let low_level = level - high_level
    let bits = bits - weight * floor(bits / weight)
    alter vb$bit dc = $&high_level
    alter vbar$bit dc = $&low_level
  end
  let ideal = (code - 16) * lsb
  let low = ideal - narrow
  let high = ideal + narrow
  let steps = 4
  let window = 0
  while window < 2
    let ones = 0
    let step = 0
    while step < steps
      let middle = 0.5 * (low + high)
      let plus = 0.6 + 0.5 * middle
      let minus = 0.6 - 0.5 * middle
      alter vinp dc = $&plus
      alter vinn dc = $&minus
      tran 0.2n 92n
      meas tran decision find v(cmp_out) at=92n
      if decision > 0.5 * level
        let high = middle
        let ones = ones + 1
      else
        let low = middle
      end
      destroy all
      let step = step + 1
      let runs = runs + 1
    end

    * every decision one way: the edge lies outside the window, so try the wide one
    let pinned = (ones eq 0) + (ones eq steps)
    if pinned > 0
      let window = window + 1
      let low = ideal - wide
      let high = ideal + wide
      let steps = 7
    else
      let window = 3
    end
  end

  * outside the wide window as well
  if window = 2
    let error = 99
  else
    let error = (0.5 * (low + high) - ideal) / lsb
  end
  echo "edge $&code error $&error LSB"
  if abs(error) > worst
    let worst = abs(error)
    let worst_code = code
  end
  let code = code + 1
end
echo "edge_error_lsb = $&worst"
echo "worst_edge = $&worst_code"
echo "bisection_runs = $&runs"
.endc
.end
