* Calibration current DAC

.subckt cal_dac out code0 code1 code2 code3 code4 code5 half pb pc nb vdda vss

* 1 uA unit source
* Repeat the instance for every unit and never use m=, because copies made with m
* share one mismatch draw.
.subckt cal_dac_unit drain pb source vdda
XM drain pb source vdda sg13_lv_pmos w=1.4u l=1.75u ng=2 as=0.476p ad=0.266p ps=4.76u pd=2.16u ; W/L of 0.8 for a saturation voltage near 0.2 V, which leaves the output cascode its headroom at ss_cold, and narrow for a small drain behind the cascode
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
* Every switch runs about 5.3 uA per um, for a drop of 40 mV or less at ss_cold, and
* every dump switch matches its out switch. The dummy switches in bias copy bit 5.
XMO0 casc0 codeb0 source0 vdda sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMX0 vss coded0 source0 vdda sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMO1 casc1 codeb1 source1 vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMX1 vss coded1 source1 vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMO2 casc2 codeb2 source2 vdda sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMX2 vss coded2 source2 vdda sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMO3 casc3 codeb3 source3 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMX3 vss coded3 source3 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMO4 casc4 codeb4 source4 vdda sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=6.36u pd=3.76u
XMX4 vss coded4 source4 vdda sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=6.36u pd=3.76u
XMO5 casc5 codeb5 source5 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=10.36u pd=6.76u
XMX5 vss coded5 source5 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=10.36u pd=6.76u
XMOH casch halfb sourceh vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXH vss halfd sourceh vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Output cascodes
* One cascode a bit, each at 1.6 uA per square, so that every unit drain sits at the same
* voltage at every code and the copies in bias hold the same. Only the cascode drains
* and the sink load out, and two fingers on one drain halve the larger drains.
XMC0 out pc casc0 vdda sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; longer for the same density at 1 uA
XMC1 out pc casc1 vdda sg13_lv_pmos w=0.16u l=0.13u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u
XMC2 out pc casc2 vdda sg13_lv_pmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
XMC3 out pc casc3 vdda sg13_lv_pmos w=0.64u l=0.13u ng=2 as=0.2176p ad=0.1216p ps=2.64u pd=1.4u
XMC4 out pc casc4 vdda sg13_lv_pmos w=1.3u l=0.13u ng=2 as=0.442p ad=0.247p ps=3.96u pd=2.06u
XMC5 out pc casc5 vdda sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u
XMCH out pc casch vdda sg13_lv_pmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; longer for the same density at 0.5 uA

* Bipolar offset sink
XMS out nb vss vss sg13_lv_nmos w=4u l=3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two fingers of the nb diode, shared drain keeps out small

.ends cal_dac
