* Calibration current DAC

.subckt cal_dac out code0 code1 code2 code3 code4 code5 half pb nb vdda vss

* Complement and re-buffer each bit
* Both steering gates come from local inverters so that their edges cross near mid-rail and
* the source node never floats for longer than one inverter delay.
XMI0N codeb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI0P codeb0 code0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD0N coded0 codeb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD0P coded0 codeb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMI1N codeb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI1P codeb1 code1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD1N coded1 codeb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD1P coded1 codeb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMI2N codeb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI2P codeb2 code2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD2N coded2 codeb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD2P coded2 codeb2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMI3N codeb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI3P codeb3 code3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD3N coded3 codeb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD3P coded3 codeb3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMI4N codeb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI4P codeb4 code4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD4N coded4 codeb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD4P coded4 codeb4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMI5N codeb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMI5P codeb5 code5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMD5N coded5 codeb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMD5P coded5 codeb5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMIHN halfb half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMIHP halfb half vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip
XMDHN halfd halfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic device
XMDHP halfd halfb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ PMOS twice as wide for a mid-rail trip

* Build the binary unit sources

* Bit 0
XMU0_0 source0 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load

* Bit 1
XMU1_0 source1 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
XMU1_1 source1 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Bit 2
XMU2_0 source2 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
XMU2_1 source2 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU2_2 source2 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU2_3 source2 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Bit 3
XMU3_0 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
XMU3_1 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_2 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_3 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_4 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_5 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_6 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU3_7 source3 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Bit 4
XMU4_0 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
XMU4_1 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_2 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_3 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_4 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_5 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_6 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_7 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_8 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_9 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_10 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_11 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_12 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_13 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_14 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU4_15 source4 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Bit 5
XMU5_0 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ 1 uA unit, 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
XMU5_1 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_2 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_3 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_4 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_5 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_6 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_7 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_8 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_9 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_10 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_11 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_12 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_13 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_14 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_15 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_16 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_17 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_18 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_19 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_20 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_21 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_22 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_23 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_24 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_25 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_26 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_27 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_28 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_29 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_30 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit
XMU5_31 source5 pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Stack two units for the half unit
XMUH_0 halfmid pb vdda vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ two units in series give 0.5 uA
XMUH_1 sourceh pb halfmid vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u $ unit

* Steer each source to out or to the dump
XMO0 out codeb0 source0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on out
XMX0 vss coded0 source0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its out switch
XMO1 out codeb1 source1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on out
XMX1 vss coded1 source1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its out switch
XMO2 out codeb2 source2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on out
XMX2 vss coded2 source2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its out switch
XMO3 out codeb3 source3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on out
XMX3 vss coded3 source3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its out switch
XMO4 out codeb4 source4 vdda sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 uA per um, drop 0.11 to 0.20 V, copied by the dummy switches in bias
XMX4 vss coded4 source4 vdda sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches its out switch
XMO5 out codeb5 source5 vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 uA per um, drop 0.11 to 0.20 V, copied by the dummy switches in bias
XMX5 vss coded5 source5 vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches its out switch
XMOH out halfb sourceh vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on out
XMXH vss halfd sourceh vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its out switch

* Sink the bipolar offset
XMS out nb vss vss sg13_lv_nmos w=4u l=3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two fingers of the nb diode, shared drain keeps out small

.ends cal_dac
