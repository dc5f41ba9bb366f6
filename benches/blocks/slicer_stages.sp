slicer stage gains, input capacitance and noise

.include cells/slicer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and tail reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda ntail 10u
XMB ntail ntail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* inputs driven directly, so the source current gives the input capacitance
Vn inn 0 dc 0.58 ac 1
Vp inp 0 dc 0.58

X1 inp inn out ntail vdda vddd 0 slicer

* next stages: flip-flop D input and output buffer
XFF q qn 0 out vddd vddd 0 sg13g2_dfrbp_1
XBUF pad out vddd 0 sg13g2_buf_4
Cpad pad 0 20f

.control
set num_threads=1
* balance the chain at its own offset
dc Vp 0.57 0.59 0.05m
let half = v(vddd)[0]/2
let trip = 1
meas dc trip when v(out)=$&half cross=1
if trip gt 0.9
  echo "error: no trip point"
  quit 1
end
alter Vp dc=$&trip

* gain of each stage and the first pair bandwidth
ac dec 20 1meg 20g
let d1 = v(x1.n1p) - v(x1.n1m)
let d2 = v(x1.limp) - v(x1.limm)
let gain1 = mag(d1[0])
let gain2 = mag(d2[0])/gain1
let gain3 = mag(v(x1.conv)[0])/mag(d2[0])
let g1db = db(d1)
let corner_db = g1db[0] - 3
let bw1 = -1
meas ac bw1 when g1db=$&corner_db fall=1
if bw1 lt 0
  echo "error: first pair bandwidth not found"
  quit 1
end
let cin = -1
let iin = imag(i(Vn))
meas ac cin find iin at=100meg
let cin_ff = abs(cin)/(2*pi*100meg)*1e15
let bw1_ghz = bw1/1e9
echo "gain_pair1 = $&gain1"
echo "gain_amplifier = $&gain2"
echo "gain_converter = $&gain3"
echo "bw_pair1_ghz = $&bw1_ghz"
echo "cin_ff = $&cin_ff"

* first pair noise, referred to its input by its low-frequency gain
set pair_gain = $&gain1
noise v(x1.n1p,x1.n1m) Vn dec 20 1k 1g
setplot noise2
let vn_rms = sqrt(onoise_total^2)
let in_rms_mv = vn_rms/$pair_gain*1e3
echo "noise_pair1_mv = $&in_rms_mv"
.endc
.end
