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

* level 16 on both arrays, reset released
Vsteer_low steer_low 0 0
Rsteer_high vddd steer_high 1k
Vrst rst 0 0
Rrst_b vddd rst_b 1k
Cload_ib_cmp ib_cmp 0 50f
Cload_ib_q ib_q 0 50f

Xbias ibias vdda 0 vbp vbpc vbnc vbn ib_cmp ib_q bias
Rload_ib_cmp vdda ib_cmp 100k
Rload_ib_q vdda ib_q 100k
Xphases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b vdda 0 clock_phases

Xint1 inp inn y1p y1n vrefp vrefn vcm vcmx steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high
+ steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_low steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high steer_high
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rst rst_b vbp vbpc vbnc vbn vdda 0 integrator1
Xint2 y1p y1n y2p y2n vcm vcmx vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b vdda 0 integrator2

* quantiser summing units as the next stage's load, one on y1 and two on y2 a side
XCload_y1p y1p 0 cap_cmim w=6.4u l=6.405u
XCload_y1n y1n 0 cap_cmim w=6.4u l=6.405u
XCload_y2p_0 y2p 0 cap_cmim w=6.4u l=6.405u
XCload_y2p_1 y2p 0 cap_cmim w=6.4u l=6.405u
XCload_y2n_0 y2n 0 cap_cmim w=6.4u l=6.405u
XCload_y2n_1 y2n 0 cap_cmim w=6.4u l=6.405u

.option klu reltol=1e-3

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

* largest kick of the following cycle, charge transfer included, for the notes
meas tran cm1_kick max cm1 from=22u to=22.5u
meas tran cm2_kick max cm2 from=22u to=22.5u
let cm_kick_mv = max(cm1_kick, cm2_kick) * 1e3
echo "cm_kick_mv = $&cm_kick_mv"
.endc

.end
