"""ngspice decks of the characterisation; @NAME@ marks what characterise fills in."""

CYCLE = 500e-9
INTEG_START = 346e-9

# cycles of the integrator deck: reset to 3 us, levels and offsets at the end of integ of cycle 13,
# the bottom-plate step in the hold of cycle 14, y1 settles in its integ and y2 in the next
OFFSET_WINDOW = (6.92e-6, 6.96e-6)
STEP_TIME = 7.1e-6
STEP_V = 0.08

INTEGRATORS = """integrators for the model: offsets, settling, gain, loop bandwidth and noise of ota1 and ota2
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integrator2.spice"

* a shunt of 1 Tohm on every node lets the ac operating points converge with the 1 Gohm holds
.options rshunt=1e12

* supplies, references and bias
vdda VDDA 0 {vdd}
vcm_source vcm_source 0 0.6
rcm vcm_source VCM 50
vcmx_source vcmx_source 0 0.3
rcmx vcmx_source VCMX 50
ibias VDDA ibias 5u
rbias VDDA ibias 100meg noisy=0
xbias ibias VDDA 0 vbp vbpc vbnc vbn ib_cmp ib_q bias

* comparator and quantiser bias diodes
XM1 ib_cmp ib_cmp VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 ib_q ib_q VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phases, hold from s0 to s5 and integ from s5 mid to s7 mid, starting in hold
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
vptop_source ptop_source 0 dc 0 pulse(0 {vdd} 470n 1n 1n 28n 500n)
rptop ptop_source ptop 100

* first integrator reset for 3 us, as in the converter
vrst1 rst1_source 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rrst1 rst1_source rst1 100
vrst1_b rst1_b_source 0 pwl(0 0 3u 0 3.001u {vdd})
rrst1_b rst1_b_source rst1_b 100
XMrst_vg_p inp rst1 VCMX 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_vg_n inn rst1 VCMX 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_pn y1p rst1 VCM 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_pp y1p rst1_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrst_out_nn y1n rst1 VCM 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_np y1n rst1_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sampling arrays, lumped, bottom plates stepped apart in the hold of one cycle
XC1 top_p bottom_p cap_cmim w=36.45u l=36.45u
XC2 top_n bottom_n cap_cmim w=36.45u l=36.45u
vbottom_p bottom_p_source 0 pwl(0 0.6 @STEP@ 0.6 @STEP_END@ @BOTTOM_P@)
vbottom_n bottom_n_source 0 pwl(0 0.6 @STEP@ 0.6 @STEP_END@ @BOTTOM_N@)
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
* switches of the same size as in the first integrator
XM3 top_p integ inn 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 top_n integ inp 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 top_p ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 top_n ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* both integrators and the quantiser's summing load
xdut inp inn y1p y1n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA 0 ota1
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
rhold1 inp hold_vg 1g noisy=0
rhold2 inn hold_vg 1g noisy=0
rhold3 top_p hold_top 1g noisy=0
rhold4 top_n hold_top 1g noisy=0
rhold5 xdut.cmfb hold_cmfb 1g noisy=0
rhold6 xint2.sum_p hold_vg2 1g noisy=0
rhold7 xint2.sum_n hold_vg2 1g noisy=0
rhold8 xint2.xota.cmfb hold_cmfb2 1g noisy=0
vhold_vg hold_vg 0 0.3
vhold_top hold_top 0 0.3
vhold_cmfb hold_cmfb 0 0.25
vhold_vg2 hold_vg2 0 0.3
vhold_cmfb2 hold_cmfb2 0 0.25

* ports of both amplifiers, open until the ac runs
vport_gp port_gp 0 0.3
vport_gn port_gn 0 0.3
vport_op port_op 0 0.6
vport_on port_on 0 0.6
rport_gp port_gp inp 1e12 noisy=0
rport_gn port_gn inn 1e12 noisy=0
rport_op port_op y1p 1e12 noisy=0
rport_on port_on y1n 1e12 noisy=0
vport2_gp port2_gp 0 0.3
vport2_gn port2_gn 0 0.3
vport2_op port2_op 0 0.6
vport2_on port2_on 0 0.6
rport2_gp port2_gp xint2.sum_p 1e12 noisy=0
rport2_gn port2_gn xint2.sum_n 1e12 noisy=0
rport2_op port2_op y2p 1e12 noisy=0
rport2_on port2_on y2n 1e12 noisy=0
hsense_p sense_p 0 vport_op 1
hsense_n sense_n 0 vport_on 1

.control
save v(vdda) v(inp) v(inn) v(y1p) v(y1n) v(y2p) v(y2n) v(top_p) v(xdut.cmfb) v(xint2.sum_p) v(xint2.sum_n) v(xint2.xota.cmfb)
save i(vport_gp) i(vport_gn) i(vport_op) i(vport_on) i(vport2_gp) i(vport2_gn) i(vport2_op) i(vport2_on)
tran 1n @STOP@
let vdd_level = v(vdda)[0]
set vdd_level = "$&vdd_level"

* offsets at the end of integ, before the step
let vg1 = v(inp) - v(inn)
let vg2 = v(xint2.sum_p) - v(xint2.sum_n)
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
meas tran vg1_end avg vg1 from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran vg2_end avg vg2 from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran y1_end avg y1 from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran y2_end avg y2 from=@OFFSET_FROM@ to=@OFFSET_TO@
echo "result vg1 = $&vg1_end"
echo "result vg2 = $&vg2_end"
echo "result y1 = $&y1_end"
echo "result y2 = $&y2_end"

* settling of each step, from its 90 % to its 99 % crossing
meas tran y1_before avg y1 from=@Y1_BEFORE_FROM@ to=@Y1_BEFORE_TO@
meas tran y1_after avg y1 from=@Y1_AFTER_FROM@ to=@Y1_AFTER_TO@
let y1_90 = y1_before + 0.9 * (y1_after - y1_before)
let y1_99 = y1_before + 0.99 * (y1_after - y1_before)
meas tran t1_90 when y1=y1_90 td=@Y1_INTEG@ cross=1
meas tran t1_99 when y1=y1_99 td=@Y1_INTEG@ cross=1
meas tran y2_before avg y2 from=@Y2_BEFORE_FROM@ to=@Y2_BEFORE_TO@
meas tran y2_after avg y2 from=@Y2_AFTER_FROM@ to=@Y2_AFTER_TO@
let y2_90 = y2_before + 0.9 * (y2_after - y2_before)
let y2_99 = y2_before + 0.99 * (y2_after - y2_before)
meas tran t2_90 when y2=y2_90 td=@Y2_INTEG@ cross=1
meas tran t2_99 when y2=y2_99 td=@Y2_INTEG@ cross=1
let y1_step = y1_after - y1_before
let y2_step = y2_after - y2_before
let tau1 = (t1_99 - t1_90) / ln(10)
let tau2 = (t2_99 - t2_90) / ln(10)
echo "result y1_step = $&y1_step"
echo "result y2_step = $&y2_step"
echo "result tau1 = $&tau1"
echo "result tau2 = $&tau2"

* settled levels in integ for the holds and ports
meas tran i_vg avg v(inp) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_top avg v(top_p) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_outp avg v(y1p) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_outn avg v(y1n) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_cmfb avg v(xdut.cmfb) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_vg2 avg v(xint2.sum_p) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_out2p avg v(y2p) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_out2n avg v(y2n) from=@OFFSET_FROM@ to=@OFFSET_TO@
meas tran i_cmfb2 avg v(xint2.xota.cmfb) from=@OFFSET_FROM@ to=@OFFSET_TO@
set i_vg = "$&i_vg"
set i_top = "$&i_top"
set i_outp = "$&i_outp"
set i_outn = "$&i_outn"
set i_cmfb = "$&i_cmfb"
set i_vg2 = "$&i_vg2"
set i_out2p = "$&i_out2p"
set i_out2n = "$&i_out2n"
set i_cmfb2 = "$&i_cmfb2"

* integ state with the settled levels; a pwl source's operating point takes its value at time zero
alter vhold_source dc = 0
alter @vhold_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vhold_b_source dc = $vdd_level
alter @vhold_b_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vinteg_source dc = $vdd_level
alter @vinteg_source[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1u 2u ]
alter vinteg_b_source dc = 0
alter @vinteg_b_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vptop_source[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vrst1[pwl] = [ 0 0 1u 0 ]
alter @vrst1_b[pwl] = [ 0 $vdd_level 1u $vdd_level ]
alter vhold_vg dc = $i_vg
alter vhold_top dc = $i_top
alter vhold_cmfb dc = $i_cmfb
alter vhold_vg2 dc = $i_vg2
alter vhold_cmfb2 dc = $i_cmfb2
alter vport_gp dc = $i_vg
alter vport_gn dc = $i_vg
alter vport_op dc = $i_outp
alter vport_on dc = $i_outn
alter vport2_gp dc = $i_vg2
alter vport2_gn dc = $i_vg2
alter vport2_op dc = $i_out2p
alter vport2_on dc = $i_out2n
alter rport_gp r = 1m
alter rport_gn r = 1m
alter rport_op r = 1m
alter rport_on r = 1m

* ota1 differential two-port: gain at 10 Hz and the return ratio's crossover
alter @vport_gp[acmag] = 0.5
alter @vport_gn[acmag] = -0.5
ac dec 10 10 1g
set drive_g = $curplot
alter @vport_gp[acmag] = 0
alter @vport_gn[acmag] = 0
alter @vport_op[acmag] = 0.5
alter @vport_on[acmag] = -0.5
ac dec 10 10 1g
set drive_o = $curplot
alter @vport_op[acmag] = 0
alter @vport_on[acmag] = 0
let y11 = ({$drive_g}.vport_gn#branch - {$drive_g}.vport_gp#branch)/2
let y21 = ({$drive_g}.vport_on#branch - {$drive_g}.vport_op#branch)/2
let y12 = ({$drive_o}.vport_gn#branch - {$drive_o}.vport_gp#branch)/2
let y22 = ({$drive_o}.vport_on#branch - {$drive_o}.vport_op#branch)/2
let gain1 = mag(y21[0]/y22[0])
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
meas ac unity1 when loop_db=0 fall=1
echo "result gain1 = $&gain1"
echo "result unity1 = $&unity1"

* ota2 differential two-port, gain at 10 Hz
alter rport2_gp r = 1m
alter rport2_gn r = 1m
alter rport2_op r = 1m
alter rport2_on r = 1m
alter @vport2_gp[acmag] = 0.5
alter @vport2_gn[acmag] = -0.5
ac dec 1 10 100
set drive_g = $curplot
alter @vport2_gp[acmag] = 0
alter @vport2_gn[acmag] = 0
alter @vport2_op[acmag] = 0.5
alter @vport2_on[acmag] = -0.5
ac dec 1 10 100
set drive_o = $curplot
alter @vport2_op[acmag] = 0
alter @vport2_on[acmag] = 0
let y21 = ({$drive_g}.vport2_on#branch - {$drive_g}.vport2_op#branch)/2
let y22 = ({$drive_o}.vport2_on#branch - {$drive_o}.vport2_op#branch)/2
let gain2 = mag(y21[0]/y22[0])
echo "result gain2 = $&gain2"

* ota1 noise referred to its differential input, read as the short-circuit output current so that
* the open loop keeps its operating point
save all
noise v(sense_p, sense_n) vport_gp dec 10 100 100meg
setplot previous
wrdata @NOISE_FILE@ inoise_spectrum

* drawn capacitances of this sample
@CAPACITORS@
.endc
.end
"""

SAMPLING = """sampled noise of the positive zoom array behind its bootstrapped switch, in track
.include "@HEADER@"
.include "@NETLIST@"
.options rshunt=1e12

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 dc 0.6 ac 1
vrefp refp_source 0 1.02
rrefp refp_source vrefp 50
vrefn refn_source 0 0.18
rrefn refn_source vrefn 50
vcmx_source vcmx_source 0 0.3
rcmx vcmx_source vcmx 50

* track from 20 ns, through the logic supply's buffer, after the boot capacitor charged in hold
vtrack track_source 0 dc 0 pulse(0 {vddd} 20n 200p 200p 60n 500n)
xbuffer track_source trk trk_b vddd 0 logic_buffer
xboot in sample gate trk trk_b vdda 0 bootstrap_switch

* mid-scale word, so that half the bottom plates see each rail through their steering switches
xarray in gate top @STEERING@ vrefp vrefn 0 vdda 0 vdda vdda 0 zoom_dac

* top plate to vcmx in track, and the open switch to the virtual ground
vptop ptop 0 {vdd}
XMtop top ptop vcmx 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vvirtual virtual 0 0.3
XMsum top 0 virtual 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads as in the first integrator
cwire_gate gate 0 15f
cwire_top top 0 20f
cwire_sample sample 0 2f

* bench-only hold of the boosted gate at its level in track
rhold_gate gate hold_gate 1g noisy=0
vhold_gate hold_gate 0 1.8

* sampled quantity: top plate against the mean of the bottom plates
bcharge charge 0 v = v(top) - (@BOTTOMS@) / 32

* poly resistors on their own, to show that they make noise
icheck_rppd 0 check_rppd dc 1u ac 1
XRcheck_rppd check_rppd 0 0 rppd w=0.5u l=135u
icheck_rhigh 0 check_rhigh dc 0.1u ac 1
XRcheck_rhigh check_rhigh 0 0 rhigh w=1u l=65.3u

.control
save v(gate) v(top) v(in) v(vddd)
tran 20p 60n 0 0.2n
meas tran gate_track avg v(gate) from=50n to=60n
let boost = gate_track - v(in)[0]
echo "result boost = $&boost"
set gate_track = "$&gate_track"
let vddd_level = v(vddd)[0]
set vddd_level = "$&vddd_level"
alter vhold_gate dc = $gate_track
alter vtrack dc = $vddd_level
alter @vtrack[pulse] = [ $vddd_level $vddd_level 0 1n 1n 1u 2u ]

save all
noise v(charge) vin dec 20 1k 100g
let variance = onoise_total^2
echo "result variance = $&variance"

op
let rppd_ohm = v(check_rppd) / 1u
let rhigh_ohm = v(check_rhigh) / 0.1u
echo "result rppd_ohm = $&rppd_ohm"
echo "result rhigh_ohm = $&rhigh_ohm"
* over a band of 1 Hz, so that the integrated noise reads as the density
noise v(check_rppd) icheck_rppd lin 2 10k 10.001k
let rppd_density = onoise_total
echo "result rppd_density = $&rppd_density"
noise v(check_rhigh) icheck_rhigh lin 2 10k 10.001k
let rhigh_density = onoise_total
echo "result rhigh_density = $&rhigh_density"
.endc
.end
"""

CAPACITORS = """capacitors of the arrays, as drawn at this sample
.include "@HEADER@"
.include "@NETLIST@"
.options rshunt=1e9

@INSTANCES@

.control
op
@PRINTS@
.endc
.end
"""
