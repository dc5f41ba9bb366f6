* TIA overload testbench at 200 uA

.include cells/tia.spice
.include cells/gate_bias.spice
.include benches/photodiode.spice

* Supplies
Vtia vdda 0 {vdd}
Vbias vdda_bias 0 {vdd}

* Gate code 4
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 0
Xbias code0 code1 code2 code3 vg vdda_bias 0 gate_bias

* Photocurrent pattern
* Two dark bits, 40 bits of PRBS7, seven ones and ten dark bits at 1.25 Gb/s.
* The light ends for the last time at 39.25 ns, where recovery is timed.
Xpd pd vdda photodiode
Iph vdda pd PWL(0n 0u 1.6n 0u 1.7n 200u 7.2n 200u 7.3n 0u 12n 0u 12.1n 200u 12.8n 200u
+ 12.9n 0u 16.8n 0u 16.9n 200u 18.4n 200u 18.5n 0u 21.6n 0u 21.7n 200u 22.4n 200u 22.5n 0u
+ 23.2n 0u 23.3n 200u 24n 200u 24.1n 0u 26.4n 0u 26.5n 200u 29.6n 200u 29.7n 0u 31.2n 0u
+ 31.3n 200u 32n 200u 32.1n 0u 33.6n 0u 33.7n 200u 39.2n 200u 39.3n 0u 47.2n 0u)

* TIA with slicer and wiring load
Xtia pd out vg vdda 0 tia
Cload out 0 55f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(pd) v(out) v(vg)
tran 5p 47.2n 0 10p

* Measure the swing
meas tran dark find v(out) at=1.5n
meas tran out_min min v(out)
meas tran pd_min min v(pd)
meas tran pd_max max v(pd)
meas tran vg_min min v(vg)
meas tran vg_max max v(vg)
meas tran out_end find v(out) at=39.2n

* Time the return to within 10% of the swing from the dark level
let threshold = dark - 0.1*(dark - out_end)
meas tran back when v(out)=threshold rise=1 from=39.25n
let recovery = (back - 39.25n)*1e12
let vg_ripple = (vg_max - vg_min)*1e3
echo "dark_v = $&dark"
echo "pd_min_v = $&pd_min"
echo "pd_max_v = $&pd_max"
echo "tia_out_min_v = $&out_min"
echo "recovery_ps = $&recovery"
echo "vg_ripple_mv = $&vg_ripple"
.endc

.end
