sar adc static trial codes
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
vb4b b4bs 0 {vdd-vdd*floor(code/16)}
vb3b b3bs 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
vb2b b2bs 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
vb1b b1bs 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
vb0b b0bs 0 {vdd-vdd*(code-2*floor(code/2))}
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

.control
save v(cmp_out) v(xdut.top_p) v(xdut.top_n) v(xdut.gate_p) v(inp) v(vdda) v(trk) v(xdut.sample_p) v(xdut.xdac.botp4) v(xdut.xdac.botp0) v(xdut.xdac.botpd) v(xdut.xboot_p.top) v(xdut.xboot_p.bottom) v(xdut.xboot_p.pass) v(xdut.xboot_p.off) v(xdut.xboot_p.passlow) i(vdda)
compose vins values 0.005 (-0.005) 0.2675 0.2575 (-0.5725) (-0.5825) 0 0.7 0.8 (-0.8)
compose codes values 16 16 21 21 5 5 31 0 31 0
compose expect values 1 0 1 0 1 0 0 1 1 1
let wrong = 0
let worst_stress = 0
let worst_off = 0
let worst_track = 0
let index = 0
while index < length(codes)
  let vin_now = vins[index]
  let code_now = codes[index]
  alterparam vin = $&vin_now
  alterparam code = $&code_now
  reset
  tran 0.2n 380n
  meas tran first find v(cmp_out) at=114n
  meas tran last find v(cmp_out) at=364n
  let topdiff = v(xdut.top_p) - v(xdut.top_n)
  meas tran residue find topdiff at=84n
  meas tran track_residue find topdiff at=52.9n
  let worst_track = max(worst_track, abs(track_residue))
  meas tran supply find v(vdda) at=100n
  let decision = (first - 0.5 * supply) gt 0
  let held = (last - 0.5 * supply) gt 0
  let wrong = wrong + abs(decision - expect[index]) + abs(held - decision)

  * oxide stress of the positive side's bootstrapped devices and unit switches
  let gate = v(xdut.gate_p)
  let top = v(xdut.xboot_p.top)
  let bottom = v(xdut.xboot_p.bottom)
  let pass = v(xdut.xboot_p.pass)
  let off = v(xdut.xboot_p.off)
  let stress = vecmax(abs(gate - v(inp)))
  let stress = max(stress, vecmax(abs(gate - v(xdut.sample_p))))
  let stress = max(stress, vecmax(abs(gate - bottom)))
  let stress = max(stress, vecmax(abs(gate - top)))
  let stress = max(stress, vecmax(abs(gate - v(vdda))))
  let stress = max(stress, vecmax(abs(pass - top)))
  let stress = max(stress, vecmax(abs(pass - gate)))
  let stress = max(stress, vecmax(abs(pass - bottom)))
  let stress = max(stress, vecmax(abs(v(vdda) - pass)))
  let stress = max(stress, vecmax(abs(v(vdda) - off)))
  let stress = max(stress, vecmax(abs(v(trk) - v(xdut.xboot_p.passlow))))
  let stress = max(stress, vecmax(abs(gate - v(xdut.xdac.botp4))))
  let stress = max(stress, vecmax(abs(gate - v(xdut.xdac.botp0))))
  let stress = max(stress, vecmax(abs(gate - v(xdut.xdac.botpd))))
  let worst_stress = max(worst_stress, stress)

  * gate below the input after track ends
  let gate_over = gate - v(inp)
  meas tran trk_fall when v(trk)=0.5*supply fall=1
  meas tran gate_off when gate_over=0 fall=1 from=50n
  let off_delay = gate_off - trk_fall
  let worst_off = max(worst_off, off_delay)
  meas tran boost find gate_over at=50n
  meas tran supply_current avg i(vdda) from=20n to=380n

  echo "case $&index vin $&vin_now code $&code_now first $&first last $&last residue $&residue boost $&boost stress $&stress off_ns $&off_delay"
  let index = index + 1
end
let sar_current_ua = -supply_current * 1e6
echo "wrong_decisions = $&wrong"
echo "sar_current_ua = $&sar_current_ua"
echo "boot_stress_v = $&worst_stress"
let worst_off_ns = worst_off * 1e9
echo "boot_off_ns = $&worst_off_ns"

* top plates apart just before ptop falls, which the sample keeps
let track_residue_mv = worst_track * 1e3
echo "track_residue_mv = $&track_residue_mv"
.endc
.end
