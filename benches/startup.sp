bounded-zoom start-up, bias, clock phases and both integrators from a supply ramp

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/references.param

.param ramp = 2u

* supplies and references ramp together from zero
Vvdda vdda 0 pwl(0 0 {ramp} {vdd})
Vvddd vddd 0 pwl(0 0 {ramp} {vddd})
Vrefp refp_source 0 pwl(0 0 {ramp} {vrefp_level})
Rrefp refp_source vrefp 50
Vrefn refn_source 0 pwl(0 0 {ramp} {vrefn_level})
Rrefn refn_source vrefn 50
Vvcm vcm_source 0 pwl(0 0 {ramp} {vcm_level})
Rvcm vcm_source vcm 50
Vvcmx vcmx_source 0 pwl(0 0 {ramp} {vcmx_level})
Rvcmx vcmx_source vcmx 50

* input at mid-scale
Rinp vcm_source inp 500
Rinn vcm_source inn 500

* bias current with the output resistance of a real source
Ibias 0 ibias pwl(0 0 {ramp} 5u)
Rbias ibias 0 100meg

* controller requests, running from the start, through the logic supply's buffers
Vtrack track_source 0 pulse(0 {vddd} 468.75n 200p 200p 31.05n 500n)
Vinteg integ_source 0 pulse(0 {vddd} 343.75n 200p 200p 124.8n 500n)
Xbuf_track track_source track_req track_req_b vddd 0 logic_buffer
Xbuf_integ integ_source integ_req integ_req_b vddd 0 logic_buffer
Vq_clk q_clk_source 0 pulse(0 {vddd} 218.75n 200p 200p 31.05n 500n)
Xbuf_q_clk q_clk_source q_clk q_clk_b vddd 0 logic_buffer

* level 16 on both arrays, reset released
Vsteer_low steer_low 0 0
Rsteer_high vddd steer_high 1k
Vrst rst 0 0
Rrst_b vddd rst_b 1k
Cload_ib_cmp ib_cmp 0 50f
Cload_ib_q ib_q 0 50f

Xbias ibias vdda 0 vbp vbpc vbnc vbn ib_cmp ib_q bias
Rload_ib_cmp vdda ib_cmp 100k
Xphases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b vdda 0 clock_phases

Xint1 inp inn y1p y1n vrefp vrefn vcm vcmx steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high
+ steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rails_b rst rst_b vbp vbpc vbnc vbn vdda 0 integrator1
Xint2 y1p y1n y2p y2n vcm vcmx vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b vdda 0 integrator2

Xquant y1p y1n y2p y2n q_clk integ integ_b qout qout_b ib_q vcm vdda 0 quantizer

* the output bridge's input, and the modulator's wire loads
XCqout qout 0 cap_cmim w=2.6u l=2.6u
XCqout_b qout_b 0 cap_cmim w=2.6u l=2.6u
Cwire_y2p y2p 0 10f
Cwire_y2n y2n 0 10f
Cwire_q_clk q_clk 0 10f

* reltol = 5e-4, because at 1e-3 the slow run with the redrawn ota1 stopped at 18.2 us with a time step too small
.option klu reltol=5e-4

.control
save v(y1p) v(y1n) v(y2p) v(y2n) v(vcm)
tran 0.5n 22.5u 0 5n uic

* output common mode against VCM, 20 us after the ramp
* the instant falls at the end of track, when both integrators have settled
let cm1 = abs((v(y1p) + v(y1n)) / 2 - v(vcm))
let cm2 = abs((v(y2p) + v(y2n)) / 2 - v(vcm))
meas tran cm1_settled find cm1 at=22u
meas tran cm2_settled find cm2 at=22u
let cm_error_mv = max(cm1_settled, cm2_settled) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* largest error of each integrator over the whole next cycle, edges and charge transfer included
meas tran int1_cm_peak max cm1 from=22u to=22.5u
meas tran int2_cm_peak max cm2 from=22u to=22.5u
let int1_cm_cycle_mv = int1_cm_peak * 1e3
let int2_cm_cycle_mv = int2_cm_peak * 1e3
echo "int1_cm_cycle_mv = $&int1_cm_cycle_mv"
echo "int2_cm_cycle_mv = $&int2_cm_cycle_mv"
.endc

.end
