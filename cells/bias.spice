* DAC and slicer bias

.subckt bias ibias nb pb ntail vdda vss

* Take the reference and mirror it
* Each mirror device sits under a cascode whose gate is the reference node, so the copies'
* drains follow the reference drain instead of pb. The kit's long NMOS still moves about 1.2% per
* 100 mV of drain voltage, so a longer channel alone does not fix the ratio.
XMR reference_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 32 um2 keeps the mirror ratio within 0.5%
XMRC ibias ibias reference_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u $ wide for a low Vgs, so the copy cascodes keep 0.18 V at ss_cold, and short for a small load on ibias at start-up
XMM_0 copy_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the reference device
XMM_1 copy_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second copy, 20 uA in all
XMMC_0 pb ibias copy_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u $ same as the reference cascode
XMMC_1 pb ibias copy_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u $ cascode of the second copy

* Bias the unit sources
* The diode runs at 20 uA, twice the reference, because its gm alone must charge about 9 pF of
* unit gates on pb at start-up. Its gate is taken below a copy of the DAC's steering switch, so
* the diode's drain sits at the units' drain voltage (out plus the switch drop) and not at Vsg.
XMP_0 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ same unit as the DAC sources
XMP_1 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_2 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_3 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_4 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_5 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_6 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_7 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_8 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_9 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_10 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_11 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_12 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_13 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_14 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_15 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_16 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_17 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_18 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMP_19 pb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMPS pb vss pb_drain vdda sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ dummy switch, 16 uA per um like the bit 3 to 5 switches

* Bias the DAC sink
XMN_0 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 16 units so the sink tracks the unit current
XMN_1 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_2 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_3 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_4 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_5 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_6 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_7 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_8 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_9 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_10 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_11 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_12 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_13 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_14 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMN_15 nb_drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMNS nb vss nb_drain vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy switch, the bit 4 switch at its own current
XMD nb nb vss vss sg13_lv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the DAC sink

* Bias the slicer tails
XMT_0 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 10 units give the 10 uA tail unit
XMT_1 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_2 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_3 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_4 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_5 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_6 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_7 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_8 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMT_9 ntail pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMTD ntail ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the shared 2/1 um tail unit

* Filter the gate nodes
XCP pb vdda cap_cmim w=20u l=20u $ 0.6 pF, referred to vdda so Vsg follows supply steps
XCN nb vss cap_cmim w=20u l=20u $ 0.6 pF
XCT ntail vss cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
