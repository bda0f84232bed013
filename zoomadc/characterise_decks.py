"""ngspice decks of the characterisation; @NAME@ marks what characterise fills in."""

CYCLE = 500e-9
QUANTIZER_CLOCK = 218.75e-9
HOLD_END = 341e-9
INTEG_START = 346e-9
INTEG_END = 466e-9

# cycles of the integrator deck, counted from 0: the first integrator reset until RESET_END, levels and
# offsets at the end of integ of OFFSET_CYCLE, the bottom-plate step in the hold of the next cycle, where
# y1 settles in its integ and y2 in the integ after
# the second integrator's common mode still moves by about 1 mV from cycle 9 to cycle 13, which changes
# ota2's gain by 2 %, so the deck runs that long
RESET_END = 3e-6
OFFSET_CYCLE = 13
OFFSET_WINDOW = (OFFSET_CYCLE * CYCLE + 420e-9, OFFSET_CYCLE * CYCLE + 460e-9)
STEP_TIME = (OFFSET_CYCLE + 1) * CYCLE + 100e-9
STEP_V = 0.08

# y1 in hold, read over the last 6 ns of integ and of the next hold, before the step and after it
LEVEL_WINDOW = 6e-9
HOLD_CYCLES = (OFFSET_CYCLE - 1, OFFSET_CYCLE + 1)

# the quantiser clock starts three cycles before the first y1 level, because clocking it from the start
# added a sixth to the deck's time
QUANTIZER_CLOCK_CYCLE = OFFSET_CYCLE - 3

# the quantiser weight deck holds y1 here and looks for the y2 trip point within this half width of
# where a weight of 2 puts it, given the sample's own trip point in w; the last interval is 19.5 uV
# wide, which gives the weight within 0.04 %
WEIGHT_Y1 = 0.1
WEIGHT_HALF_WIDTH = 0.0025
WEIGHT_STEPS = 8

SIDES = ("gp", "gn", "op", "on")


def ports(prefix, grounds, outputs):
    """Port sources on an amplifier's virtual grounds and outputs, open through 1 Tohm until its two-port runs."""
    levels = ("{vcmx_level}", "{vcmx_level}", "{vcm_level}", "{vcm_level}")
    lines = [f"v{prefix}_{side} {prefix}_{side} 0 {level}" for side, level in zip(SIDES, levels)]
    lines += [f"r{prefix}_{side} {prefix}_{side} {node} 1e12 noisy=0"
              for side, node in zip(SIDES, grounds + outputs)]
    return "\n".join(lines)


def two_port(prefix, index, levels, sweep, crossover=False):
    """Control lines of one amplifier's differential two-port in integ, its ports shorted onto the levels
    (ground, positive output, negative output): the gain at the sweep's first point, result gainINDEX, and with
    crossover the return ratio's 0 dB crossing, result unityINDEX."""
    ground, out_p, out_n = levels
    lines = [f"alter v{prefix}_{side} dc = {level}" for side, level in zip(SIDES, (ground, ground, out_p, out_n))]
    lines += [f"alter r{prefix}_{side} r = 1m" for side in SIDES]
    for drive, (plus, minus) in (("g", ("gp", "gn")), ("o", ("op", "on"))):
        lines += [f"alter @v{prefix}_{plus}[acmag] = 0.5", f"alter @v{prefix}_{minus}[acmag] = -0.5",
                  f"ac {sweep}", f"set drive_{drive} = $curplot",
                  f"alter @v{prefix}_{plus}[acmag] = 0", f"alter @v{prefix}_{minus}[acmag] = 0"]
    lines += [f"let y11 = ({{$drive_g}}.v{prefix}_gn#branch - {{$drive_g}}.v{prefix}_gp#branch)/2",
              f"let y21 = ({{$drive_g}}.v{prefix}_on#branch - {{$drive_g}}.v{prefix}_op#branch)/2",
              f"let y12 = ({{$drive_o}}.v{prefix}_gn#branch - {{$drive_o}}.v{prefix}_gp#branch)/2",
              f"let y22 = ({{$drive_o}}.v{prefix}_on#branch - {{$drive_o}}.v{prefix}_op#branch)/2",
              f"let gain{index} = mag(y21[0]/y22[0])",
              f'echo "result gain{index} = $&gain{index}"']
    if crossover:
        lines += ["let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)", "let loop_db = db(loop)",
                  f"meas ac unity{index} when loop_db=0 fall=1", f'echo "result unity{index} = $&unity{index}"']
    return "\n".join(lines)


INTEGRATORS = """integrators for the model: offsets, settling, gain, loop bandwidth and noise of ota1 and ota2, y1 in hold
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integrator2.spice"
.include "@ROOT@/spice/references.param"

* a shunt of 1 Tohm on every node lets the ac operating points converge with the 1 Gohm holds
.options rshunt=1e12

* supplies, references and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vcm_source vcm_source 0 {vcm_level}
rcm vcm_source VCM 50
vcmx_source vcmx_source 0 {vcmx_level}
rcmx vcmx_source VCMX 50
ibias VDDA ibias 5u
rbias VDDA ibias 100meg noisy=0
xbias ibias VDDA 0 vbp vbpc vbnc vbn ib_cmp ib_q bias

* comparator bias diode
XM1 ib_cmp ib_cmp VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* first integrator reset, as in the converter
vrst1 rst1_source 0 pwl(0 {vdd} @RESET_END@ {vdd} @RESET_OFF@ 0)
rrst1 rst1_source rst1 100
vrst1_b rst1_b_source 0 pwl(0 0 @RESET_END@ 0 @RESET_OFF@ {vdd})
rrst1_b rst1_b_source rst1_b 100
XMrst_vg_p inp rst1 VCMX 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_vg_n inn rst1 VCMX 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_pn y1p rst1 VCM 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_pp y1p rst1_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrst_out_nn y1n rst1 VCM 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_np y1n rst1_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* quantiser clock in the low half of slot 3, through the logic supply's buffer as in the converter
* it follows the reset switches, so that the mismatch draws come in the ota1_offset bench's order
vq_clk_source q_clk_source 0 dc 0 pulse(0 {vddd} @QUANTIZER_CLOCK@ 200p 200p 31.05n 500n)
rq_clk q_clk_source q_clk_in 100
xq_clk q_clk_in q_clk q_clk_b VDDD 0 logic_buffer

* sampling arrays, lumped, bottom plates stepped apart in the hold of one cycle
XC1 top_p bottom_p cap_cmim w=36.45u l=36.45u
XC2 top_n bottom_n cap_cmim w=36.45u l=36.45u
vbottom_p bottom_p_source 0 pwl(0 @BOTTOM@ @STEP@ @BOTTOM@ @STEP_END@ @BOTTOM_P@)
vbottom_n bottom_n_source 0 pwl(0 @BOTTOM@ @STEP@ @BOTTOM@ @STEP_END@ @BOTTOM_N@)
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50
* switches of the same size as in the first integrator
XM3 top_p integ inn 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 top_n integ inp 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 top_p ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 top_n ptop VCMX 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* both integrators and the quantiser, wired as in the modulator
xdut inp inn y1p y1n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA 0 ota1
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
rhold1 inp hold_vg 1g noisy=0
rhold2 inn hold_vg 1g noisy=0
rhold3 top_p hold_top 1g noisy=0
rhold4 top_n hold_top 1g noisy=0
rhold5 xdut.cmfb hold_cmfb 1g noisy=0
rhold6 xint2.sum_p hold_vg2 1g noisy=0
rhold7 xint2.sum_n hold_vg2 1g noisy=0
rhold8 xint2.xota.cmfb hold_cmfb2 1g noisy=0
rhold9 xquant.top_p hold_quantizer 1g noisy=0
rhold10 xquant.top_n hold_quantizer 1g noisy=0
vhold_vg hold_vg 0 {vcmx_level}
vhold_top hold_top 0 {vcmx_level}
vhold_cmfb hold_cmfb 0 0.25
vhold_vg2 hold_vg2 0 {vcmx_level}
vhold_cmfb2 hold_cmfb2 0 0.25
vhold_quantizer hold_quantizer 0 0.25

* ports of both amplifiers
@OTA1_PORTS@
@OTA2_PORTS@
hsense_p sense_p 0 vport_op 1
hsense_n sense_n 0 vport_on 1

.control
save v(vdda) v(inp) v(inn) v(y1p) v(y1n) v(y2p) v(y2n) v(top_p) v(xdut.cmfb) v(xint2.sum_p) v(xint2.sum_n)
save v(xint2.xota.cmfb) v(xquant.top_p)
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

* y1 at the end of integ and at the end of the next hold, where cs2 takes it, before and after the step
meas tran y1_integ_a avg y1 from=@INTEG_A_FROM@ to=@INTEG_A_TO@
meas tran y1_hold_a avg y1 from=@HOLD_A_FROM@ to=@HOLD_A_TO@
meas tran y1_integ_b avg y1 from=@INTEG_B_FROM@ to=@INTEG_B_TO@
meas tran y1_hold_b avg y1 from=@HOLD_B_FROM@ to=@HOLD_B_TO@
echo "result y1_integ_a = $&y1_integ_a"
echo "result y1_hold_a = $&y1_hold_a"
echo "result y1_integ_b = $&y1_integ_b"
echo "result y1_hold_b = $&y1_hold_b"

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
meas tran i_quantizer avg v(xquant.top_p) from=@OFFSET_FROM@ to=@OFFSET_TO@
set i_vg = "$&i_vg"
set i_top = "$&i_top"
set i_outp = "$&i_outp"
set i_outn = "$&i_outn"
set i_cmfb = "$&i_cmfb"
set i_vg2 = "$&i_vg2"
set i_out2p = "$&i_out2p"
set i_out2n = "$&i_out2n"
set i_cmfb2 = "$&i_cmfb2"
set i_quantizer = "$&i_quantizer"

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
alter vhold_quantizer dc = $i_quantizer

* ota1: gain at 10 Hz and the return ratio's crossover
@OTA1_TWO_PORT@

* ota2: gain at 10 Hz
@OTA2_TWO_PORT@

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

INTEGRATORS = INTEGRATORS.replace("@OTA1_PORTS@", ports("port", ("inp", "inn"), ("y1p", "y1n")))
INTEGRATORS = INTEGRATORS.replace("@OTA2_PORTS@", ports("port2", ("xint2.sum_p", "xint2.sum_n"), ("y2p", "y2n")))
INTEGRATORS = INTEGRATORS.replace("@OTA1_TWO_PORT@", two_port("port", 1, ("$i_vg", "$i_outp", "$i_outn"),
                                                              "dec 10 10 1g", crossover=True))
INTEGRATORS = INTEGRATORS.replace("@OTA2_TWO_PORT@", two_port("port2", 2, ("$i_vg2", "$i_out2p", "$i_out2n"),
                                                              "dec 1 10 100"))

QUANTIZER_WEIGHT = """quantiser trip point against y2 with y1 held apart, bisection on one decision a run
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/references.param"

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* integrator outputs through their output resistance, y1 held at @Y1@ V and y2 searched
vy1p y1p_source 0 {vcm_level + @Y1@/2}
vy1n y1n_source 0 {vcm_level - @Y1@/2}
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

* one comparator clock 252.75 ns after integ, as in the converter
* 40 ns after integ, as in the quantizer_offset bench, the two y2 units had not settled through their
* bottom-plate gates at slow, and the weight read 1.983
vclk clk_source 0 pwl(0 0 272.75n 0 272.95n {vddd})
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
let low = @LOW@
let high = @HIGH@
let ones = 0
let step = 0
while step < @STEPS@
  let middle = 0.5 * (low + high)
  let plus = common + 0.5 * middle
  let minus = common - 0.5 * middle
  alter vy2p dc = $&plus
  alter vy2n dc = $&minus
  * the 1 ns step limit avoids a timestep failure at the integ edge
  tran 100p 303n 0 1n
  meas tran decision find v(out) at=303n
  if decision > 0.5 * level
    let high = middle
    let ones = ones + 1
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let y2_trip = 0.5 * (low + high)
let pinned = (ones eq 0) + (ones eq @STEPS@)
echo "result y2_trip = $&y2_trip"
echo "result pinned = $&pinned"
.endc
.end
"""

PHASES = """integ width of the clock phases at the summing switches' turn-off level
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/references.param"

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controller requests through the logic supply's buffers, as in the converter
vtrack track_source 0 pulse(0 {vddd} 468.75n 200p 200p 31.05n 500n)
vinteg integ_source 0 pulse(0 {vddd} 343.75n 200p 200p 124.8n 500n)
rtrack track_source track_in 100
rinteg integ_source integ_in 100
xtrack track_in track_req track_req_b vddd 0 logic_buffer
xinteg integ_in integ_req integ_req_b vddd 0 logic_buffer

xphases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b vdda 0 clock_phases

* gate loads of the arrays, switches and bootstrap circuits, as estimated for the phases_clock bench
xcinteg integ 0 cap_cmim w=28.2u l=28.2u
xcintegb integ_b 0 cap_cmim w=28.2u l=28.2u
xchold hold 0 cap_cmim w=20u l=20u
xcholdb hold_b 0 cap_cmim w=20u l=20u
xceq eq 0 cap_cmim w=18.2u l=18.2u
xceqb eq_b 0 cap_cmim w=18.2u l=18.2u
xctrk trk 0 cap_cmim w=14.1u l=14.1u
xctrkb trk_b 0 cap_cmim w=14.1u l=14.1u
xcptop ptop 0 cap_cmim w=18.2u l=18.2u

* a summing switch with both ends at the virtual grounds' level, for its threshold
vvirtual virtual 0 {vcmx_level}
XMsum virtual vdda virtual 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the direct newton solve of the phase logic fails at slow, so go straight to gmin stepping
.option noopiter

.control
op
let turn_off = v(virtual) + @n.xmsum.nsg13_lv_nmos[vth]
echo "result turn_off = $&turn_off"
set turn_off = "$&turn_off"
* the first integ, whose width agreed with the second within 2 ps
save integ
tran 1n 480n 0 1n
meas tran integ_on when v(integ)=$turn_off rise=1 td=300n
meas tran integ_off when v(integ)=$turn_off fall=1 td=300n
let integ_width = integ_off - integ_on
echo "result integ_width = $&integ_width"
.endc
.end
"""

SAMPLING = """sampled noise of the positive zoom array behind its bootstrapped switch, in track
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/references.param"
.options rshunt=1e12

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 dc {vcm_level} ac 1
vrefp refp_source 0 {vrefp_level}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vrefn_level}
rrefn refn_source vrefn 50
vcmx_source vcmx_source 0 {vcmx_level}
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
vvirtual virtual 0 {vcmx_level}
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
