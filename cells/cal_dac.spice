* Calibration current DAC

.subckt cal_dac out code0 code1 code2 code3 code4 code5 half pb nb vdda vss

* 1 uA unit source
* Repeat the instance for every unit and never use m=, because copies made with m
* share one mismatch draw.
.subckt cal_dac_unit drain pb source vdda
XM drain pb source vdda sg13_lv_pmos w=1.4u l=7u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u ; 9.8 um2 for 0.55% sigma, short enough to stay off the triode edge at ss_cold, two fingers on one drain for a small out load
.ends cal_dac_unit

* Complement and re-buffer one bit
* Both steering gates come from local inverters so that their edges cross near
* mid-rail and the source node never floats for longer than one inverter delay.
.subckt cal_dac_buffer in inb ind vdda vss
XMIN inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum logic device
XMIP inb in vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice as wide for a mid-rail trip
XMDN ind inb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP ind inb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cal_dac_buffer

* Bit buffers
XB0 code0 codeb0 coded0 vdda vss cal_dac_buffer
XB1 code1 codeb1 coded1 vdda vss cal_dac_buffer
XB2 code2 codeb2 coded2 vdda vss cal_dac_buffer
XB3 code3 codeb3 coded3 vdda vss cal_dac_buffer
XB4 code4 codeb4 coded4 vdda vss cal_dac_buffer
XB5 code5 codeb5 coded5 vdda vss cal_dac_buffer
XBH half halfb halfd vdda vss cal_dac_buffer

* Bit 0
XU0_0 source0 pb vdda vdda cal_dac_unit

* Bit 1
XU1_0 source1 pb vdda vdda cal_dac_unit
XU1_1 source1 pb vdda vdda cal_dac_unit

* Bit 2
XU2_0 source2 pb vdda vdda cal_dac_unit
XU2_1 source2 pb vdda vdda cal_dac_unit
XU2_2 source2 pb vdda vdda cal_dac_unit
XU2_3 source2 pb vdda vdda cal_dac_unit

* Bit 3
XU3_0 source3 pb vdda vdda cal_dac_unit
XU3_1 source3 pb vdda vdda cal_dac_unit
XU3_2 source3 pb vdda vdda cal_dac_unit
XU3_3 source3 pb vdda vdda cal_dac_unit
XU3_4 source3 pb vdda vdda cal_dac_unit
XU3_5 source3 pb vdda vdda cal_dac_unit
XU3_6 source3 pb vdda vdda cal_dac_unit
XU3_7 source3 pb vdda vdda cal_dac_unit

* Bit 4
XU4_0 source4 pb vdda vdda cal_dac_unit
XU4_1 source4 pb vdda vdda cal_dac_unit
XU4_2 source4 pb vdda vdda cal_dac_unit
XU4_3 source4 pb vdda vdda cal_dac_unit
XU4_4 source4 pb vdda vdda cal_dac_unit
XU4_5 source4 pb vdda vdda cal_dac_unit
XU4_6 source4 pb vdda vdda cal_dac_unit
XU4_7 source4 pb vdda vdda cal_dac_unit
XU4_8 source4 pb vdda vdda cal_dac_unit
XU4_9 source4 pb vdda vdda cal_dac_unit
XU4_10 source4 pb vdda vdda cal_dac_unit
XU4_11 source4 pb vdda vdda cal_dac_unit
XU4_12 source4 pb vdda vdda cal_dac_unit
XU4_13 source4 pb vdda vdda cal_dac_unit
XU4_14 source4 pb vdda vdda cal_dac_unit
XU4_15 source4 pb vdda vdda cal_dac_unit

* Bit 5
XU5_0 source5 pb vdda vdda cal_dac_unit
XU5_1 source5 pb vdda vdda cal_dac_unit
XU5_2 source5 pb vdda vdda cal_dac_unit
XU5_3 source5 pb vdda vdda cal_dac_unit
XU5_4 source5 pb vdda vdda cal_dac_unit
XU5_5 source5 pb vdda vdda cal_dac_unit
XU5_6 source5 pb vdda vdda cal_dac_unit
XU5_7 source5 pb vdda vdda cal_dac_unit
XU5_8 source5 pb vdda vdda cal_dac_unit
XU5_9 source5 pb vdda vdda cal_dac_unit
XU5_10 source5 pb vdda vdda cal_dac_unit
XU5_11 source5 pb vdda vdda cal_dac_unit
XU5_12 source5 pb vdda vdda cal_dac_unit
XU5_13 source5 pb vdda vdda cal_dac_unit
XU5_14 source5 pb vdda vdda cal_dac_unit
XU5_15 source5 pb vdda vdda cal_dac_unit
XU5_16 source5 pb vdda vdda cal_dac_unit
XU5_17 source5 pb vdda vdda cal_dac_unit
XU5_18 source5 pb vdda vdda cal_dac_unit
XU5_19 source5 pb vdda vdda cal_dac_unit
XU5_20 source5 pb vdda vdda cal_dac_unit
XU5_21 source5 pb vdda vdda cal_dac_unit
XU5_22 source5 pb vdda vdda cal_dac_unit
XU5_23 source5 pb vdda vdda cal_dac_unit
XU5_24 source5 pb vdda vdda cal_dac_unit
XU5_25 source5 pb vdda vdda cal_dac_unit
XU5_26 source5 pb vdda vdda cal_dac_unit
XU5_27 source5 pb vdda vdda cal_dac_unit
XU5_28 source5 pb vdda vdda cal_dac_unit
XU5_29 source5 pb vdda vdda cal_dac_unit
XU5_30 source5 pb vdda vdda cal_dac_unit
XU5_31 source5 pb vdda vdda cal_dac_unit

* Half unit
XUH_0 halfmid pb vdda vdda cal_dac_unit ; two units in series give 0.5 uA
XUH_1 sourceh pb halfmid vdda cal_dac_unit

* Steering switches
* Every dump switch matches its out switch. Bits 4 and 5 run 16 uA per um with a drop of
* 0.11 to 0.20 V, which the dummy switches in bias copy.
XMO0 out codeb0 source0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small drain on out
XMX0 vss coded0 source0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1 out codeb1 source1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX1 vss coded1 source1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 out codeb2 source2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX2 vss coded2 source2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 out codeb3 source3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX3 vss coded3 source3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4 out codeb4 source4 vdda sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX4 vss coded4 source4 vdda sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO5 out codeb5 source5 vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMX5 vss coded5 source5 vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOH out halfb sourceh vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXH vss halfd sourceh vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bipolar offset sink
XMS out nb vss vss sg13_lv_nmos w=4u l=3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two fingers of the nb diode, shared drain keeps out small

.ends cal_dac
