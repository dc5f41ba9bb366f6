* slicer

.subckt slicer inp inn out ntail vdda vddd vss

* first pair, resistor tail
XM1 n1m inp t1 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u        ; weak inversion near 20 uA a side, 11 fF on each input
XM2 n1p inn t1 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u        ; matches XM1
XR1 vdda n1m vss rppd w=1u l=18u b=0                                                          ; 4.7 kohm, gain 1.5 at ss_cold, pole above 3 GHz
XR2 vdda n1p vss rppd w=1u l=18u b=0                                                          ; matches XR1
XR3 t1 vss vss rppd w=1u l=15.2u b=0                                                          ; 4 kohm, about 0.17 V and 42 uA at tt

* limiting amplifier
xstage1 n1p n1m a1p a1m ntail vdda vss limiting_stage
xstage2 a1p a1m a2p a2m ntail vdda vss limiting_stage
xstage3 a2p a2m limp limm ntail vdda vss limiting_stage

* converter
* The pair's drains are PMOS diodes and the output is driven only by mirror
* copies, so conv swings from vss to vdda whatever level t3 takes. The inputs
* are crossed because one inverter follows.
XM5 da limp t3 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u       ; fully steered by the limited swing, wide enough to hold t3 in saturation at ss and 85 C
XM6 db limm t3 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u       ; matches XM5
XM7 da da vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        ; small diode for a fast mirror pole
XM8 db db vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        ; matches XM7
XM9 conv db vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.02p ad=0.76p ps=7.36u pd=5.52u      ; 1:2 copy pulls conv up
XM10 dn da vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; 1:1 copy, so the static branch stays at the tail current
XM11 dn dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; NMOS mirror diode
XM12 conv dn vss vss sg13_lv_nmos w=2.3u l=0.13u ng=2 as=0.782p ad=0.437p ps=5.96u pd=3.06u     ; 1:2.3 copy, sized for equal rise and fall delay at ss_cold
xtail1 t3 ntail vss tail_unit
xtail2 t3 ntail vss tail_unit
xtail3 t3 ntail vss tail_unit
xtail4 t3 ntail vss tail_unit
xtail5 t3 ntail vss tail_unit
xtail6 t3 ntail vss tail_unit
xtail7 t3 ntail vss tail_unit
xtail8 t3 ntail vss tail_unit
xtail9 t3 ntail vss tail_unit
xtail10 t3 ntail vss tail_unit

* output inverter on vddd
XN1 out conv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives a flip-flop D pin and a buf_4
XP1 out conv vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u     ; about equal rise and fall with XN1

.ends slicer

* Limiting stage, gain near 2 and 0.2 V a side in limiting
.subckt limiting_stage inp inm outp outm ntail vdda vss
XM1 outm inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u      ; short and narrow, 25 uA/um for bandwidth
XM2 outp inm tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u      ; matches XM1
XR1 vdda outm vss rppd w=1u l=17u b=0                                                         ; 4.5 kohm holds the pole near 5 GHz
XR2 vdda outp vss rppd w=1u l=17u b=0                                                         ; matches XR1
xtail1 tail ntail vss tail_unit
xtail2 tail ntail vss tail_unit
xtail3 tail ntail vss tail_unit
xtail4 tail ntail vss tail_unit
xtail5 tail ntail vss tail_unit
xtail6 tail ntail vss tail_unit
xtail7 tail ntail vss tail_unit
xtail8 tail ntail vss tail_unit
xtail9 tail ntail vss tail_unit
xtail10 tail ntail vss tail_unit
.ends limiting_stage

* Tail unit, a 10 uA copy of the bias block's ntail diode
.subckt tail_unit drain ntail vss
XT drain ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tail_unit
