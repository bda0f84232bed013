bounded-zoom bootstrap switch, input current at the start of track with the zoom array's gate load

* three switches, each on its own source, at the low, middle and high end of the input range
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

Vlow low_source 0 0.2
Rlow low_source low 500
Vmid mid_source 0 0.6
Rmid mid_source mid 500
Vhigh high_source 0 1.0
Rhigh high_source high 500
Cwire_low low 0 50f
Cwire_mid mid 0 50f
Cwire_high high 0 50f

* track for 31 ns every 500 ns, through the logic supply's buffer
Vtrack track_source 0 pulse(0 {vddd} 100n 200p 200p 31.05n 500n)
Xbuf track_source trk trk_b vddd 0 logic_buffer

Xlow low sample_low gate_low trk trk_b vdda 0 bootstrap_switch
Xmid mid sample_mid gate_mid trk trk_b vdda 0 bootstrap_switch
Xhigh high sample_high gate_high trk trk_b vdda 0 bootstrap_switch
Cwire_gate_low gate_low 0 15f
Cwire_gate_mid gate_mid 0 15f
Cwire_gate_high gate_high 0 15f
Cwire_sample_low sample_low 0 2f
Cwire_sample_mid sample_mid 0 2f
Cwire_sample_high sample_high 0 2f

* each gate drives the 32 input switches of a zoom array, with their channels on the input so that
* only the switch draws charge
.subckt array_load in gate
XMunit0 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit1 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit2 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit3 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit4 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit5 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit6 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit7 in gate in 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
Xload_low_a low gate_low array_load
Xload_low_b low gate_low array_load
Xload_low_c low gate_low array_load
Xload_low_d low gate_low array_load
Xload_mid_a mid gate_mid array_load
Xload_mid_b mid gate_mid array_load
Xload_mid_c mid gate_mid array_load
Xload_mid_d mid gate_mid array_load
Xload_high_a high gate_high array_load
Xload_high_b high gate_high array_load
Xload_high_c high gate_high array_load
Xload_high_d high gate_high array_load

.option reltol=1e-4 method=gear

.control
* the pull-down's and input device's drain currents are read from the devices, so this deck needs
* the schematic netlist
save all @n.xlow.xmbottom.nsg13_lv_nmos[ids] @n.xmid.xmbottom.nsg13_lv_nmos[ids] @n.xhigh.xmbottom.nsg13_lv_nmos[ids]
save @n.xlow.xminput.nsg13_lv_nmos[ids] @n.xmid.xminput.nsg13_lv_nmos[ids] @n.xhigh.xminput.nsg13_lv_nmos[ids]
tran 5p 160n 0 20p
let half = mean(v(vdda)) / 2

* the first track, from 100 ns, after the boot capacitor has charged in hold
meas tran track_start when v(trk)=$&half rise=1
let window_end = track_start + 3n
meas tran track_end when v(trk)=$&half fall=1
let end_window = track_end + 3n
foreach name low mid high
  let input_current = -i(v$name)
  meas tran charge integ input_current from=$&track_start to=$&window_end
  meas tran current_peak max input_current from=$&track_start to=$&window_end
  meas tran bottom_min min v(x{$name}.bottom) from=$&track_start to=$&window_end
  let ground_current = @n.x{$name}.xmbottom.nsg13_lv_nmos[ids]
  meas tran ground_charge integ ground_current from=$&track_start to=$&window_end
  let ground_charge_fc = ground_charge * 1e15
  echo "ground_charge_{$name}_fc = $&ground_charge_fc"
  meas tran ground_charge_end integ ground_current from=$&track_end to=$&end_window
  meas tran charge_end integ input_current from=$&track_end to=$&end_window
  let charge_end_fc = charge_end * 1e15
  echo "track_charge_end_{$name}_fc = $&charge_end_fc"
  let ground_charge_end_fc = ground_charge_end * 1e15
  echo "ground_charge_end_{$name}_fc = $&ground_charge_end_fc"
  let charge_fc = charge * 1e15
  let current_peak_ua = current_peak * 1e6
  let bottom_min_mv = bottom_min * 1e3
  echo "track_charge_{$name}_fc = $&charge_fc"
  echo "track_current_{$name}_ua = $&current_peak_ua"
  echo "bottom_min_{$name}_mv = $&bottom_min_mv"
end

* order at the start of track, from the pull-down's gate at 0.2 V to the boosted gate at 0.4 V
* (where the input device starts to conduct from a grounded bottom plate), and the gate's rise
foreach name low mid high
  meas tran release_off when v(x{$name}.release)=0.2 fall=1 td=90n
  meas tran gate_on when v(gate_{$name})=0.4 rise=1 td=90n
  let gate_target = mean(v($name)) + half
  meas tran gate_up when v(gate_{$name})=$&gate_target rise=1 td=90n
  let release_lead_ps = (gate_on - release_off) * 1e12
  let gate_rise_ns = (gate_up - track_start) * 1e9
  echo "release_lead_{$name}_ps = $&release_lead_ps"
  echo "gate_rise_{$name}_ns = $&gate_rise_ns"
end

* input to ground at the end of track: the input device's charge, either way, while the pull-down's
* gate is above 0.2 V, which leaves out the load switches' own charge
let path_worst = 0
foreach name low mid high
  let pull_down_on = v(x{$name}.release) gt 0.2
  let path_current = abs(@n.x{$name}.xminput.nsg13_lv_nmos[ids]) * pull_down_on
  meas tran path_charge integ path_current from=$&track_end to=$&end_window
  let path_charge_fc = path_charge * 1e15
  echo "path_charge_end_{$name}_fc = $&path_charge_fc"
  let path_worst = max(path_worst, path_charge_fc)
  let device_current = @n.x{$name}.xminput.nsg13_lv_nmos[ids]
  meas tran device_charge integ device_current from=$&track_end to=$&end_window
  let device_charge_fc = device_charge * 1e15
  echo "device_charge_end_{$name}_fc = $&device_charge_fc"
end
echo "path_charge_end_fc = $&path_worst"

* gate fall to 0.2 V after track, and the bottom plate 28 ns later
foreach name low mid high
  meas tran gate_down when v(gate_{$name})=0.2 fall=1 td=$&track_end
  let gate_fall_ps = (gate_down - track_end) * 1e12
  echo "gate_fall_{$name}_ps = $&gate_fall_ps"
  meas tran bottom_late find v(x{$name}.bottom) at=160n
  let bottom_late_mv = bottom_late * 1e3
  echo "bottom_late_{$name}_mv = $&bottom_late_mv"
end

* oxide stress of the switch's own devices, at the low and high input
let stress = 0 * v(vdda)
foreach name low high
  let gate = v(gate_{$name})
  let top = v(x{$name}.top)
  let bottom = v(x{$name}.bottom)
  let pass = v(x{$name}.pass)
  let stress = max(stress, abs(gate - v($name)))
  let stress = max(stress, abs(gate - v(sample_{$name})))
  let stress = max(stress, abs(top - gate))
  let stress = max(stress, abs(gate - bottom))
  let stress = max(stress, abs(gate - v(vdda)))
  let stress = max(stress, abs(pass - top))
  let stress = max(stress, abs(pass - gate))
  let stress = max(stress, abs(pass - bottom))
  let stress = max(stress, abs(v(vdda) - pass))
  let stress = max(stress, abs(v(vdda) - v(x{$name}.off)))
  let stress = max(stress, abs(v(trk) - v(x{$name}.passlow)))
end
meas tran stress_max max stress from=90n to=160n
echo "stress_v = $&stress_max"
.endc

.end
