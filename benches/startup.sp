Receiver start-up from a supply ramp with no light

.include benches/rx_cells.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* both supplies ramp in 1 us
vvdda vdda_pin 0 pwl(0 0 1u {vdd})
rvdda vdda_pin vdda 0.5
vvddd vddd_pin 0 pwl(0 0 1u {vddd})
rvddd vddd_pin vddd 0.5

* calibration logic held in reset: code 32, half low
rcode5 vddd code5 500
rcode4 code4 0 500
rcode3 code3 0 500
rcode2 code2 0 500
rcode1 code1 0 500
rcode0 code0 0 500
rhalf half 0 500
rclk clk 0 500

.control
set num_threads=1
save v(xrx.xcore.tia_out) v(xrx.xcore.rep_out) v(xrx.vg) v(xrx.nb) v(xrx.pb) v(xrx.pc)
tran 1n 6u 0 5n

* Time from 95% of the supply until each node stays within its band of the final value
let supply_valid = 0.95u
let finish = 6u
let node_tia_out = v(xrx.xcore.tia_out)
let node_rep_out = v(xrx.xcore.rep_out)
let node_vg = v(xrx.vg)
let node_nb = v(xrx.nb)
let node_pb = v(xrx.pb)
let node_pc = v(xrx.pc)
foreach node tia_out rep_out vg nb pb pc
  meas tran final_$node find node_$node at=$&finish
  let error_$node = abs(node_$node - final_$node)
  meas tran last5_$node when error_$node=5m cross=last
  meas tran last1_$node when error_$node=1m cross=last
end
let settle_ns = 1e9*(max(max(max(max(max(last5_tia_out, last5_rep_out), last5_vg), last5_nb), last5_pb), last5_pc) - supply_valid)
let pb_settle_1mv_ns = 1e9*(last1_pb - supply_valid)
let nb_settle_1mv_ns = 1e9*(last1_nb - supply_valid)
echo "settle_ns = $&settle_ns"
echo "pb_settle_1mv_ns = $&pb_settle_1mv_ns"
echo "nb_settle_1mv_ns = $&nb_settle_1mv_ns"
.endc
.end
