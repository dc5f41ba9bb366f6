* DC servo sink and sense taps

.subckt servo_sink limp limm sense_p sense_m pd rep_in servo_gate vdda vss

* sense taps
* Each tap is two rhigh strips in series, about 150 kohm at tt. Split, the strip
* acts as a line at the data rate and shows the limiter about 1.6 fF and 120 kohm
* at 1 GHz rather than the integrator's input capacitance behind one resistor.
XRTP0 limp tap_p vss rhigh w=0.5u l=24u b=0
XRTP1 tap_p sense_p vss rhigh w=0.5u l=24u b=0
XRTM0 limm tap_m vss rhigh w=0.5u l=24u b=0
XRTM1 tap_m sense_m vss rhigh w=0.5u l=24u b=0

* sink on pd
xsink0 pd servo_gate vss servo_sink_unit ; two units reach 0.65 mA with the gate at vdda at ss_cold
xsink1 pd servo_gate vss servo_sink_unit

* twin on rep_in, held off
xtwin0 rep_in vss vss servo_sink_unit
xtwin1 rep_in vss vss servo_sink_unit

.ends servo_sink

* Sink unit, a self-cascode: both gates on the control, so no cascode bias is needed.
* The short top device stays in saturation and alone loads the drain; the longer
* bottom device sets the current and, stacked, cuts the off leakage.
.subckt servo_sink_unit drain gate vss
XMT drain gate mid vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u ; shared drain finger, about 1.7 fF on drain
XMB mid gate vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u      ; twice the top width, so the top saturates
.ends servo_sink_unit
