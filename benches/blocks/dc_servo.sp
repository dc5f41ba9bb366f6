* DC servo integrator, held level and gear

.include cells/bias.spice
.include cells/servo_sink.spice
.include cells/dc_servo.spice

* Supplies, the servo on its own
Vbias vdda_bias 0 {vdd}
Vservo vdda 0 {vdd}
Vlogic vddd 0 {vddd}
Iref vdda_bias ibias dc 10u
Xbias ibias nb pb pc ntail vdda_bias 0 bias

* Sense inputs about the limiter's common mode
* The DC values give the operating point and the sweeps; the transient runs the
* hold, the clamp with its gear and the slew in turn.
Vcm cm 0 dc 0.95
Vdiff diff 0 dc 0 pwl(0 0.4 3u 0.4 3.01u -0.4 8u -0.4 8.01u 0.4 12u 0.4)
Ep sense_p cm diff 0 0.5
Em sense_m cm diff 0 -0.5

* Control
Ven servo_en 0 dc {vddd}
Vrun servo_run 0 dc {vddd} pwl(0 0 3u 0 3.01u {vddd} 12u {vddd})

Xservo sense_p sense_m servo_run servo_en servo_gate ntail vdda vddd 0 dc_servo

* Output force, opened for the transient
Rforce servo_gate force 1
Vforce force 0 dc 0.5 ac 1

* Sink on the output, pd at the TIA's input level
Vpd pd 0 dc 0.6
Vrep rep_in 0 dc 0.6
Vlim lim 0 dc 0.95
Xsink lim lim tap_p tap_m pd rep_in servo_gate vdda 0 servo_sink

.control
set num_threads=1
option method=gear reltol=1e-4

* Take the operating point, servo running
echo "operating point"
let supply = -1
op
let supply = v(vdda)
if supply < 0
  echo "error: no operating point"
  quit 1
end
let supply_ua = -i(Vservo)*1e6
print supply_ua

* Sweep the input with the output held at 0.5 V
echo "integrator transconductance"
dc Vdiff -0.5 0.5 1m
let iout = i(Vforce)
meas dc iout_p10 find iout at=0.01
meas dc iout_m10 find iout at=-0.01
meas dc iout_p400 find iout at=0.4
meas dc iout_m400 find iout at=-0.4
meas dc offset when iout=0
let gm_int_us = (iout_p10 - iout_m10)/0.02*1e6
let iout_max_ua = iout_p400*1e6
let iout_min_ua = iout_m400*1e6
let offset_mv = offset*1e3
print gm_int_us iout_max_ua iout_min_ua offset_mv

* Compare the gear with the plain integrator, output still held
echo "gear current"
tran 10n 8u
let iforce = i(Vforce)
meas tran igear find iforce at=3.5u
meas tran iplain find iforce at=7.5u
let gear_ratio = igear/iplain
print gear_ratio

* Run hold, clamp, gear and slew with the output free
echo "hold, clamp, gear and slew"
alter Rforce 1e15
tran 10n 12u
meas tran hold_v find v(servo_gate) at=2.9u
meas tran hold_ua avg i(Vservo) from=2u to=2.9u
meas tran clamp_gear_v find v(servo_gate) at=3.5u
meas tran clamp_v find v(servo_gate) at=7.9u
meas tran run_ua avg i(Vservo) from=6u to=7.9u
meas tran gear_ua avg i(Vservo) from=3.2u to=3.6u
meas tran held_sink find i(Vpd) at=7.9u
meas tran gear_on when v(xservo.gear)=0.5*supply rise=1
meas tran gear_off when v(xservo.gear)=0.5*supply fall=1
meas tran sink_30 when i(Vpd)=-30u fall=1 from=8u
meas tran gate_30 find v(servo_gate) when i(Vpd)=-30u fall=1 from=8u
meas tran top_v find v(servo_gate) at=12u
let held_v = hold_v
let hold_supply_ua = -hold_ua*1e6
let run_supply_ua = -run_ua*1e6
let gear_supply_ua = -gear_ua*1e6
let clamp_shift_mv = (hold_v - clamp_v)*1e3
let clamp_gear_shift_mv = (hold_v - clamp_gear_v)*1e3
let held_sink_ua = -held_sink*1e6
let gear_us = (gear_off - 3.01u)*1e6
let slew_30ua_us = (sink_30 - 8.01u)*1e6
let slew_v_per_us = (gate_30 - clamp_v)/slew_30ua_us
print held_v held_sink_ua clamp_v clamp_shift_mv clamp_gear_shift_mv
print gear_us slew_30ua_us slew_v_per_us top_v
print hold_supply_ua run_supply_ua gear_supply_ua

* Turn servo_en off
echo "servo off"
alter Ven dc=0
op
let off_gate_v = v(servo_gate)
let off_supply_ua = -i(Vservo)*1e6
let off_sink_na = -i(Vpd)*1e9
print off_gate_v off_supply_ua off_sink_na

* Take the capacitance on servo_gate at 1 MHz
echo "integrating capacitance"
alter Rforce 1
alter Vforce dc=0
ac lin 1 1e6 1e6
let cint_pf = -imag(i(Vforce))/(2*pi*1e6)*1e12
print cint_pf
.endc

.end
