* DAC and slicer bias

.subckt bias ibias nb pb ntail vdda vss

* Take the reference and mirror it
XMR ibias ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 32 um2 keeps the mirror ratio within 0.5%
XMM_0 pb ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the reference diode
XMM_1 pb ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second copy, 20 uA in all

* Bias the unit sources
* The diode runs at 20 uA, twice the reference, because its gm alone must charge about 13 pF of
* unit gates on pb at start-up.
XMP_0 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ same unit as the DAC sources
XMP_1 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_2 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_3 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_4 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_5 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_6 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_7 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_8 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_9 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_10 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_11 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_12 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_13 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_14 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_15 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_16 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_17 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_18 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_19 pb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Bias the DAC sink
XMN_0 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 16 units so the sink tracks the unit current
XMN_1 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_2 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_3 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_4 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_5 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_6 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_7 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_8 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_9 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_10 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_11 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_12 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_13 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_14 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_15 nb pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMD nb nb vss vss sg13_lv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the DAC sink

* Bias the slicer tails
XMT_0 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 10 units give the 10 uA tail unit
XMT_1 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_2 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_3 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_4 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_5 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_6 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_7 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_8 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_9 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=10u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMTD ntail ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the shared 2/1 um tail unit

* Filter the gate nodes
XCP pb vdda cap_cmim w=20u l=20u $ 0.6 pF, referred to vdda so Vsg follows supply steps
XCN nb vss cap_cmim w=20u l=20u $ 0.6 pF
XCT ntail vss cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
