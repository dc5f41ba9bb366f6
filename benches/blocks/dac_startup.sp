* Bias and DAC start-up

.include cells/bias.spice
.include cells/cal_dac.spice

* Supplies ramp from zero in 1 us
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})

* Reference current with a realistic source impedance, rising with the supply
Iref vdda ibias PWL(0 0 1u 10u)
Rref vdda ibias 10meg
Cref vdda ibias 0.5p

* Reset code 32 with half low, driven from vddd
Rc0 c0 0 2k
Rc1 c1 0 2k
Rc2 c2 0 2k
Rc3 c3 0 2k
Rc4 c4 0 2k
Rc5 c5 vddd 2k
Rh h 0 2k

* Replica input near the dark level
Vout out 0 dc 0.6

Xbias ibias nb pb pc ntail vdda 0 bias
Xdac out c0 c1 c2 c3 c4 c5 h pb pc nb vdda 0 cal_dac

.control
set num_threads=1
option method=gear reltol=1e-4
save pb nb pc ntail vdda i(vout)
echo "ramping supplies"
tran 1n 4u 0 5n uic

* Final values at the end of the record
meas tran pb_final find v(pb) at=4u
meas tran nb_final find v(nb) at=4u
meas tran ntail_final find v(ntail) at=4u
meas tran pc_final find v(pc) at=4u

* Last exit from each band, counted from 95% of the supply at 0.95 us
let pb_error = abs(v(pb) - pb_final)
let nb_error = abs(v(nb) - nb_final)
let ntail_error = abs(v(ntail) - ntail_final)
let pc_error = abs(v(pc) - pc_final)
meas tran pb_1mv when pb_error=1m fall=last
meas tran pb_5mv when pb_error=5m fall=last
meas tran nb_1mv when nb_error=1m fall=last
meas tran nb_5mv when nb_error=5m fall=last
meas tran ntail_5mv when ntail_error=5m fall=last
meas tran pc_5mv when pc_error=5m fall=last
let pb_1mv_ns = (pb_1mv - 0.95u) * 1e9
let pb_5mv_ns = (pb_5mv - 0.95u) * 1e9
let nb_1mv_ns = (nb_1mv - 0.95u) * 1e9
let nb_5mv_ns = (nb_5mv - 0.95u) * 1e9
let ntail_5mv_ns = (ntail_5mv - 0.95u) * 1e9
let pc_5mv_ns = (pc_5mv - 0.95u) * 1e9
print pb_1mv_ns pb_5mv_ns nb_1mv_ns nb_5mv_ns ntail_5mv_ns pc_5mv_ns
.endc

.end
