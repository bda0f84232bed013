zoom dac charge per cycle for two thermometer words
.include $ROOT/spice/references.param
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input and references through their source impedances
vin in_source 0 pwl(0 0.83 300n 0.83 301n 0.27)
rin in_source in 500
vrefp refp_source 0 {vrefp_level}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vrefn_level}
rrefn refn_source vrefn 50

* virtual ground stand-in
vvcmx vcmx 0 {vcmx_level}
rtop vcmx top 10

* charge meter, 1 V per pC into the top plates
* the charge is integrated by the simulator because a meas integral over the current spikes missed by 1%
fcharge 0 charge vvcmx -1
ccharge charge 0 1p
rcharge charge 0 1e15

* bootstrapped gate: vin + vdd in track, sampling at 50n and 550n
vgate gate_source 0 pwl(0 0 20n 0 20.5n {0.83+vdd} 51n {0.83+vdd} 51.5n 0 524n 0 524.5n {0.27+vdd} 551n {0.27+vdd} 551.5n 0)
rgate gate_source gate 200

* phases, integ from 393.75n to 518.75n and 893.75n to 1018.75n
vinteg integ_source 0 pwl(0 0 393.75n 0 394.25n {vdd} 518.75n {vdd} 519.25n 0 893.75n 0 894.25n {vdd} 1018.75n {vdd} 1019.25n 0)
vintegb integb_source 0 pwl(0 {vdd} 393.75n {vdd} 394.25n 0 518.75n 0 519.25n {vdd} 893.75n {vdd} 894.25n 0 1018.75n 0 1019.25n {vdd})
veq eq_source 0 pwl(0 0 519.5n 0 520n {vdd} 523n {vdd} 523.5n 0)
veqb eqb_source 0 pwl(0 {vdd} 519.5n {vdd} 520n 0 523n 0 523.5n {vdd})
rinteg integ_source integ 100
rintegb integb_source integ_b 100
req eq_source eq 100
reqb eqb_source eq_b 100

* thermometer words: 20 units on vrefn then 7, changed at 862.5n
vsboth both_source 0 {vddd}
vsfirst first_source 0 pwl(0 {vddd} 862.5n {vddd} 862.7n 0)
vsnone none_source 0 0
rsboth both_source s_both 100
rsfirst first_source s_first 100
rsnone none_source s_none 100

* one unit alone, for the unit capacitance at this corner
vunit unit_source 0 pwl(0 0 100n 0 101n 1)
runit unit_source unit_bottom 100
xcunit unit_top unit_bottom cap_cmim w=6.4u l=6.405u
vunit_top unit_top 0 0
funit 0 unit_charge vunit_top -1
cunit unit_charge 0 1p
runit_leak unit_charge 0 1e15

xdut in gate top s_both s_both s_both s_both s_both s_both s_both s_first s_first s_first s_first s_first s_first s_first s_first s_first s_first s_first s_first s_first s_none s_none s_none s_none s_none s_none s_none s_none s_none s_none s_none s_none vrefp vrefn integ integ_b eq eq_b vdda 0 zoom_dac

.control
save unit_charge charge in_source vdda#branch xdut.bottom0 xdut.bottom10 xdut.bottom31
tran 50p 1030n 0 0.5n
meas tran unit_end find v(unit_charge) at=200n
let cu = -unit_end*1e-12
let unit_ff = cu*1e15
let unit_error_pct = 100*(cu/62.5e-15 - 1)
let refp = @vrefp[dc]
let refn = @vrefn[dc]
let expected_a = cu*(20*(0.83-refn) + 12*(0.83-refp))
let expected_b = cu*(7*(0.27-refn) + 25*(0.27-refp))
meas tran q_a_start find v(charge) at=45n
meas tran q_a_end find v(charge) at=518.5n
meas tran q_a_early find v(charge) at=403.75n
meas tran q_b_start find v(charge) at=545n
meas tran q_b_end find v(charge) at=1018.5n
let d0 = v(in_source)-v(xdut.bottom0)
let d10 = v(in_source)-v(xdut.bottom10)
let d31 = v(in_source)-v(xdut.bottom31)
meas tran track_a find d10 at=45n
meas tran track_b find d10 at=549n
meas tran track_b0 find d0 at=549n
meas tran track_b31 find d31 at=549n
meas tran bottom_p_end find v(xdut.bottom31) at=524n
meas tran bottom_n_end find v(xdut.bottom0) at=524n
let bottom_gap = bottom_p_end - bottom_n_end
meas tran vdda_charge integ vdda#branch from=0 to=1000n
let charge_a = (q_a_end - q_a_start)*1e-12
let charge_b = (q_b_end - q_b_start)*1e-12
let charge_a_early = (q_a_early - q_a_start)*1e-12
let charge_a_fc = charge_a*1e15
let charge_b_fc = charge_b*1e15
let error_a_pct = 100*(charge_a/expected_a - 1)
let error_b_pct = 100*(charge_b/expected_b - 1)
let settle_10ns_pct = 100*(charge_a_early/expected_a - 1)
let track_error_uv = 1e6*max(max(abs(track_b), abs(track_b0)), max(abs(track_b31), abs(track_a)))
let vdda_ua = -vdda_charge/1000n*1e6
echo "charge_a_fc = $&charge_a_fc"
echo "error_a_pct = $&error_a_pct"
echo "charge_b_fc = $&charge_b_fc"
echo "error_b_pct = $&error_b_pct"
echo "settle_10ns_pct = $&settle_10ns_pct"
echo "track_error_uv = $&track_error_uv"
echo "bottom_gap = $&bottom_gap"
echo "unit_ff = $&unit_ff"
echo "unit_error_pct = $&unit_error_pct"
echo "vdda_ua = $&vdda_ua"
.endc
.end
