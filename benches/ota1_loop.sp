ota1 loop gain in the first integrator, integ and hold phases
.include $ROOT/spice/references.param

* a shunt of 1 Tohm on every node lets the ac operating points converge with
* the 1 Gohm holds, and is a thousand times weaker than the holds
.options rshunt=1e12

* supplies, references and bias
vdda VDDA 0 {vdd}
vcm_source vcm_source 0 {vcm_level}
rcm vcm_source VCM 50
vcmx_source vcmx_source 0 {vcmx_level}
rcmx vcmx_source VCMX 50
ibias VDDA ibias 5u
rbias VDDA ibias 100meg
xbias ibias VDDA 0 vbp vbpc vbnc vbn ib_cmp ib_q bias

* comparator and quantiser bias diodes
XM1 ib_cmp ib_cmp VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 ib_q ib_q VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phases, hold from s0 to s5 and integ from s5 mid to s7 mid
* the run starts in hold so that no capacitor plate floats at the operating point
vhold_source hold_source 0 dc {vdd} pulse({vdd} 0 341n 1n 1n 160n 500n)
rhold hold_source hold 100
vhold_b_source hold_b_source 0 dc 0 pulse(0 {vdd} 341n 1n 1n 160n 500n)
rhold_b hold_b_source hold_b 100
vinteg_source integ_source 0 dc 0 pulse(0 {vdd} 345n 1n 1n 120n 500n)
rinteg integ_source integ 100
vinteg_b_source integ_b_source 0 dc {vdd} pulse({vdd} 0 345n 1n 1n 120n 500n)
rinteg_b integ_b_source integ_b 100
vrst rst_source 0 0
rrst rst_source rst 100
vrst_b rst_b_source 0 {vdd}
rrst_b rst_b_source rst_b 100
* top-plate reset in track
vptop_source ptop_source 0 dc 0 pulse(0 {vdd} 470n 1n 1n 28n 500n)
rptop ptop_source ptop 100

* sampling arrays, lumped, bottom plates on the reference common mode
XC1 top_p bottom_p cap_cmim w=36.45u l=36.45u
XC2 top_n bottom_n cap_cmim w=36.45u l=36.45u
rbottom_p vcm_source bottom_p 50
rbottom_n vcm_source bottom_n 50
XM3 top_p integ inn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 top_n integ inp 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 top_p ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 top_n ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first integrator amplifier and its loads
xdut inp inn y1p y1n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA 0 ota1
.include $ROOT/spice/integrator2.spice
xint2 y1p y1n y2p y2n VCM VCMX vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b VDDA 0 integrator2
XC3 VCM y1p cap_cmim w=14.1u l=14.1u
XC4 VCM y1n cap_cmim w=14.1u l=14.1u
XC5 VCM y2p cap_cmim w=19.9u l=19.9u
XC6 VCM y2n cap_cmim w=19.9u l=19.9u

* wire loads
c1 inp 0 30f
c2 inn 0 30f
c3 y1p 0 20f
c4 y1n 0 20f

* dc holds on nodes that only capacitors and gates touch
rhold1 inp hold_vg 1g
rhold2 inn hold_vg 1g
rhold3 top_p hold_top 1g
rhold4 top_n hold_top 1g
rhold5 xdut.cmfb hold_cmfb 1g
rhold6 xint2.sum_p hold_vg2 1g
rhold7 xint2.sum_n hold_vg2 1g
rhold8 xint2.xota.cmfb hold_cmfb2 1g
vhold_vg hold_vg 0 {vcmx_level}
vhold_top hold_top 0 {vcmx_level}
vhold_cmfb hold_cmfb 0 0.25
vhold_vg2 hold_vg2 0 {vcmx_level}
vhold_cmfb2 hold_cmfb2 0 0.25

* injection ports, open until the ac runs
vport_gp port_gp 0 {vcmx_level}
vport_gn port_gn 0 {vcmx_level}
vport_op port_op 0 {vcm_level}
vport_on port_on 0 {vcm_level}
vport_c port_c 0 0.25
rport_gp port_gp inp 1e12
rport_gn port_gn inn 1e12
rport_op port_op y1p 1e12
rport_on port_on y1n 1e12
rport_c port_c xdut.cmfb 1e12

.control
save v(vdda) v(y1p) v(y1n) v(inp) v(top_p) v(xdut.cmfb) v(y2p) v(y2n) v(xint2.sum_p) v(xint2.xota.cmfb) i(vport_gp) i(vport_gn) i(vport_op) i(vport_on) i(vport_c)

* clocked transient, twenty cycles, long enough for the cmfb to recover from
* the operating point, where the outputs sit at a rail
tran 1n 10u
let vdd_level = v(vdda)[0]
set vdd_level = "$&vdd_level"

* output common mode at the end of the last two holds
let ocm = (v(y1p) + v(y1n))/2
meas tran cm_cycle19 avg ocm from=9.28u to=9.33u
meas tran cm_cycle20 avg ocm from=9.78u to=9.83u
let cm_step_mv = 1000*abs(cm_cycle20 - cm_cycle19)
let cm_error_mv = 1000*abs(cm_cycle20 - @vcm_source[dc])
echo "cm_step_mv = $&cm_step_mv"
echo "cm_error_mv = $&cm_error_mv"

* settled levels in integ and in hold
meas tran i_vg avg v(inp) from=9.92u to=9.96u
meas tran i_top avg v(top_p) from=9.92u to=9.96u
meas tran i_out avg v(y1p) from=9.92u to=9.96u
meas tran i_cmfb avg v(xdut.cmfb) from=9.92u to=9.96u
meas tran i_vg2 avg v(xint2.sum_p) from=9.92u to=9.96u
meas tran i_cmfb2 avg v(xint2.xota.cmfb) from=9.92u to=9.96u
set i_vg = "$&i_vg"
set i_top = "$&i_top"
set i_out = "$&i_out"
set i_cmfb = "$&i_cmfb"
set i_vg2 = "$&i_vg2"
set i_cmfb2 = "$&i_cmfb2"
meas tran h_vg avg v(inp) from=9.78u to=9.83u
meas tran h_top avg v(top_p) from=9.78u to=9.83u
meas tran h_out avg v(y1p) from=9.78u to=9.83u
meas tran h_cmfb avg v(xdut.cmfb) from=9.78u to=9.83u
meas tran h_vg2 avg v(xint2.sum_p) from=9.78u to=9.83u
meas tran h_cmfb2 avg v(xint2.xota.cmfb) from=9.78u to=9.83u
set h_vg = "$&h_vg"
set h_top = "$&h_top"
set h_out = "$&h_out"
set h_cmfb = "$&h_cmfb"
set h_vg2 = "$&h_vg2"
set h_cmfb2 = "$&h_cmfb2"

* integ: cs on the virtual grounds, cs2 away from y1
alter vhold_source dc = 0
alter @vhold_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vhold_b_source dc = $vdd_level
alter @vhold_b_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vinteg_source dc = $vdd_level
alter @vinteg_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vinteg_b_source dc = 0
alter @vinteg_b_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vhold_vg dc = $i_vg
alter vhold_top dc = $i_top
alter vhold_cmfb dc = $i_cmfb
alter vhold_vg2 dc = $i_vg2
alter vhold_cmfb2 dc = $i_cmfb2
alter vport_gp dc = $i_vg
alter vport_gn dc = $i_vg
alter vport_op dc = $i_out
alter vport_on dc = $i_out
alter vport_c dc = $i_cmfb

* differential two-port, drive the virtual grounds then the outputs
* the integrating capacitors sit inside the amplifier cell, so the loop cannot
* be cut outside it; the loop gain is the return ratio of the amplifier's
* transconductance, taken as the nonreciprocal part of the port admittances
alter rport_gp r = 1m
alter rport_gn r = 1m
alter rport_op r = 1m
alter rport_on r = 1m
alter rport_c r = 1e12
alter @vport_gp[acmag] = 0.5
alter @vport_gn[acmag] = -0.5
ac dec 20 1k 1g
set drive_g = $curplot
alter @vport_gp[acmag] = 0
alter @vport_gn[acmag] = 0
alter @vport_op[acmag] = 0.5
alter @vport_on[acmag] = -0.5
ac dec 20 1k 1g
set drive_o = $curplot
alter @vport_op[acmag] = 0
alter @vport_on[acmag] = 0
let y11 = ({$drive_g}.vport_gn#branch - {$drive_g}.vport_gp#branch)/2
let y21 = ({$drive_g}.vport_on#branch - {$drive_g}.vport_op#branch)/2
let y12 = ({$drive_o}.vport_gn#branch - {$drive_o}.vport_gp#branch)/2
let y22 = ({$drive_o}.vport_on#branch - {$drive_o}.vport_op#branch)/2
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dm_cross_integ when loop_db = 0 fall=1
meas ac dm_phase_integ find loop_deg at=dm_cross_integ

* the integ loop's curve for doc/plots.py
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_integ.txt loop_db loop_deg
let pm_integ_deg = 180 + dm_phase_integ
set pm_integ_deg = "$&pm_integ_deg"
set ugf_integ_mhz = "$&dm_cross_integ"

* common-mode two-port, drive the cmfb node then both outputs
alter rport_gp r = 1e12
alter rport_gn r = 1e12
alter rport_c r = 1m
alter @vport_c[acmag] = 1
ac dec 20 1k 1g
set drive_c = $curplot
alter @vport_c[acmag] = 0
alter @vport_op[acmag] = 1
alter @vport_on[acmag] = 1
ac dec 20 1k 1g
set drive_o = $curplot
alter @vport_op[acmag] = 0
alter @vport_on[acmag] = 0
let y11 = -{$drive_c}.vport_c#branch
let y21 = -{$drive_c}.vport_op#branch - {$drive_c}.vport_on#branch
let y12 = -{$drive_o}.vport_c#branch
let y22 = -{$drive_o}.vport_op#branch - {$drive_o}.vport_on#branch
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_cross_integ when loop_db = 0 fall=1
meas ac cm_phase_integ find loop_deg at=cm_cross_integ
let cm_pm_integ_deg = 180 + cm_phase_integ
set cm_pm_integ_deg = "$&cm_pm_integ_deg"
alter rport_op r = 1e12
alter rport_on r = 1e12
alter rport_c r = 1e12

* hold: cs off the virtual grounds, cs2 sampling y1
alter vhold_source dc = $vdd_level
alter @vhold_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vhold_b_source dc = 0
alter @vhold_b_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vinteg_source dc = 0
alter @vinteg_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vinteg_b_source dc = $vdd_level
alter @vinteg_b_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vhold_vg dc = $h_vg
alter vhold_top dc = $h_top
alter vhold_cmfb dc = $h_cmfb
alter vhold_vg2 dc = $h_vg2
alter vhold_cmfb2 dc = $h_cmfb2
alter vport_gp dc = $h_vg
alter vport_gn dc = $h_vg
alter vport_op dc = $h_out
alter vport_on dc = $h_out
alter vport_c dc = $h_cmfb

* differential two-port, drive the virtual grounds then the outputs
alter rport_gp r = 1m
alter rport_gn r = 1m
alter rport_op r = 1m
alter rport_on r = 1m
alter rport_c r = 1e12
alter @vport_gp[acmag] = 0.5
alter @vport_gn[acmag] = -0.5
ac dec 20 1k 1g
set drive_g = $curplot
alter @vport_gp[acmag] = 0
alter @vport_gn[acmag] = 0
alter @vport_op[acmag] = 0.5
alter @vport_on[acmag] = -0.5
ac dec 20 1k 1g
set drive_o = $curplot
alter @vport_op[acmag] = 0
alter @vport_on[acmag] = 0
let y11 = ({$drive_g}.vport_gn#branch - {$drive_g}.vport_gp#branch)/2
let y21 = ({$drive_g}.vport_on#branch - {$drive_g}.vport_op#branch)/2
let y12 = ({$drive_o}.vport_gn#branch - {$drive_o}.vport_gp#branch)/2
let y22 = ({$drive_o}.vport_on#branch - {$drive_o}.vport_op#branch)/2
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dm_cross_hold when loop_db = 0 fall=1
meas ac dm_phase_hold find loop_deg at=dm_cross_hold
let pm_hold_deg = 180 + dm_phase_hold
set pm_hold_deg = "$&pm_hold_deg"
set ugf_hold_mhz = "$&dm_cross_hold"

* common-mode two-port, drive the cmfb node then both outputs
alter rport_gp r = 1e12
alter rport_gn r = 1e12
alter rport_c r = 1m
alter @vport_c[acmag] = 1
ac dec 20 1k 1g
set drive_c = $curplot
alter @vport_c[acmag] = 0
alter @vport_op[acmag] = 1
alter @vport_on[acmag] = 1
ac dec 20 1k 1g
set drive_o = $curplot
alter @vport_op[acmag] = 0
alter @vport_on[acmag] = 0
let y11 = -{$drive_c}.vport_c#branch
let y21 = -{$drive_c}.vport_op#branch - {$drive_c}.vport_on#branch
let y12 = -{$drive_o}.vport_c#branch
let y22 = -{$drive_o}.vport_op#branch - {$drive_o}.vport_on#branch
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_cross_hold when loop_db = 0 fall=1
meas ac cm_phase_hold find loop_deg at=cm_cross_hold
let cm_pm_hold_deg = 180 + cm_phase_hold
set cm_pm_hold_deg = "$&cm_pm_hold_deg"
alter rport_op r = 1e12
alter rport_on r = 1e12
alter rport_c r = 1e12

* figures, the lower margin of the two phases
let pm_integ = $pm_integ_deg
let pm_hold = $pm_hold_deg
let cm_pm_integ = $cm_pm_integ_deg
let cm_pm_hold = $cm_pm_hold_deg
let phase_margin_deg = min(pm_integ, pm_hold)
let cm_phase_margin_deg = min(cm_pm_integ, cm_pm_hold)
let ugf_integ_mhz = $ugf_integ_mhz/1e6
let ugf_hold_mhz = $ugf_hold_mhz/1e6
echo "pm_integ_deg = $&pm_integ"
echo "pm_hold_deg = $&pm_hold"
echo "cm_pm_integ_deg = $&cm_pm_integ"
echo "cm_pm_hold_deg = $&cm_pm_hold"
echo "ugf_integ_mhz = $&ugf_integ_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
