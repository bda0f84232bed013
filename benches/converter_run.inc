* supplies and references ramp up from zero charge, because the clocked arrays have no operating point
* over 200 ns, because with the redrawn ota1 a 100 ns ramp stopped the slow deck 52 ns in with a
* time step too small
.param ramp = 200n
Vvdda vdda 0 pwl(0 0 {ramp} {vdd})
Vvddd vddd 0 pwl(0 0 {ramp} {vddd})

* full-scale input from its zero crossing at the clock edge at 1 us, where reset is released
Vinp sine_p input_cm sin(0 {0.4*polarity} 10k 1u)
Vinn sine_n input_cm sin(0 {-0.4*polarity} 10k 1u)
Vinput_cm input_cm 0 pwl(0 0 {ramp} 0.6)
Rinp sine_p inp 500
Rinn sine_n inn 500

* references
Vrefp refp_source 0 pwl(0 0 {ramp} {vrefp_level})
Rrefp refp_source vrefp 50
Vrefn refn_source 0 pwl(0 0 {ramp} {vrefn_level})
Rrefn refn_source vrefn 50
Vvcm vcm_source 0 pwl(0 0 {ramp} {vcm_level})
Rvcm vcm_source vcm 50
Vvcmx vcmx_source 0 pwl(0 0 {ramp} {vcmx_level})
Rvcmx vcmx_source vcmx 50

* bias current with the output resistance of a real source
Ibias 0 ibias pwl(0 0 {ramp} 5u)
Rbias ibias 0 100meg

* clocks, reset, zoom and trim pins
Vclk16 clk16_source 0 pulse(0 {vddd} 0 200p 200p 31.05n 62.5n)
Rclk16 clk16_source clk16 50
Vclk2 clk2_source 0 pulse(0 {vddd} 0 200p 200p 249.8n 500n)
Rclk2 clk2_source clk2 50
* reset released 2 ns after that edge; the controller takes its first sample at 2 us
Vrst rst_source 0 pwl(0 0 1.002u 0 1.0022u {vddd})
Rrst rst_source rst_n 50
Vm1 m1 0 0
Vm0 m0 0 {vddd}
.param trim_code = 8
Vtrim3 trim3 0 {vddd*floor(trim_code/8)}
Vtrim2 trim2 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 trim1 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 trim0 0 {vddd*(trim_code-2*floor(trim_code/2))}

Xdut vdda 0 vddd 0 inp inn vrefp vrefn vcm vcmx ibias clk16 clk2 rst_n m1 m0
+ trim3 trim2 trim1 trim0 level5 level4 level3 level2 level1 level0 bit k4 k3 k2 k1 k0 valid ovr zoom_adc

* next-stage loads on the outputs
Cload_level5 level5 0 20f
Cload_level4 level4 0 20f
Cload_level3 level3 0 20f
Cload_level2 level2 0 20f
Cload_level1 level1 0 20f
Cload_level0 level0 0 20f
Cload_bit bit 0 20f
Cload_k4 k4 0 20f
Cload_k3 k3 0 20f
Cload_k2 k2 0 20f
Cload_k1 k1 0 20f
Cload_k0 k0 0 20f
Cload_valid valid 0 20f
Cload_ovr ovr 0 20f

* turn-off replicas of the zoom arrays' switches, for array_order
* each is a 1 um copy of the switch on its own gate net, with its source at the level that the switch
* sees and 50 mV across it, and counts as off below 100 nA x W/L
Vprobe_sum_s probe_sum_s 0 {vcmx_level}
Vprobe_sum_d probe_sum_d 0 {vcmx_level + 0.05}
Xprobe_sum probe_sum_d xdut.integ probe_sum_s 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vprobe_rail_n_s probe_rail_n_s 0 {vrefn_level}
Vprobe_rail_n_pd probe_rail_n_pd 0 {vrefn_level + 0.05}
Xprobe_rail_n_p probe_rail_n_pd xdut.xmod.xint1.xarray_p.rail_on probe_rail_n_s 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vprobe_rail_n_nd probe_rail_n_nd 0 {vrefn_level + 0.05}
Xprobe_rail_n_n probe_rail_n_nd xdut.xmod.xint1.xarray_n.rail_on probe_rail_n_s 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vprobe_rail_p_s probe_rail_p_s 0 {vrefp_level}
Vprobe_rail_p_pd probe_rail_p_pd 0 {vrefp_level - 0.05}
Xprobe_rail_p_p probe_rail_p_pd xdut.xmod.xint1.xarray_p.rail_off probe_rail_p_s vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vprobe_rail_p_nd probe_rail_p_nd 0 {vrefp_level - 0.05}
Xprobe_rail_p_n probe_rail_p_nd xdut.xmod.xint1.xarray_n.rail_off probe_rail_p_s vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gear, because the kit's MIM capacitor has 55 mohm in series, and the trapezoidal rule leaves every
* such femtosecond RC ringing from step to step
* reltol = 5e-4, because at 1e-3 a Newton attempt across the end of the eq pulse can diverge to NaN,
* and ngspice 45 retries from that iterate instead of the last accepted point
* 1 Tohm from every node to ground for the arrays that float between open switches
* KLU, because with the sparse solver the inverted deck at fast diverged to NaN in the same way at a
* clock edge, and with KLU the same deck ran through; it also runs about 12 % faster
.option reltol=5e-4 method=gear rshunt=1e12 klu

.control
* the XSPICE default of trtol = 1 makes the run seven times longer for no accuracy the figures need
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(vdda) i(vvdda) v(rst_n) v(k4) v(k3) v(k2) v(k1) v(k0) v(valid) v(bit)
+ v(xdut.ptop) v(xdut.hold) v(xdut.xmod.y1p) v(xdut.xmod.y1n) v(xdut.xmod.y2p) v(xdut.xmod.y2n)
+ v(xdut.xsar.gate_p) v(xdut.xsar.gate_n) v(xdut.xsar.sample_p) v(xdut.xsar.sample_n)
+ v(xdut.xsar.xdac.rpp) v(xdut.xsar.xdac.rnp) v(xdut.xsar.xdac.rpn) v(xdut.xsar.xdac.rnn)
+ v(xdut.xmod.xint1.gate_p) v(xdut.xmod.xint1.gate_n)
+ v(xdut.xmod.xint1.sample_p) v(xdut.xmod.xint1.sample_n)
+ v(xdut.xmod.xint1.xarray_p.rail_p) v(xdut.xmod.xint1.xarray_p.rail_n)
+ v(xdut.xmod.xint1.xarray_n.rail_p) v(xdut.xmod.xint1.xarray_n.rail_n)
+ v(xdut.integ) i(vprobe_sum_d) i(vprobe_rail_n_pd) i(vprobe_rail_n_nd) i(vprobe_rail_p_pd) i(vprobe_rail_p_nd)
+ v(xdut.xsar.xdac.steer_p4) v(xdut.xsar.xdac.steer_n4)
tran 0.5n 52.2u 0 5n uic

let half = mean(v(vdda)) / 2

* analog power, logic excluded, over the 100 cycles from the first sample
let analog_power = -i(vvdda) * v(vdda)
meas tran power_mean avg analog_power from=2u to=52u
let analog_power_uw = power_mean * 1e6
echo "analog_power_uw = $&analog_power_uw"

* first integrator swing, from the release
let y1 = v(xdut.xmod.y1p) - v(xdut.xmod.y1n)
let y1_abs = abs(y1)
meas tran y1_peak max y1_abs from=1u to=52u
let int1_peak_mv = y1_peak * 1e3
echo "int1_peak_mv = $&int1_peak_mv"

* bootstrapped gate stress, worst of gate to input, sampled node and rails
let stress_sar_p = max(abs(v(xdut.xsar.gate_p) - v(inp)), abs(v(xdut.xsar.gate_p) - v(xdut.xsar.xdac.rpp)))
let stress_sar_p2 = max(abs(v(xdut.xsar.gate_p) - v(xdut.xsar.xdac.rnp)), abs(v(xdut.xsar.gate_p) - v(xdut.xsar.sample_p)))
let stress_sar_n = max(abs(v(xdut.xsar.gate_n) - v(inn)), abs(v(xdut.xsar.gate_n) - v(xdut.xsar.xdac.rpn)))
let stress_sar_n2 = max(abs(v(xdut.xsar.gate_n) - v(xdut.xsar.xdac.rnn)), abs(v(xdut.xsar.gate_n) - v(xdut.xsar.sample_n)))
let stress_zoom_p = max(abs(v(xdut.xmod.xint1.gate_p) - v(inp)), abs(v(xdut.xmod.xint1.gate_p) - v(xdut.xmod.xint1.xarray_p.rail_p)))
let stress_zoom_p2 = max(abs(v(xdut.xmod.xint1.gate_p) - v(xdut.xmod.xint1.xarray_p.rail_n)), abs(v(xdut.xmod.xint1.gate_p) - v(xdut.xmod.xint1.sample_p)))
let stress_zoom_n = max(abs(v(xdut.xmod.xint1.gate_n) - v(inn)), abs(v(xdut.xmod.xint1.gate_n) - v(xdut.xmod.xint1.xarray_n.rail_p)))
let stress_zoom_n2 = max(abs(v(xdut.xmod.xint1.gate_n) - v(xdut.xmod.xint1.xarray_n.rail_n)), abs(v(xdut.xmod.xint1.gate_n) - v(xdut.xmod.xint1.sample_n)))
let boot_stress = vecmax(stress_sar_p)
foreach name stress_sar_p2 stress_sar_n stress_sar_n2 stress_zoom_p stress_zoom_p2 stress_zoom_n stress_zoom_n2
  let candidate = vecmax($name)
  if candidate > boot_stress
    let boot_stress = candidate
  end
end
echo "boot_stress_v = $&boot_stress"

* sampling to trial margin, every cycle and both SAR gates
* the count starts after 0.9 us, because the supply ramp can toggle the gates before the first sample
let margin = 1
let missing = 0
let cycle = 1
while cycle <= 100
  let gate_p_off = -1
  let gate_n_off = -1
  let hold_on = -1
  meas tran gate_p_off when v(xdut.xsar.gate_p)=0.2 fall=$&cycle td=0.9u
  meas tran gate_n_off when v(xdut.xsar.gate_n)=0.2 fall=$&cycle td=0.9u
  meas tran hold_on when v(xdut.hold)=$&half rise=1 td=$&gate_p_off
  if gate_p_off < 0 | gate_n_off < 0 | hold_on < 0
    let missing = missing + 1
  end
  let gap = hold_on - max(gate_p_off, gate_n_off)
  if abs(gap) > 100n
    let missing = missing + 1
  end
  if gap < margin
    let margin = gap
  end
  let cycle = cycle + 1
end
let sample_margin_ns = margin * 1e9
if missing = 0
  echo "sample_margin_ns = $&sample_margin_ns"
else
  echo "sample margin: $&missing cycles without a gate or hold edge"
end

* switching order of the zoom arrays, every cycle
* from the summing switches turning off to the first of the VREFP and VREFN rail switches of either
* array turning off, each read on its replica; each rail is searched from 20 ns before the summing
* switches, so a rail that opens first is seen
let off_current = 100n / 0.13
let sum_current = -i(vprobe_sum_d)
let rail_n_current_p = -i(vprobe_rail_n_pd)
let rail_n_current_n = -i(vprobe_rail_n_nd)
let rail_p_current_p = i(vprobe_rail_p_pd)
let rail_p_current_n = i(vprobe_rail_p_nd)
let margin = 1
let missing = 0
let cycle = 1
while cycle <= 100
  let top_off = -1
  let rail_p_off_p = -1
  let rail_p_off_n = -1
  let rail_n_off_p = -1
  let rail_n_off_n = -1
  meas tran top_off when sum_current=$&off_current fall=$&cycle td=0.9u
  let search_from = top_off - 20n
  meas tran rail_p_off_p when rail_p_current_p=$&off_current fall=1 td=$&search_from
  meas tran rail_p_off_n when rail_p_current_n=$&off_current fall=1 td=$&search_from
  meas tran rail_n_off_p when rail_n_current_p=$&off_current fall=1 td=$&search_from
  meas tran rail_n_off_n when rail_n_current_n=$&off_current fall=1 td=$&search_from
  if top_off < 0 | rail_p_off_p < 0 | rail_p_off_n < 0 | rail_n_off_p < 0 | rail_n_off_n < 0
    let missing = missing + 1
  end
  let first_rail = min(min(rail_p_off_p, rail_p_off_n), min(rail_n_off_p, rail_n_off_n))
  let gap = first_rail - top_off
  if abs(gap) > 20n
    let missing = missing + 1
  end
  if gap < margin
    let margin = gap
  end
  let cycle = cycle + 1
end
let array_order_ns = margin * 1e9
if missing = 0
  echo "array_order_ns = $&array_order_ns"
else
  echo "array order: $&missing cycles without a summing-switch or rail turn-off"
end

* first SAR trial against the top-plate reset, every cycle
* ptop falling opens the SAR's top plates; the bit-4 steering gates of both sides must move after it
let margin = 1
let missing = 0
let cycle = 1
while cycle <= 100
  let ptop_off = -1
  let steer_p = -1
  let steer_n = -1
  meas tran ptop_off when v(xdut.ptop)=$&half fall=$&cycle td=0.9u
  let search_from = ptop_off - 30n
  meas tran steer_p when v(xdut.xsar.xdac.steer_p4)=$&half fall=1 td=$&search_from
  meas tran steer_n when v(xdut.xsar.xdac.steer_n4)=$&half rise=1 td=$&search_from
  if ptop_off < 0 | steer_p < 0 | steer_n < 0
    let missing = missing + 1
  end
  let gap = min(steer_p, steer_n) - ptop_off
  if abs(gap) > 30n
    let missing = missing + 1
  end
  if gap < margin
    let margin = gap
  end
  let cycle = cycle + 1
end
let trial_order_ns = margin * 1e9
if missing = 0
  echo "trial_order_ns = $&trial_order_ns"
else
  echo "trial order: $&missing cycles without a ptop or steering edge"
end

* per-cycle record for the coarse code and the model replay
let vin = v(inp) - v(inn)
let kval = 16 * (v(k4) gt half) + 8 * (v(k3) gt half) + 4 * (v(k2) gt half) + 2 * (v(k1) gt half) + (v(k0) gt half)
let ptop = v(xdut.ptop)
let valid = v(valid)
let bitval = v(bit)
let y2 = v(xdut.xmod.y2p) - v(xdut.xmod.y2n)
let integ = v(xdut.integ)
let rst = v(rst_n)
linearize vin ptop kval valid bitval y1 y2 integ rst
wrdata converter.dat vin ptop kval valid bitval y1 y2 integ rst
.endc
