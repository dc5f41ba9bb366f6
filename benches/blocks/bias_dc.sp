* Bias block operating point with unit, sink and tail copies

.include cells/bias.spice

* Supply and reference
Vdda vdda 0 {vdd}
Iref vdda ibias dc 10u

Xbias ibias nb pb pc ntail vdda 0 bias

* Copy of a DAC unit source, its drain at the level the cascodes give the units
XMU unit_drain pb vdda vdda sg13_lv_pmos w=1.4u l=1.75u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u
Vunit unit_drain 0 {vdd - 0.3}

* One finger of the DAC sink
XMS sink_drain nb 0 0 sg13_lv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vsink sink_drain 0 0.6

* One slicer tail unit
XMT tail_drain ntail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vtail tail_drain 0 0.4

.control
set num_threads=1
option method=gear reltol=1e-4

* Take the operating point
* A failed op leaves no v(vdda), so the flag keeps its -1 and the run stops before any figure.
echo "operating point"
let supply = -1
op
let supply = v(vdda)
if supply < 0
  echo "error: no operating point"
  quit 1
end

* Report the copies
let pb_unit_error_pct = 100 * (i(vunit) / 1u - 1)
let nb_finger_ua = -i(vsink) * 1e6
let tail_unit_ua = -i(vtail) * 1e6
let pc_v = v(pc)
print pb_unit_error_pct nb_finger_ua tail_unit_ua pc_v
.endc

.end
