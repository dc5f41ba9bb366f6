* Calibration DAC output current noise

.include cells/bias.spice
.include cells/cal_dac.spice

* Supplies
Vdda vdda 0 {vdd}

* Reference current with a realistic source impedance
Iref vdda ibias dc 10u ac 1
Rref vdda ibias 10meg
Cref vdda ibias 0.5p

* Code 42 with half set
Vc0 c0s 0 dc 0
Vc1 c1s 0 dc {vddd}
Vc2 c2s 0 dc 0
Vc3 c3s 0 dc {vddd}
Vc4 c4s 0 dc 0
Vc5 c5s 0 dc {vddd}
Vh hs 0 dc {vddd}
Rc0 c0s c0 2k
Rc1 c1s c1 2k
Rc2 c2s c2 2k
Rc3 c3s c3 2k
Rc4 c4s c4 2k
Rc5 c5s c5 2k
Rh hs h 2k

* Replica input held at the dark level, its current read as a voltage of 1 V per A
Vout out 0 dc 0.6
Hsense sense 0 Vout 1

Xbias ibias nb pb pc ntail vdda 0 bias
Xdac out c0 c1 c2 c3 c4 c5 h pb pc nb vdda 0 cal_dac

.control
set num_threads=1
echo "running noise at code 42 with half"
op
print i(vout)
noise v(sense) Iref dec 20 1k 1g
setplot noise2
let in_rms_ua = onoise_total * 1e6
print in_rms_ua
.endc

.end
