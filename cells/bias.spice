* DAC and slicer bias

.subckt bias ibias nb pb ntail vdda vss

* PMOS unit, the same device as the DAC's 1 uA source, so that every copy of
* pb sees the units' own current density. Repeat the instance for every unit
* and never use m=, because copies made with m share one mismatch draw.
.subckt bias_unit drain pb vdda
XM drain pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u ; same unit as the DAC sources
.ends bias_unit

* Take the reference and mirror it
* Each mirror device sits under a cascode whose gate is the reference node, so the copies'
* drains follow the reference drain instead of pb. The kit's long NMOS still moves about 1.2% per
* 100 mV of drain voltage, so a longer channel alone does not fix the ratio.
XMR reference_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 32 um2 keeps the mirror ratio within 0.5%
XMRC ibias ibias reference_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u ; wide for a low Vgs, so the copy cascodes keep 0.18 V at ss_cold, and short for a small load on ibias at start-up
XMM_0 copy_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the reference device
XMM_1 copy_low ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; second copy, 20 uA in all
XMMC_0 pb ibias copy_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u ; same as the reference cascode
XMMC_1 pb ibias copy_low vss sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=18.04u pd=1.36u ; cascode of the second copy

* Bias the unit sources
* The diode runs at 20 uA, twice the reference, because its gm alone must charge about 9 pF of
* unit gates on pb at start-up. Its gate is taken below a copy of the DAC's steering switch, so
* the diode's drain sits at the units' drain voltage (out plus the switch drop) and not at Vsg.
xunit_p0 pb_drain pb vdda bias_unit ; 20 units carry the diode's 20 uA
xunit_p1 pb_drain pb vdda bias_unit
xunit_p2 pb_drain pb vdda bias_unit
xunit_p3 pb_drain pb vdda bias_unit
xunit_p4 pb_drain pb vdda bias_unit
xunit_p5 pb_drain pb vdda bias_unit
xunit_p6 pb_drain pb vdda bias_unit
xunit_p7 pb_drain pb vdda bias_unit
xunit_p8 pb_drain pb vdda bias_unit
xunit_p9 pb_drain pb vdda bias_unit
xunit_p10 pb_drain pb vdda bias_unit
xunit_p11 pb_drain pb vdda bias_unit
xunit_p12 pb_drain pb vdda bias_unit
xunit_p13 pb_drain pb vdda bias_unit
xunit_p14 pb_drain pb vdda bias_unit
xunit_p15 pb_drain pb vdda bias_unit
xunit_p16 pb_drain pb vdda bias_unit
xunit_p17 pb_drain pb vdda bias_unit
xunit_p18 pb_drain pb vdda bias_unit
xunit_p19 pb_drain pb vdda bias_unit
XMPS pb vss pb_drain vdda sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; dummy switch, 16 uA per um like the bit 3 to 5 switches

* Bias the DAC sink
xunit_n0 nb_drain pb vdda bias_unit ; 16 units so the sink tracks the unit current
xunit_n1 nb_drain pb vdda bias_unit
xunit_n2 nb_drain pb vdda bias_unit
xunit_n3 nb_drain pb vdda bias_unit
xunit_n4 nb_drain pb vdda bias_unit
xunit_n5 nb_drain pb vdda bias_unit
xunit_n6 nb_drain pb vdda bias_unit
xunit_n7 nb_drain pb vdda bias_unit
xunit_n8 nb_drain pb vdda bias_unit
xunit_n9 nb_drain pb vdda bias_unit
xunit_n10 nb_drain pb vdda bias_unit
xunit_n11 nb_drain pb vdda bias_unit
xunit_n12 nb_drain pb vdda bias_unit
xunit_n13 nb_drain pb vdda bias_unit
xunit_n14 nb_drain pb vdda bias_unit
xunit_n15 nb_drain pb vdda bias_unit
XMNS nb vss nb_drain vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dummy switch, the bit 4 switch at its own current
XMD nb nb vss vss sg13_lv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of the DAC sink

* Bias the slicer tails
xunit_t0 ntail pb vdda bias_unit ; 10 units give the 10 uA tail unit
xunit_t1 ntail pb vdda bias_unit
xunit_t2 ntail pb vdda bias_unit
xunit_t3 ntail pb vdda bias_unit
xunit_t4 ntail pb vdda bias_unit
xunit_t5 ntail pb vdda bias_unit
xunit_t6 ntail pb vdda bias_unit
xunit_t7 ntail pb vdda bias_unit
xunit_t8 ntail pb vdda bias_unit
xunit_t9 ntail pb vdda bias_unit
XMTD ntail ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the shared 2/1 um tail unit

* Filter the gate nodes
XCP pb vdda cap_cmim w=20u l=20u ; 0.6 pF, referred to vdda so Vsg follows supply steps
XCN nb vss cap_cmim w=20u l=20u ; 0.6 pF
XCT ntail vss cap_cmim w=20u l=20u ; 0.6 pF

.ends bias
