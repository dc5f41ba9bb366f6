* slicer

.subckt slicer inp inn out ntail vdda vddd vss

* first pair, resistor tail
XM1 n1m inp t1 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                   ; weak inversion near 20 uA a side, 11 fF on each input
XM2 n1p inn t1 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                   ; matches XM1
XR1 vdda n1m vss rppd w=1u l=15.2u b=0                                                                   ; 4 kohm keeps the first pole near 1.4 GHz, gain 1.6
XR2 vdda n1p vss rppd w=1u l=15.2u b=0                                                                   ; matches XR1
XR3 t1 vss vss rppd w=1u l=15.2u b=0                                                                     ; 4 kohm, about 0.17 V and 42 uA at tt and 0.58 V

* second pair, unit tails
XM3 n2m n1p t2 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                   ; short and wide for gain near 3 at 80 uA a side (16 tail units)
XM4 n2p n1m t2 vss sg13_lv_nmos w=8u l=0.15u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                   ; matches XM3
XR4 vdda n2m vss rppd w=1u l=15.2u b=0                                                                   ; 4 kohm drops 0.32 V at 80 uA; the converter tail t3 sits at 0.13 V at ss_cold and 0.40 V at ff_hot
XR5 vdda n2p vss rppd w=1u l=15.2u b=0                                                                   ; matches XR4
XT1 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT2 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT3 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT4 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT5 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT6 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT7 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT8 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT9 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; unit tail, 10 uA
XT10 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT11 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT12 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT13 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT14 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT15 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT16 t2 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA

* differential to single-ended converter
XM5 dio n2p t3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                   ; low Vgs for headroom above t3
XM6 conv n2m t3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                  ; matches XM5
XM7 dio dio vdda vdda sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                 ; mirror diode, short for a fast mirror pole
XM8 conv dio vdda vdda sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u                ; matches XM7
XT17 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT18 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT19 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT20 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT21 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT22 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT23 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT24 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT25 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA
XT26 t3 ntail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; unit tail, 10 uA

* output inverters on vddd
XN1 mid conv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; small, light load on conv
XP1 mid conv vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; trip raised toward the middle of the conv swing
XN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; drives a flip-flop D pin and a buf_4
XP2 out mid vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u                 ; about equal rise and fall with XN2

.ends slicer
