* Calibration DAC unit gain and output capacitance

.include cells/bias.spice
.csparam vhigh={vdd}

* Supply and ideal reference
Vdda vdda 0 {vdd}
Iref vdda ibias dc 10u

* Code drivers, each through 2 kohm
Vc0 c0s 0 dc 0
Vc1 c1s 0 dc 0
Vc2 c2s 0 dc 0
Vc3 c3s 0 dc 0
Vc4 c4s 0 dc 0
Vc5 c5s 0 dc 0
Vh hs 0 dc 0
Rc0 c0s code0 2k
Rc1 c1s code1 2k
Rc2 c2s code2 2k
Rc3 c3s code3 2k
Rc4 c4s code4 2k
Rc5 c5s code5 2k
Rh hs half 2k

* Replica input held at the dark level
Vout out 0 dc 0.6 ac 1

Xbias ibias nb pb pc ntail vdda 0 bias
Xdac out code0 code1 code2 code3 code4 code5 half pb pc nb vdda 0 cal_dac

.control
set num_threads=1
option method=gear reltol=1e-4

* Code 31 with half low
* Every analysis starts from the const plot with a sentinel of -1 A, so a failed op
* leaves the sentinel in place of i(vout) and the check below stops the run.
echo "code 31, half low"
alter vc0 dc = vhigh
alter vc1 dc = vhigh
alter vc2 dc = vhigh
alter vc3 dc = vhigh
alter vc4 dc = vhigh
destroy all
let current = -1
op
let current = i(vout)
set low = "$&current"

* Code 41 with half high
echo "code 41, half high"
alter vc1 dc = 0
alter vc2 dc = 0
alter vc4 dc = 0
alter vc5 dc = vhigh
alter vh dc = vhigh
destroy all
let current = -1
op
let current = i(vout)
set high = "$&current"

* Code 42 with half high, small signal at 100 MHz
echo "code 42, half high, ac"
alter vc0 dc = 0
alter vc1 dc = vhigh
destroy all
let susceptance = -1
ac lin 1 100meg 100meg
let susceptance = abs(imag(i(vout)))
set cout = "$&susceptance"

* Stop before any figure if an analysis failed
if $low < -0.5 | $high < -0.5 | $cout < 0
  echo "error: an analysis failed"
  quit 1
end

* Step against the ideal 10.5 uA and the capacitance on out
let unit_gain_error_pct = 100 * (($high - $low) / 10.5e-6 - 1)
let cout_ff = $cout / (2 * pi * 100e6) * 1e15
print unit_gain_error_pct cout_ff
.endc

.end
