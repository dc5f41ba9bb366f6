slicer static decision

.include cells/slicer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.58

* supplies and tail reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda ntail 10u
XMB ntail ntail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* inputs through the TIA output impedance
Vcm inn_s 0 {vcm}
Vd inp_s inn_s dc 0 pulse(0 0 10n 150p 150p 50n 100n)
Rinp inp_s inp 2.5k
Rinn inn_s inn 2.5k
Cinp inp 0 15f
Cinn inn 0 15f

X1 inp inn out ntail vdda vddd 0 slicer

* next stages: flip-flop D input and output buffer
XFF q qn 0 out vddd vddd 0 sg13g2_dfrbp_1
XBUF pad out vddd 0 sg13g2_buf_4
Cpad pad 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save out vddd inp x1.t1 i(Vdda) i(Vddd)

* sweep each common mode
foreach level lo mid hi
  strcmp differs $level lo
  if $differs = 0
    alter Vcm dc=0.50
  end
  strcmp differs $level mid
  if $differs = 0
    alter Vcm dc=0.58
  end
  strcmp differs $level hi
  if $differs = 0
    alter Vcm dc=0.66
  end
  alter Vd dc=0

  * find the trip point
  dc Vd -30m 30m 0.05m
  let half = v(vddd)[0]/2
  let low = 0.1*v(vddd)[0]
  let high = 0.9*v(vddd)[0]
  set halfv = $&half
  let trip = 1
  let rise_start = 1
  let rise_end = 1
  meas dc trip when v(out)=$&half cross=1
  meas dc rise_start when v(out)=$&low cross=1
  meas dc rise_end when v(out)=$&high cross=1
  if trip > 0.5 or rise_start > 0.5 or rise_end > 0.5
    echo "error: no clean trip at common mode $level"
    quit 1
  end
  let offset = trip*1e3
  let width = (rise_end - rise_start)*1e6
  echo "offset_{$level}_mv = $&offset"
  echo "trip_width_{$level}_uv = $&width"

  * bias of the first pair at balance
  set tripv = $&trip
  alter Vd dc=$tripv
  op
  let vgs = v(inp) - v(x1.t1)
  let vtail = v(x1.t1)
  * Take the side current from the nominal 4 kohm tail, so it reads about 10% high
  * at ss_cold (wcs) and 10% low at ff_hot (bcs).
  let iside = v(x1.t1)/8k*1e6
  let ia = -i(Vdda)*1e6 - 10
  let id = -i(Vddd)*1e6
  echo "vgs1_{$level}_v = $&vgs"
  echo "vtail1_{$level}_v = $&vtail"
  echo "iside1_{$level}_ua = $&iside"
  echo "ivdda_{$level}_ua = $&ia"
  echo "ivddd_at_trip_{$level}_ua = $&id"

  * resolve 2.5 mV either side of the trip point
  let below = $tripv - 2.5m
  let above = $tripv + 2.5m
  alter @Vd[pulse] = [ $&below $&above 10n 150p 150p 50n 100n ]
  tran 20p 100n
  let trise = -1
  let tfall = -1
  meas tran trise when v(out)=$halfv rise=1 td=10n
  meas tran tfall when v(out)=$halfv fall=1 td=60n
  if trise lt 0 or tfall lt 0
    echo "error: 2.5 mV step not resolved at common mode $level"
    quit 1
  end
  let resolve = trise - 10n
  if tfall - 60n gt resolve
    let resolve = tfall - 60n
  end
  let resolve_ns = resolve*1e9
  echo "resolve_{$level}_ns = $&resolve_ns"
end
.endc
.end
