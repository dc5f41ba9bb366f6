* Inverter shunt-feedback TIA

.subckt tia in out vg vdda vss

* Inverter
* L at minimum for gain-bandwidth. Wp/Wn of 3 puts the trip point near vdda/2
* and the width (about 0.24 mA at tt) is the smallest that keeps 60 degrees of
* phase margin at ss_cold, because more width adds overlap across Rf
XMP out in vdda vdda sg13_lv_pmos w=24u l=0.13u ng=24 ad=4.08p as=4.42p pd=8.16u ps=10.84u
* 1 um fingers to match the gate bias foot inverter
XMN out in vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.7p pd=2.72u ps=5.4u

* Feedback
* 3.4 kohm sets the transimpedance. 2 um wide for matching between TIA and replica
XRF out in vss rppd w=2u l=26u b=0
* Mf stays in weak inversion with no light (a few percent of the feedback
* conductance) and takes most of a 200 uA photocurrent once out falls by 0.3 V
XMF in vg out vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u

.ends tia
