logic buffer edges with 100 fF loads
vdd vdd 0 {vddd}
vin source 0 pulse(0 {vddd} 2n 200p 200p 10n 20n)
rin source in 100
xdut in out out_b vdd 0 logic_buffer

* 100 fF on each output
xcout out 0 cap_cmim w=8.15u l=8.15u
xcoutb out_b 0 cap_cmim w=8.15u l=8.15u

.control
tran 5p 24n
let vddd = v(vdd)[1]
meas tran rise_out trig v(out) val={0.1*vddd} rise=1 targ v(out) val={0.9*vddd} rise=1
meas tran fall_out trig v(out) val={0.9*vddd} fall=1 targ v(out) val={0.1*vddd} fall=1
meas tran rise_outb trig v(out_b) val={0.1*vddd} rise=1 targ v(out_b) val={0.9*vddd} rise=1
meas tran fall_outb trig v(out_b) val={0.9*vddd} fall=1 targ v(out_b) val={0.1*vddd} fall=1
meas tran delay_rise trig v(in) val={0.5*vddd} rise=1 targ v(out) val={0.5*vddd} rise=1
meas tran delay_fall trig v(in) val={0.5*vddd} fall=1 targ v(out) val={0.5*vddd} fall=1
meas tran charge integ i(vdd) from=1n to=21n
let edge_ns = max(max(rise_out, fall_out), max(rise_outb, fall_outb))*1e9
let delay_ns = max(delay_rise, delay_fall)*1e9
let supply_fc = -charge*1e15
echo "edge_ns = $&edge_ns"
echo "delay_ns = $&delay_ns"
echo "supply_fc = $&supply_fc"
.endc
.end
