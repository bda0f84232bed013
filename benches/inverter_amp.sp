inverter amplifier gain and current, for comparison with ota1
vdd vdd 0 {vdd}
vin in 0 dc 0.6

* long devices for gain, the pmos wider to put the trip point near mid supply
XM1 out in 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 out in vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=2.52p ad=2.52p ps=17.04u pd=8.52u

* next stage and integrating capacitor
cload out 0 1p

.control
dc vin 0.3 0.9 0.2m
let gain = -deriv(v(out))
let supply_current = -i(vdd)
meas dc gain_peak max gain
meas dc trip_in when v(out)=v(vdd)/2
meas dc trip_current find supply_current when v(out)=v(vdd)/2
let inverter_gain_db = 20*log10(gain_peak)
let trip_current_ua = trip_current*1e6
echo "inverter_gain_db = $&inverter_gain_db"
echo "trip_in_v = $&trip_in"
echo "trip_current_ua = $&trip_current_ua"
.endc
.end
