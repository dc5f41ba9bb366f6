Capacitive load on the TIA input and on the replica input

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/static_code.spice
.include cells/tia.spice

* code after calibration at zero offset
.param cal_code = 42
.param cal_half = 1

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iphoto vdda pd dc 0

* Load copies
* Every copy is held at the receiver's dark operating point, which the control
* section copies into the hold and probe sources. Each probe carries 1 V of AC and
* reads the capacitance of what hangs on it.

* Copy of the core, stage outputs held so that the stages add no Miller charge
xload load_pd load_rep_in hold_vg hold_out hold_ntail vdda vddd 0 rx_core
vload_pd load_pd 0 dc 0 ac 0
vload_rep_in load_rep_in 0 dc 0 ac 0
vhold_tia xload.tia_out 0 dc 0
vhold_rep xload.rep_out 0 dc 0
vhold_vg hold_vg 0 dc 0
vhold_out hold_out 0 dc 0
vhold_ntail hold_ntail 0 dc 0

* Copies of the bare stages, to remove their own input capacitance from the core's
* The extracted core is flat and holds no tia subcircuit, so the copies take the
* schematic stage included above.
xstage_pd stage_pd hold_stage_pd hold_vg vdda 0 tia
xstage_rep stage_rep hold_stage_rep hold_vg vdda 0 tia
vstage_pd stage_pd 0 dc 0 ac 1
vstage_rep stage_rep 0 dc 0 ac 1
vhold_stage_pd hold_stage_pd 0 dc 0
vhold_stage_rep hold_stage_rep 0 dc 0

* Photodiode, cathode on vdda as in the receiver
xphotodiode load_photodiode vdda photodiode
vphotodiode load_photodiode 0 dc 0 ac 1

* Dummy, the same MIM capacitor as in rx_core
xdummy_copy load_dummy vdda cap_cmim w=5.64e-6 l=5.64e-6
vdummy load_dummy 0 dc 0 ac 1

* DAC on the receiver's own code and bias nets
xdac_copy load_dac xrx.dac0 xrx.dac1 xrx.dac2 xrx.dac3 xrx.dac4 xrx.dac5 xrx.dac_half
+ xrx.pb xrx.pc xrx.nb vdda 0 cal_dac
vdac load_dac 0 dc 0 ac 1

* Wire estimates of rx_analog
cwire_pd load_wire_pd 0 {wire_pd}
cwire_rep_in load_wire_rep_in 0 {wire_rep_in}
vwire_pd load_wire_pd 0 dc 0 ac 1
vwire_rep_in load_wire_rep_in 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*100e6

* Find the dark operating point
op
let pd_v = v(pd)
let rep_in_v = v(xrx.rep_in)
let tia_out_v = v(xrx.xcore.tia_out)
let rep_out_v = v(xrx.xcore.rep_out)
let vg_v = v(xrx.vg)
let out_v = v(cmp)
let ntail_v = v(xrx.ntail)
echo "pd_v = $&pd_v"
echo "rep_in_v = $&rep_in_v"

* Bias the copies at that point
alter vload_pd dc = $&pd_v
alter vload_rep_in dc = $&rep_in_v
alter vhold_tia dc = $&tia_out_v
alter vhold_rep dc = $&rep_out_v
alter vhold_vg dc = $&vg_v
alter vhold_out dc = $&out_v
alter vhold_ntail dc = $&ntail_v
alter vstage_pd dc = $&pd_v
alter vstage_rep dc = $&rep_in_v
alter vhold_stage_pd dc = $&tia_out_v
alter vhold_stage_rep dc = $&rep_out_v
alter vphotodiode dc = $&pd_v
alter vdummy dc = $&rep_in_v
alter vdac dc = $&rep_in_v

* Probe the core at rep_in, then at pd and every other copy
* The two inputs couple through the wiring, so each is probed with the other held.
alter vload_rep_in acmag = 1
ac lin 1 100meg 100meg
let core_rep_in_ff = -imag(i(vload_rep_in))/omega*1e15
alter vload_rep_in acmag = 0
alter vload_pd acmag = 1
ac lin 1 100meg 100meg
let core_pd_ff = -imag(i(vload_pd))/omega*1e15
let core_rep_in_ff = ac1.core_rep_in_ff
let stage_pd_ff = -imag(i(vstage_pd))/omega*1e15
let stage_rep_ff = -imag(i(vstage_rep))/omega*1e15
let photodiode_ff = -imag(i(vphotodiode))/omega*1e15
let dummy_ff = -imag(i(vdummy))/omega*1e15
let dac_ff = -imag(i(vdac))/omega*1e15
let pd_wire_estimate_ff = -imag(i(vwire_pd))/omega*1e15
let rep_in_wire_estimate_ff = -imag(i(vwire_rep_in))/omega*1e15

* Split the core's load into wiring and dummy
let pd_wiring_ff = core_pd_ff - stage_pd_ff
let rep_in_wiring_ff = core_rep_in_ff - stage_rep_ff - dummy_ff

* Add up each input
let pd_load_ff = photodiode_ff + pd_wiring_ff + pd_wire_estimate_ff
let rep_in_load_ff = dummy_ff + rep_in_wiring_ff + rep_in_wire_estimate_ff + dac_ff
let load_mismatch_pct = 100*(rep_in_load_ff/pd_load_ff - 1)

echo "photodiode_ff = $&photodiode_ff"
echo "pd_wiring_ff = $&pd_wiring_ff"
echo "pd_wire_estimate_ff = $&pd_wire_estimate_ff"
echo "dummy_ff = $&dummy_ff"
echo "rep_in_wiring_ff = $&rep_in_wiring_ff"
echo "rep_in_wire_estimate_ff = $&rep_in_wire_estimate_ff"
echo "dac_ff = $&dac_ff"
echo "stage_input_ff = $&stage_pd_ff"

* Check every part before the totals are given
* The schematic core has no wiring, so there any wiring left over means that the
* stage or dummy copy above no longer matches rx_core. Only the schematic core
* keeps the slicer as an instance (xslicer.n1p).
set schematic = "$?&xrx.xcore.xslicer.n1p"
let failed = 0
if photodiode_ff < 1 | dummy_ff < 1 | dac_ff < 1 | stage_pd_ff < 1 | stage_rep_ff < 1
  echo "input_load: a probed capacitance is missing or negative"
  let failed = 1
end
if pd_wire_estimate_ff < 0 | rep_in_wire_estimate_ff < 0
  echo "input_load: a wire estimate is negative"
  let failed = 1
end
if pd_wiring_ff < -0.5 | rep_in_wiring_ff < -0.5
  echo "input_load: the core carries less than its stage and dummy copies"
  let failed = 1
end
if $schematic
  if abs(pd_wiring_ff) > 0.5 | abs(rep_in_wiring_ff) > 0.5
    echo "input_load: the schematic core differs from the stage and dummy copies"
    let failed = 1
  end
end
if failed
  echo "input_load: no load figure is given"
else
  echo "pd_load_ff = $&pd_load_ff"
  echo "rep_in_load_ff = $&rep_in_load_ff"
  echo "load_mismatch_pct = $&load_mismatch_pct"
end
.endc
.end
