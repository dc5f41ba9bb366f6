decision chain delay from the limiting amplifier output, PRBS7 at 1.25 Gb/s

.include cells/slicer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and tail reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda ntail 10u
XMB ntail ntail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TIA side carries the data, replica side holds the threshold
Vcm cm 0 0.58
Vsig inn_s cm pwl(
+ 0p -0.025 1725p -0.025 1875p 0.025 2525p 0.025
+ 2675p -0.025 3325p -0.025 3475p 0.025 4125p 0.025
+ 4275p -0.025 9725p -0.025 9875p 0.025 14525p 0.025
+ 14675p -0.025 15325p -0.025 15475p 0.025 19325p 0.025
+ 19475p -0.025 20925p -0.025 21075p 0.025 24125p 0.025
+ 24275p -0.025 24925p -0.025 25075p 0.025 25725p 0.025
+ 25875p -0.025 26525p -0.025 26675p 0.025 28925p 0.025
+ 29075p -0.025 32125p -0.025 32275p 0.025 33725p 0.025
+ 33875p -0.025 34525p -0.025 34675p 0.025 36925p 0.025
+ 37075p -0.025 37725p -0.025 37875p 0.025 38525p 0.025
+ 38675p -0.025 40125p -0.025 40275p 0.025 41725p 0.025
+ 41875p -0.025 44125p -0.025 44275p 0.025 44925p 0.025
+ 45075p -0.025 45725p -0.025 45875p 0.025 46525p 0.025
+ 46675p -0.025 47325p -0.025 47475p 0.025 48925p 0.025
+ 49075p -0.025 52925p -0.025 53075p 0.025 53725p 0.025
+ 53875p -0.025
+ )
Rinp cm inp 2.5k
Rinn inn_s inn 2.5k
Cinp inp 0 15f
Cinn inn 0 15f

X1 inp inn out ntail vdda vddd 0 slicer

* next stages: flip-flop D input and output buffer, on a supply of their own
* so that Vddd carries the slicer's output inverter alone
Vlogic vlogic 0 {vddd}
XFF q qn 0 out vlogic vlogic 0 sg13g2_dfrbp_1
XBUF pad out vlogic 0 sg13g2_buf_4
Cpad pad 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save out inn_s cm vddd x1.limp x1.limm i(Vdda) i(Vddd)
+ @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xm2.nsg13_lv_nmos[ids]
+ @n.x1.xstage1.xtail1.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail2.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail3.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail4.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail5.xt.nsg13_lv_nmos[ids]
+ @n.x1.xstage1.xtail6.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail7.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail8.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail9.xt.nsg13_lv_nmos[ids] @n.x1.xstage1.xtail10.xt.nsg13_lv_nmos[ids]
+ @n.x1.xstage2.xtail1.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail2.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail3.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail4.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail5.xt.nsg13_lv_nmos[ids]
+ @n.x1.xstage2.xtail6.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail7.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail8.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail9.xt.nsg13_lv_nmos[ids] @n.x1.xstage2.xtail10.xt.nsg13_lv_nmos[ids]
+ @n.x1.xstage3.xtail1.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail2.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail3.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail4.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail5.xt.nsg13_lv_nmos[ids]
+ @n.x1.xstage3.xtail6.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail7.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail8.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail9.xt.nsg13_lv_nmos[ids] @n.x1.xstage3.xtail10.xt.nsg13_lv_nmos[ids]

* first pair and amplifier currents at the operating point, for the budget;
* the amplifier's tails hold their current whatever the data
op
let pair_ua = (@n.x1.xm1.nsg13_lv_nmos[ids] + @n.x1.xm2.nsg13_lv_nmos[ids])*1e6
let stage1_ua = 1e6*(@n.x1.xstage1.xtail1.xt.nsg13_lv_nmos[ids] + @n.x1.xstage1.xtail2.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage1.xtail3.xt.nsg13_lv_nmos[ids] + @n.x1.xstage1.xtail4.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage1.xtail5.xt.nsg13_lv_nmos[ids] + @n.x1.xstage1.xtail6.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage1.xtail7.xt.nsg13_lv_nmos[ids] + @n.x1.xstage1.xtail8.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage1.xtail9.xt.nsg13_lv_nmos[ids] + @n.x1.xstage1.xtail10.xt.nsg13_lv_nmos[ids])
let stage2_ua = 1e6*(@n.x1.xstage2.xtail1.xt.nsg13_lv_nmos[ids] + @n.x1.xstage2.xtail2.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage2.xtail3.xt.nsg13_lv_nmos[ids] + @n.x1.xstage2.xtail4.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage2.xtail5.xt.nsg13_lv_nmos[ids] + @n.x1.xstage2.xtail6.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage2.xtail7.xt.nsg13_lv_nmos[ids] + @n.x1.xstage2.xtail8.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage2.xtail9.xt.nsg13_lv_nmos[ids] + @n.x1.xstage2.xtail10.xt.nsg13_lv_nmos[ids])
let stage3_ua = 1e6*(@n.x1.xstage3.xtail1.xt.nsg13_lv_nmos[ids] + @n.x1.xstage3.xtail2.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage3.xtail3.xt.nsg13_lv_nmos[ids] + @n.x1.xstage3.xtail4.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage3.xtail5.xt.nsg13_lv_nmos[ids] + @n.x1.xstage3.xtail6.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage3.xtail7.xt.nsg13_lv_nmos[ids] + @n.x1.xstage3.xtail8.xt.nsg13_lv_nmos[ids]
+ + @n.x1.xstage3.xtail9.xt.nsg13_lv_nmos[ids] + @n.x1.xstage3.xtail10.xt.nsg13_lv_nmos[ids])
let amplifier_ua = stage1_ua + stage2_ua + stage3_ua
if amplifier_ua lt 100
  echo "error: amplifier tail currents not found"
  quit 1
end
* keep both figures past the change of plot
set pair_op = "$&pair_ua"
set amplifier_op = "$&amplifier_ua"

tran 2p 55.6n 0 5p

* pattern, with four lead-in bits
compose bits values 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1
let ui = 800p
let t0 = 1n
let nbits = length(bits)
let half = v(vddd)[0]/2
let vcm = v(cm)[0]
let start = t0 + 4*ui - ui/2
let amplifier = v(x1.limp) - v(x1.limm)
let stop = t0 + nbits*ui

* delay of every edge from the amplifier's output to the slicer's, rising and falling apart
let edges = 0
let dsum = 0
let dmin = 1
let dmax = 0
foreach outdir rise fall
  let worst = 0
  let k = 1
  while k le 100
    let tin = -1
    meas tran tin when amplifier=0 td=$&start $outdir=$&k
    if tin lt 0
      break
    end
    let tout = -1
    meas tran tout when v(out)=$&half td=$&tin $outdir=1
    if tout lt 0
      echo "error: output edge missing after $&tin s"
      quit 1
    end
    let delay = tout - tin
    let dsum = dsum + delay
    let dmin = (delay lt dmin) ? delay : dmin
    let dmax = (delay gt dmax) ? delay : dmax
    let worst = (delay gt worst) ? delay : worst
    let edges = edges + 1
    let k = k + 1
  end
  let worst_ps = worst*1e12
  echo "delay_{$outdir}_max_ps = $&worst_ps"
end
if edges lt 20
  echo "error: only $&edges input edges found"
  quit 1
end
let dmean = dsum/edges

* supply currents over the pattern
let iavg_a = 1
let iavg_d = 1
meas tran iavg_a avg i(Vdda) from=$&start to=$&stop
meas tran iavg_d avg i(Vddd) from=$&start to=$&stop
if iavg_a gt 0 or iavg_d gt 0
  echo "error: supply current measure failed"
  quit 1
end

let delay_ps = dmean*1e12
let jitter_ps = (dmax - dmin)*1e12
let ivdda_ua = -iavg_a*1e6 - 10
let ivddd_ua = -iavg_d*1e6
echo "delay_ps = $&delay_ps"
echo "jitter_ps = $&jitter_ps"
* the converter and inverter take the rest of both supplies, averaged over the data
let pair_ua = $pair_op
let amplifier_ua = $amplifier_op
let converter_ua = ivdda_ua - pair_ua - amplifier_ua + ivddd_ua
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "pair_ua = $&pair_ua"
echo "amplifier_ua = $&amplifier_ua"
echo "converter_ua = $&converter_ua"
.endc
.end
