ota1 input-referred offset in the first integrator, clocked with no input charge
.include $ROOT/spice/references.param

* the 1 Gohm holds set the operating point of the plates that only capacitors and gates touch
* a few mV from their levels, they move a 4 pF plate by well under a microvolt a cycle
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
* the first integrator reset for the first 3 us, as the converter's reset does, so that y1 starts from zero
* and not from the rails where the operating point leaves it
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

.control
save v(vdda) v(y1p) v(y1n) v(inp) v(inn) v(y2p) v(y2n)

* twenty cycles, the cmfb settles while the reset holds the outputs
tran 1n 10u

* virtual-ground difference at the end of integ, the offset with y1/A added
let vg = v(inp) - v(inn)
meas tran vg_cycle20 avg vg from=9.92u to=9.96u

* the bottom plates hold still, so y1 moves each cycle by a1 times the integrator's offset
let y1 = v(y1p) - v(y1n)
meas tran y1_cycle19 avg y1 from=9.42u to=9.46u
meas tran y1_cycle20 avg y1 from=9.92u to=9.96u
let offset_mv = 1000 * vg_cycle20
let integrator_offset_mv = 1000 * (y1_cycle20 - y1_cycle19) / 0.5
let offset_abs_mv = abs(offset_mv)
let y1_mv = 1000 * y1_cycle20
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "integrator_offset_mv = $&integrator_offset_mv"
echo "y1_end_mv = $&y1_mv"
.endc
.end
