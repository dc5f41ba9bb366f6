* Servo sink and sense taps

.include cells/servo_sink.spice

* Supplies and bias points
Vdda vdda 0 {vdd}
Vpd pd 0 dc 0.6 ac 1
Vrep rep_in 0 dc 0.6
Vgate servo_gate 0 dc 0
Vlimp limp 0 dc 0.95 ac 1
Vlimm limm 0 dc 0.95

* Integrator inputs on the far ends of the taps
Csense_p sense_p 0 0.3p
Csense_m sense_m 0 0.3p

Xsink limp limm sense_p sense_m pd rep_in servo_gate vdda 0 servo_sink

.control
set num_threads=1

* Take the leakage with the gate at vss
echo "off leakage"
op
let supply = v(vdda)
let sink_off_na = -i(Vpd)*1e9
print sink_off_na

* Sweep the sink's gate to vdda
echo "sink current against servo_gate"
dc Vgate 0 $&supply 1m
let sink = -i(Vpd)
let sink_max = sink[length(sink) - 1]
meas dc gate_1ua when sink=1u
meas dc gate_30ua when sink=30u
meas dc gate_36ua when sink=36u
meas dc gate_44ua when sink=44u
let sink_max_ua = sink_max*1e6
let gate_1ua_v = gate_1ua
let gate_30ua_v = gate_30ua
let sink_gm40_ms = 8e-3/(gate_44ua - gate_36ua)
print sink_max_ua gate_1ua_v gate_30ua_v sink_gm40_ms

* Take the loads at 100 MHz, sink off
echo "loads at 100 MHz"
alter Vgate dc=0
ac lin 1 100e6 100e6
let pd_cap_ff = imag(-i(Vpd))/(2*pi*100e6)*1e15
let lim_cap_100m_ff = imag(-i(Vlimp))/(2*pi*100e6)*1e15
print pd_cap_ff lim_cap_100m_ff

* Take the taps' load at 1 GHz, where the strip is no longer short
echo "tap load at 1 GHz"
ac lin 1 1e9 1e9
let lim_cap_ff = imag(-i(Vlimp))/(2*pi*1e9)*1e15
let tap_load_kohm = 1e-3/real(-i(Vlimp))
print lim_cap_ff tap_load_kohm

* Take the load on pd with the sink near 40 uA
alter Vgate dc=0.6
ac lin 1 100e6 100e6
let pd_cap_on_ff = imag(-i(Vpd))/(2*pi*100e6)*1e15
print pd_cap_on_ff
.endc

.end
