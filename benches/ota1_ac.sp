ota1 dc gain with its cmfb and the first integrator's loads
.include $ROOT/spice/references.param

* a shunt of 1 Tohm on every node lets the ac operating points converge with
* the 1 Gohm holds, and is a thousand times weaker than the holds
.options rshunt=1e12

* supplies, references and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vcm_source vcm_source 0 {vcm_level}
rcm vcm_source VCM 50
vcmx_source vcmx_source 0 {vcmx_level}
rcmx vcmx_source VCMX 50
ibias VDDA ibias 5u
rbias VDDA ibias 100meg
xbias ibias VDDA 0 vbp vbpc vbnc vbn ib_cmp ib_q bias

* comparator bias diode
XM1 ib_cmp ib_cmp VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* quantiser clock in the low half of slot 3, through the logic supply's buffer as in the converter
* it starts in cycle 16, four cycles before the figures are read: from the start, it added a quarter
* to the run time and moved the ota1_offset figures by less than 0.1 uV
vq_clk_source q_clk_source 0 dc 0 pulse(0 {vddd} 8218.75n 200p 200p 31.05n 500n)
rq_clk q_clk_source q_clk_in 100
xq_clk q_clk_in q_clk q_clk_b VDDD 0 logic_buffer

* sampling arrays, lumped, bottom plates on the reference common mode
XC1 top_p bottom_p cap_cmim w=36.45u l=36.45u
XC2 top_n bottom_n cap_cmim w=36.45u l=36.45u
rbottom_p vcm_source bottom_p 50
rbottom_n vcm_source bottom_n 50
* summing switches of the first integrator's size
XM3 top_p integ inn 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 top_n integ inp 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 top_p ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 top_n ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first integrator amplifier, the second integrator and the quantiser, wired as in the modulator
xdut inp inn y1p y1n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA 0 ota1
.include $ROOT/spice/integrator2.spice
xint2 y1p y1n y2p y2n VCM VCMX vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b VDDA 0 integrator2
xquant y1p y1n y2p y2n q_clk integ integ_b qout qout_b ib_q VCM VDDA 0 quantizer
.nodeset v(xquant.hold_p)=0 v(xquant.hold_n)={vdd}

* the output bridge's input
XCqout qout 0 cap_cmim w=2.6u l=2.6u
XCqout_b qout_b 0 cap_cmim w=2.6u l=2.6u

* wire loads of the first integrator and the modulator
c1 inp 0 10f
c2 inn 0 10f
c3 top_p 0 20f
c4 top_n 0 20f
c5 y1p 0 15f
c6 y1n 0 15f
c7 y2p 0 10f
c8 y2n 0 10f
c9 q_clk 0 10f

* dc holds on nodes that only capacitors and gates touch
rhold1 inp hold_vg 1g
rhold2 inn hold_vg 1g
rhold3 top_p hold_top 1g
rhold4 top_n hold_top 1g
rhold5 xdut.cmfb hold_cmfb 1g
rhold6 xint2.sum_p hold_vg2 1g
rhold7 xint2.sum_n hold_vg2 1g
rhold8 xint2.xota.cmfb hold_cmfb2 1g
rhold9 xquant.top_p hold_quantizer 1g
rhold10 xquant.top_n hold_quantizer 1g
vhold_vg hold_vg 0 {vcmx_level}
vhold_top hold_top 0 {vcmx_level}
vhold_cmfb hold_cmfb 0 0.25
vhold_vg2 hold_vg2 0 {vcmx_level}
vhold_cmfb2 hold_cmfb2 0 0.25
vhold_quantizer hold_quantizer 0 0.25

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
save v(vdda) v(y1p) v(y1n) v(inp) v(top_p) v(xdut.cmfb) v(y2p) v(y2n) v(xint2.sum_p) v(xint2.xota.cmfb) v(xquant.top_p) i(vport_gp) i(vport_gn) i(vport_op) i(vport_on) i(vport_c)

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

* settled levels in integ
meas tran i_vg avg v(inp) from=9.92u to=9.96u
meas tran i_top avg v(top_p) from=9.92u to=9.96u
meas tran i_out avg v(y1p) from=9.92u to=9.96u
meas tran i_cmfb avg v(xdut.cmfb) from=9.92u to=9.96u
meas tran i_vg2 avg v(xint2.sum_p) from=9.92u to=9.96u
meas tran i_cmfb2 avg v(xint2.xota.cmfb) from=9.92u to=9.96u
meas tran i_quantizer avg v(xquant.top_p) from=9.92u to=9.96u
set i_vg = "$&i_vg"
set i_top = "$&i_top"
set i_out = "$&i_out"
set i_cmfb = "$&i_cmfb"
set i_vg2 = "$&i_vg2"
set i_cmfb2 = "$&i_cmfb2"
set i_quantizer = "$&i_quantizer"

* integ state with the settled levels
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
alter vhold_quantizer dc = $i_quantizer
alter vport_gp dc = $i_vg
alter vport_gn dc = $i_vg
alter vport_op dc = $i_out
alter vport_on dc = $i_out

* differential two-port at low frequency, gain is the short-circuit
* transconductance over the output admittance; read at 10 Hz, a decade and
* more below the output pole near 1 kHz, and the ports shunt the holds
alter rport_gp r = 1m
alter rport_gn r = 1m
alter rport_op r = 1m
alter rport_on r = 1m
alter @vport_gp[acmag] = 0.5
alter @vport_gn[acmag] = -0.5
ac dec 10 1 10k
set drive_g = $curplot
alter @vport_gp[acmag] = 0
alter @vport_gn[acmag] = 0
alter @vport_op[acmag] = 0.5
alter @vport_on[acmag] = -0.5
ac dec 10 1 10k
set drive_o = $curplot
let y21 = ({$drive_g}.vport_on#branch - {$drive_g}.vport_op#branch)/2
let y22 = ({$drive_o}.vport_on#branch - {$drive_o}.vport_op#branch)/2
let gain_db = db(y21/y22)
meas ac gain_10hz_db find gain_db at=10
meas ac gain_100hz_db find gain_db at=100
meas ac gain_1khz_db find gain_db at=1k
let dc_gain_db = gain_10hz_db
echo "dc_gain_db = $&dc_gain_db"

* the same gain with the outputs held 300 mV apart, either way round, the first integrator's swing
* limit, about the output common mode moved either way by the most that the project row
* int1_cm_cycle allows; the inputs stay balanced, because the input that would hold such an
* output is well under a millivolt
set cm_excursion = 0.08
set swing_gain_db = 1000
foreach shift 1 -1
foreach side 0.15 -0.15
  let out_p = $i_out + ($shift) * $cm_excursion + ($side)
  let out_n = $i_out + ($shift) * $cm_excursion - ($side)
  set out_p = "$&out_p"
  set out_n = "$&out_n"
  alter vport_op dc = $out_p
  alter vport_on dc = $out_n
  alter @vport_op[acmag] = 0
  alter @vport_on[acmag] = 0
  alter @vport_gp[acmag] = 0.5
  alter @vport_gn[acmag] = -0.5
  ac dec 10 1 10k
  set drive_g = $curplot
  alter @vport_gp[acmag] = 0
  alter @vport_gn[acmag] = 0
  alter @vport_op[acmag] = 0.5
  alter @vport_on[acmag] = -0.5
  ac dec 10 1 10k
  set drive_o = $curplot
  let y21 = ({$drive_g}.vport_on#branch - {$drive_g}.vport_op#branch)/2
  let y22 = ({$drive_o}.vport_on#branch - {$drive_o}.vport_op#branch)/2
  let gain_db = db(y21/y22)
  meas ac swing_gain_10hz find gain_db at=10
  set side_gain_db = "$&swing_gain_10hz"
  if $side_gain_db < $swing_gain_db
    set swing_gain_db = $side_gain_db
  end
end
end
echo "dc_gain_swing_db = $swing_gain_db"
.endc
.end
