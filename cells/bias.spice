* DAC and slicer bias

.subckt bias ibias nb pb pc ntail vdda vss

* PMOS unit, the same device as the DAC's 1 uA source, so that every copy of
* pb sees the units' own current density. Repeat the instance for every unit
* and never use m=, because copies made with m share one mismatch draw.
.subckt bias_unit drain pb vdda
XM drain pb vdda vdda sg13_lv_pmos w=1.4u l=1.75u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u ; same unit as the DAC sources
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
* unit gates on pb at start-up. Its gate is taken below copies of the DAC's steering switch and
* output cascode, so the units' drains sit where the DAC's units sit and not at Vsg.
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
XMPS pb_cascode vss pb_drain vdda sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u ; dummy switch at the DAC switches' 5.3 uA per um
XMPC pb pc pb_cascode vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; cascode copy, a little wider than the DAC cascodes' density, so that it holds the units' drains at ff_hot where pb leaves it little room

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
XMNS nb_cascode vss nb_drain vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; dummy switch and cascode as in the pb branch
XMNC nb pc nb_cascode vdda sg13_lv_pmos w=1.3u l=0.13u ng=2 as=0.442p ad=0.247p ps=3.96u pd=2.06u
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

* Bias the output cascodes
* The string holds the replica cascode's source about 0.3 V below vdda, where the units keep
* their margin at ss_cold and the cascodes theirs at every corner. The replica runs at the cascodes'
* density, so pc follows their Vsg and body effect.
XRB0 vdda pc_drop1 vss rppd w=0.5u l=7.5u b=0
XRB1 pc_drop1 pc_drop2 vss rppd w=0.5u l=7.5u b=0
XRB2 pc_drop2 pc_drop3 vss rppd w=0.5u l=7.5u b=0
XRB3 pc_drop3 pc_drop4 vss rppd w=0.5u l=7.5u b=0
XRB4 pc_drop4 pc_drop5 vss rppd w=0.5u l=7.5u b=0
XRB5 pc_drop5 pc_drop6 vss rppd w=0.5u l=7.5u b=0
XRB6 pc_drop6 pc_drop7 vss rppd w=0.5u l=7.5u b=0
XRB7 pc_drop7 pc_drop8 vss rppd w=0.5u l=7.5u b=0
XRB8 pc_drop8 pc_drop9 vss rppd w=0.5u l=7.5u b=0
XRB9 pc_drop9 pc_source vss rppd w=0.5u l=7.5u b=0
XMB pc pc pc_source vdda sg13_lv_pmos w=0.64u l=0.13u ng=2 as=0.2176p ad=0.1216p ps=2.64u pd=1.4u ; replica of the bit 3 cascode
XMBS pc ntail vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 8 uA from the tail diode, whose low Vdsat suits pc near 0.2 V at ss_cold

* Filter the gate nodes
XCP pb vdda cap_cmim w=20u l=20u ; 0.6 pF, referred to vdda so Vsg follows supply steps
XCN nb vss cap_cmim w=20u l=20u ; 0.6 pF
XCT ntail vss cap_cmim w=20u l=20u ; 0.6 pF
XCC pc vdda cap_cmim w=26u l=26u ; 1 pF, because the cascodes' gate-drain charge through pc adds about 3 fF on out without it

.ends bias
