* Gate bias for the TIA feedback NMOS

.subckt gate_bias code0 code1 code2 code3 vg vdda vss

* Tracking foot
* One eighth of the TIA inverter with the same finger width, so foot sits at the dark level
XMFP foot foot vdda vdda sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.68p as=0.68p pd=2.36u ps=2.36u
XMFN foot foot vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
* Copy of Mf, eight times wider, so Mf at the bottom tap carries one eighth of the
* string current density and stays in weak inversion with no light
XMC tap0 tap0 foot vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.08p as=4.59p pd=5.44u ps=9.12u

* Tap string
* 4.3 kohm segments keep the string near 2.5 uA at tt
XR15 vdda tap15 vss rppd w=0.5u l=8u b=0
XR14 tap15 tap14 vss rppd w=0.5u l=8u b=0
XR13 tap14 tap13 vss rppd w=0.5u l=8u b=0
XR12 tap13 tap12 vss rppd w=0.5u l=8u b=0
XR11 tap12 tap11 vss rppd w=0.5u l=8u b=0
XR10 tap11 tap10 vss rppd w=0.5u l=8u b=0
XR9 tap10 tap9 vss rppd w=0.5u l=8u b=0
XR8 tap9 tap8 vss rppd w=0.5u l=8u b=0
XR7 tap8 tap7 vss rppd w=0.5u l=8u b=0
XR6 tap7 tap6 vss rppd w=0.5u l=8u b=0
XR5 tap6 tap5 vss rppd w=0.5u l=8u b=0
XR4 tap5 tap4 vss rppd w=0.5u l=8u b=0
XR3 tap4 tap3 vss rppd w=0.5u l=8u b=0
XR2 tap3 tap2 vss rppd w=0.5u l=8u b=0
XR1 tap2 tap1 vss rppd w=0.5u l=8u b=0
XR0 tap1 tap0 vss rppd w=0.5u l=8u b=0

* Code complements
* Minimum size, because the code is static
XIP0 codeb0 code0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIN0 codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIP1 codeb1 code1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIN1 codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIP2 codeb2 code2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIN2 codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIP3 codeb3 code3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIN3 codeb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.83u ps=0.83u

* Selection tree
* Small transmission gates, since they carry no DC current and the vg capacitor filters them
XTN0_0 tap0 codeb0 sel0_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_0 tap0 code0 sel0_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_1 tap1 code0 sel0_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_1 tap1 codeb0 sel0_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_2 tap2 codeb0 sel0_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_2 tap2 code0 sel0_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_3 tap3 code0 sel0_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_3 tap3 codeb0 sel0_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_4 tap4 codeb0 sel0_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_4 tap4 code0 sel0_2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_5 tap5 code0 sel0_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_5 tap5 codeb0 sel0_2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_6 tap6 codeb0 sel0_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_6 tap6 code0 sel0_3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_7 tap7 code0 sel0_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_7 tap7 codeb0 sel0_3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_8 tap8 codeb0 sel0_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_8 tap8 code0 sel0_4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_9 tap9 code0 sel0_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_9 tap9 codeb0 sel0_4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_10 tap10 codeb0 sel0_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_10 tap10 code0 sel0_5 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_11 tap11 code0 sel0_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_11 tap11 codeb0 sel0_5 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_12 tap12 codeb0 sel0_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_12 tap12 code0 sel0_6 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_13 tap13 code0 sel0_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_13 tap13 codeb0 sel0_6 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_14 tap14 codeb0 sel0_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_14 tap14 code0 sel0_7 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN0_15 tap15 code0 sel0_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP0_15 tap15 codeb0 sel0_7 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

XTN1_0 sel0_0 codeb1 sel1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_0 sel0_0 code1 sel1_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_1 sel0_1 code1 sel1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_1 sel0_1 codeb1 sel1_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_2 sel0_2 codeb1 sel1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_2 sel0_2 code1 sel1_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_3 sel0_3 code1 sel1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_3 sel0_3 codeb1 sel1_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_4 sel0_4 codeb1 sel1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_4 sel0_4 code1 sel1_2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_5 sel0_5 code1 sel1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_5 sel0_5 codeb1 sel1_2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_6 sel0_6 codeb1 sel1_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_6 sel0_6 code1 sel1_3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN1_7 sel0_7 code1 sel1_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP1_7 sel0_7 codeb1 sel1_3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

XTN2_0 sel1_0 codeb2 sel2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP2_0 sel1_0 code2 sel2_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN2_1 sel1_1 code2 sel2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP2_1 sel1_1 codeb2 sel2_0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN2_2 sel1_2 codeb2 sel2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP2_2 sel1_2 code2 sel2_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN2_3 sel1_3 code2 sel2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP2_3 sel1_3 codeb2 sel2_1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

XTN3_0 sel2_0 codeb3 vg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP3_0 sel2_0 code3 vg vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTN3_1 sel2_1 code3 vg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XTP3_1 sel2_1 codeb3 vg vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

* Gate filter
* About 0.6 pF holds vg against the signal coupled through both Mf gates
XCV vg vss cap_cmim w=20u l=20u

.ends gate_bias
