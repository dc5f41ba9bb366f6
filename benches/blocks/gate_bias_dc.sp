* Gate bias tap selection over the 16 codes

.include cells/gate_bias.spice
.csparam vhigh={vdd}

* Supply
Vdda vdda 0 {vdd}

* Code drivers, each through 1 kohm
Vc0 c0s 0 dc 0
Vc1 c1s 0 dc 0
Vc2 c2s 0 dc 0
Vc3 c3s 0 dc 0
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k
Rc3 c3s code3 1k

Xbias code0 code1 code2 code3 vg vdda 0 gate_bias

.control
set num_threads=1
option method=gear reltol=1e-4

* Take one operating point per code
* A failed op leaves v(vg) empty, so the entry keeps its -1 and the run stops there.
echo "stepping 16 codes"
let vg_code = vector(16) - 1
let k = 0
while k < 16
  let bit0 = vhigh * (k % 2)
  let bit1 = vhigh * (floor(k / 2) % 2)
  let bit2 = vhigh * (floor(k / 4) % 2)
  let bit3 = vhigh * (floor(k / 8) % 2)
  alter vc0 dc = bit0
  alter vc1 dc = bit1
  alter vc2 dc = bit2
  alter vc3 dc = bit3
  op
  let vg_code[k] = v(vg)
  if vg_code[k] < 0
    echo "error: no operating point at code $&k"
    quit 1
  end
  let k = k + 1
end

* Smallest step between adjacent codes
let step = vector(15)
let k = 0
while k < 15
  let step[k] = vg_code[k + 1] - vg_code[k]
  let k = k + 1
end
let min_step_mv = vecmin(step) * 1e3
let vg_code4_mv = vg_code[4] * 1e3
print min_step_mv vg_code4_mv
.endc

.end
