clock phases timing with estimated loads
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* requests through the bridge buffers
vtrack track_source 0 pulse(0 {vddd} 468.75n 200p 200p 31.05n 500n)
vinteg integ_source 0 pulse(0 {vddd} 343.75n 200p 200p 124.8n 500n)
rtrack track_source track_in 100
rinteg integ_source integ_in 100
xtrack track_in track_req track_req_b vddd 0 logic_buffer
xinteg integ_in integ_req integ_req_b vddd 0 logic_buffer

xdut track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b vdda 0 clock_phases

* gate loads of the arrays, switches and bootstrap circuits
xcinteg integ 0 cap_cmim w=28.2u l=28.2u
xcintegb integ_b 0 cap_cmim w=28.2u l=28.2u
xchold hold 0 cap_cmim w=20u l=20u
xcholdb hold_b 0 cap_cmim w=20u l=20u
xceq eq 0 cap_cmim w=18.2u l=18.2u
xceqb eq_b 0 cap_cmim w=18.2u l=18.2u
xctrk trk 0 cap_cmim w=14.1u l=14.1u
xctrkb trk_b 0 cap_cmim w=14.1u l=14.1u
xcptop ptop 0 cap_cmim w=18.2u l=18.2u

* the direct newton solve of the phase logic fails at slow, so go straight to gmin stepping
.option noopiter

.control
save vdda track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b vdda#branch
tran 20p 1010n
let vh = 0.5*v(vdda)[1]
let vlo = 0.1*v(vdda)[1]
let vhi = 0.9*v(vdda)[1]

* sampling edge
meas tran ptop_delay trig v(track_req) val=vh fall=1 td=990n targ v(ptop) val=vh fall=1 td=990n
meas tran trk_after_ptop trig v(ptop) val=vh fall=1 td=990n targ v(trk) val=vh fall=1 td=990n
meas tran trkb_after_ptop trig v(ptop) val=vh fall=1 td=990n targ v(trk_b) val=vh rise=1 td=990n
meas tran hold_after_trk trig v(trk) val=vh fall=1 td=990n targ v(hold) val=vh rise=1 td=990n
meas tran holdb_after_trk trig v(trk) val=vh fall=1 td=990n targ v(hold_b) val=vh fall=1 td=990n

* integ request
meas tran hold_delay trig v(integ_req) val=vh rise=1 td=800n targ v(hold) val=vh fall=1 td=800n
meas tran integ_after_hold trig v(hold) val=vh fall=1 td=800n targ v(integ) val=vh rise=1 td=800n
meas tran integb_after_holdb trig v(hold_b) val=vh rise=1 td=800n targ v(integ_b) val=vh fall=1 td=800n

* end of integ and the eq pulse
meas tran integ_delay trig v(integ_req) val=vh fall=1 td=950n targ v(integ) val=vh fall=1 td=950n
meas tran eq_after_integ trig v(integ) val=vh fall=1 td=950n targ v(eq) val=vh rise=1 td=950n
meas tran eq_after_integb trig v(integ_b) val=vh rise=1 td=950n targ v(eq) val=vh rise=1 td=950n
meas tran eqb_after_integ trig v(integ) val=vh fall=1 td=950n targ v(eq_b) val=vh fall=1 td=950n
meas tran eq_width trig v(eq) val=vh rise=1 td=950n targ v(eq) val=vh fall=1 td=950n
meas tran ptop_after_eq trig v(eq) val=vh fall=1 td=950n targ v(ptop) val=vh rise=1 td=950n
meas tran ptop_after_eqb trig v(eq_b) val=vh rise=1 td=950n targ v(ptop) val=vh rise=1 td=950n
meas tran trk_after_eq trig v(eq) val=vh fall=1 td=950n targ v(trk) val=vh rise=1 td=950n
meas tran track_lost trig v(track_req) val=vh rise=1 td=950n targ v(trk) val=vh rise=1 td=950n

* edges
meas tran integ_rise trig v(integ) val=vlo rise=1 td=800n targ v(integ) val=vhi rise=1 td=800n
meas tran integ_fall trig v(integ) val=vhi fall=1 td=950n targ v(integ) val=vlo fall=1 td=950n
meas tran integb_fall trig v(integ_b) val=vhi fall=1 td=800n targ v(integ_b) val=vlo fall=1 td=800n
meas tran integb_rise trig v(integ_b) val=vlo rise=1 td=950n targ v(integ_b) val=vhi rise=1 td=950n
meas tran hold_rise trig v(hold) val=vlo rise=1 td=990n targ v(hold) val=vhi rise=1 td=990n
meas tran hold_fall trig v(hold) val=vhi fall=1 td=800n targ v(hold) val=vlo fall=1 td=800n
meas tran eq_rise trig v(eq) val=vlo rise=1 td=950n targ v(eq) val=vhi rise=1 td=950n
meas tran eq_fall trig v(eq) val=vhi fall=1 td=950n targ v(eq) val=vlo fall=1 td=950n
meas tran ptop_rise trig v(ptop) val=vlo rise=1 td=950n targ v(ptop) val=vhi rise=1 td=950n
meas tran ptop_fall trig v(ptop) val=vhi fall=1 td=990n targ v(ptop) val=vlo fall=1 td=990n
meas tran trk_rise trig v(trk) val=vlo rise=1 td=950n targ v(trk) val=vhi rise=1 td=950n
meas tran trk_fall trig v(trk) val=vhi fall=1 td=990n targ v(trk) val=vlo fall=1 td=990n
meas tran vdda_charge integ vdda#branch from=500n to=1000n

let ns = 1e9
let edge_max = max(max(max(integ_rise, integ_fall), max(integb_rise, integb_fall)), max(max(hold_rise, hold_fall), max(eq_rise, eq_fall)))
let edge_max = max(edge_max, max(max(ptop_rise, ptop_fall), max(trk_rise, trk_fall)))
let edge_max_ns = edge_max*ns
let ptop_delay_ns = ptop_delay*ns
let trk_after_ptop_ns = trk_after_ptop*ns
let hold_after_trk_ns = hold_after_trk*ns
let integ_after_hold_ns = integ_after_hold*ns
let eq_after_integ_ns = eq_after_integ*ns
let eq_width_ns = eq_width*ns
let ptop_after_eq_ns = ptop_after_eq*ns
let track_lost_ns = track_lost*ns
let vdda_ua = -vdda_charge/500n*1e6
echo "ptop_delay_ns = $&ptop_delay_ns"
echo "trk_after_ptop_ns = $&trk_after_ptop_ns"
echo "hold_after_trk_ns = $&hold_after_trk_ns"
echo "integ_after_hold_ns = $&integ_after_hold_ns"
echo "eq_after_integ_ns = $&eq_after_integ_ns"
echo "eq_width_ns = $&eq_width_ns"
echo "ptop_after_eq_ns = $&ptop_after_eq_ns"
echo "track_lost_ns = $&track_lost_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "vdda_ua = $&vdda_ua"
.endc
.end
