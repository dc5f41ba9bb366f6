* Calibration DAC code steps

.include cells/bias.spice
.include cells/cal_dac.spice
.include cells/tia.spice
.include cells/gate_bias.spice

* Supplies
Vdda vdda 0 {vdd}

* Reference current with a realistic source impedance
Iref vdda ibias dc 10u
Rref vdda ibias 10meg
Cref vdda ibias 0.5p

* Step the code across the MSB and back, then add ten steps with half
* The code goes from 31 to 32 at 100 ns, back to 31 at 200 ns and to 41 with half set at 300 ns.
* Each driver has 100 ps edges and a standard-cell output resistance.
Vc0 c0s 0 PWL(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd} 300n {vddd})
Vc1 c1s 0 PWL(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0)
Vc2 c2s 0 PWL(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0)
Vc3 c3s 0 PWL(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd})
Vc4 c4s 0 PWL(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0)
Vc5 c5s 0 PWL(0 0 100n 0 100.1n {vddd} 200n {vddd} 200.1n 0 300n 0 300.1n {vddd})
Vh hs 0 PWL(0 0 300n 0 300.1n {vddd})
Rc0 c0s c0 2k
Rc1 c1s c1 2k
Rc2 c2s c2 2k
Rc3 c3s c3 2k
Rc4 c4s c4 2k
Rc5 c5s c5 2k
Rh hs h 2k

* Replica stage, its photodiode dummy and the wire estimate as the DAC's load
* The current is sensed between the DAC and rep_in, so it includes what the
* replica's input and the dummy take while rep_in moves.
Vout out rep_in dc 0
Xreplica rep_in rep_out vg vdda 0 tia
Xdummy rep_in vdda cap_cmim w=5.64e-6 l=5.64e-6
Cwire rep_in 0 10f

* Gate code 4
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 0
Xgate code0 code1 code2 code3 vg vdda 0 gate_bias

Xbias ibias nb pb pc ntail vdda 0 bias
Xdac out c0 c1 c2 c3 c4 c5 h pb pc nb vdda 0 cal_dac

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vout) pb nb rep_out

* Settle the bias before the first step
echo "running code steps"
tran 10p 400n 0 50p

* Final value of each step, read 90 ns after its edge
let iua = i(vout) * 1e6
meas tran final_up find iua at=190n
meas tran final_down find iua at=290n
meas tran final_add find iua at=390n

* Error at the logic's decision, 20 ns after each edge
meas tran at_up find iua at=120n
meas tran at_down find iua at=220n
meas tran at_add find iua at=320n
let settle_error_ua = max(max(abs(at_up - final_up), abs(at_down - final_down)), abs(at_add - final_add))

* Glitch as the largest excursion beyond the final value
meas tran peak_up max iua from=100n to=190n
meas tran dip_up min iua from=100n to=190n
meas tran peak_down max iua from=200n to=290n
meas tran dip_down min iua from=200n to=290n
meas tran peak_add max iua from=300n to=390n
meas tran dip_add min iua from=300n to=390n
let glitch_up = max(peak_up - final_up, final_up - dip_up)
let glitch_down = max(peak_down - final_down, final_down - dip_down)
let glitch_add = max(peak_add - final_add, final_add - dip_add)
let glitch_ua = max(max(glitch_up, glitch_down), glitch_add)

* Time after each edge to stay within 0.1 uA
let band_up = abs(iua - final_up) - 0.1
let band_down = abs(iua - final_down) - 0.1
let band_add = abs(iua - final_add) - 0.1
meas tran last_up when band_up=0 fall=last from=100n to=190n
meas tran last_down when band_down=0 fall=last from=200n to=290n
meas tran last_add when band_add=0 fall=last from=300n to=390n
let settle_ns = max(max(last_up - 100n, last_down - 200n), last_add - 300n) * 1e9

* Net glitch charge over the first 10 ns of each step
let excess_up = (iua - final_up) * 1e-6
let excess_down = (iua - final_down) * 1e-6
let excess_add = (iua - final_add) * 1e-6
meas tran charge_up integ excess_up from=100n to=110n
meas tran charge_down integ excess_down from=200n to=210n
meas tran charge_add integ excess_add from=300n to=310n
let glitch_fc = max(max(abs(charge_up), abs(charge_down)), abs(charge_add)) * 1e15
print settle_error_ua glitch_ua glitch_fc settle_ns
.endc

.end
