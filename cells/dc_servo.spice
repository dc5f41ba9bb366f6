* DC servo integrator

.subckt dc_servo sense_p sense_m servo_run servo_en servo_gate ntail vdda vddd vss

* control inverters on vddd
XENN en_b servo_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENP en_b servo_en vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XRUNN run_b servo_run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRUNP run_b servo_run vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* gear one-shot
* The clock is stopped while the servo acquires, so the gear's length comes from
* an RC delay of about 1 Mohm and 1.45 pF, which crosses the inverter's threshold
* after about 1.15 us at tt.
XRD0 servo_run delay1 vss rhigh w=0.5u l=42u b=0
XRD1 delay1 delay2 vss rhigh w=0.5u l=42u b=0
XRD2 delay2 delay3 vss rhigh w=0.5u l=42u b=0
XRD3 delay3 delay4 vss rhigh w=0.5u l=42u b=0
XRD4 delay4 delay5 vss rhigh w=0.5u l=42u b=0
XRD5 delay5 delay6 vss rhigh w=0.5u l=42u b=0
XRD6 delay6 delay7 vss rhigh w=0.5u l=42u b=0
XRD7 delay7 delay vss rhigh w=0.5u l=42u b=0
XCD delay vss cap_cmim w=31u l=31u
XDD delay run_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties the delay at once, so a quick second start still gets a full gear
XLN late_b delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP late_b delay vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XGN1 gear_b servo_run gear_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2 gear_stack late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP1 gear_b servo_run vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XGP2 gear_b late_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XGIN gear gear_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGIP gear gear_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* bias gate, ntail only while servo_en is high
XBPASS ntail servo_en bias_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBOFF bias_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 1 uA reference and local mirrors
* Ten tail units in series take a tenth of the tail current, so ntail carries
* no more than ten small gates.
xref servo_pb bias_gate vss servo_stack
XPD servo_pb servo_pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPN servo_nb servo_pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode0 servo_nb servo_nb vss servo_tail ; two units share the 1 uA, so each copy carries 0.5 uA
xdiode1 servo_nb servo_nb vss servo_tail

* integrator tails, 0.5 uA a side while servo_run is high
xtail_p tail_p servo_nb vss servo_tail
xtail_m tail_m servo_nb vss servo_tail
XSP source_p servo_run tail_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSM source_m servo_run tail_m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gear tails, seven more units a side
xgear_p0 gear_tail_p servo_nb vss servo_tail
xgear_p1 gear_tail_p servo_nb vss servo_tail
xgear_p2 gear_tail_p servo_nb vss servo_tail
xgear_p3 gear_tail_p servo_nb vss servo_tail
xgear_p4 gear_tail_p servo_nb vss servo_tail
xgear_p5 gear_tail_p servo_nb vss servo_tail
xgear_p6 gear_tail_p servo_nb vss servo_tail
xgear_m0 gear_tail_m servo_nb vss servo_tail
xgear_m1 gear_tail_m servo_nb vss servo_tail
xgear_m2 gear_tail_m servo_nb vss servo_tail
xgear_m3 gear_tail_m servo_nb vss servo_tail
xgear_m4 gear_tail_m servo_nb vss servo_tail
xgear_m5 gear_tail_m servo_nb vss servo_tail
xgear_m6 gear_tail_m servo_nb vss servo_tail
XGSP source_p gear gear_tail_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGSM source_m gear gear_tail_m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
XINP drain_p sense_p source_p vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 32 um2 for an offset near 1 mV, which the chain turns into about 30 nA, and long so that its Vgs leaves the drain room with the input 0.2 V above its common mode
XINM drain_m sense_m source_m vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XINP

* degeneration
* About 1.1 Mohm between the sources keeps the pair linear over the limited
* swing of 0.4 V and sets the transconductance near 1.6 uS. The gear puts a
* seventh of it in parallel, so gm follows the eightfold tail current.
XRS0 source_p degeneration1 vss rhigh w=0.5u l=42u b=0
XRS1 degeneration1 degeneration2 vss rhigh w=0.5u l=42u b=0
XRS2 degeneration2 degeneration3 vss rhigh w=0.5u l=42u b=0
XRS3 degeneration3 degeneration4 vss rhigh w=0.5u l=42u b=0
XRS4 degeneration4 degeneration5 vss rhigh w=0.5u l=42u b=0
XRS5 degeneration5 degeneration6 vss rhigh w=0.5u l=42u b=0
XRS6 degeneration6 degeneration7 vss rhigh w=0.5u l=42u b=0
XRS7 degeneration7 source_m vss rhigh w=0.5u l=42u b=0
XRG source_p gear_degeneration vss rhigh w=0.5u l=52u b=0
XSG gear_degeneration gear source_m vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; a few kohm, small beside the 150 kohm strip

* output mirrors
* Long channels, because servo_gate spans 0.2 to 1 V and any copy error between
* the two paths is an input offset of tens of millivolts.
XLDP drain_p drain_p vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide for a low Vsg at the gear's 4 uA, so the pair keeps its drain room at ss_cold
XLDM drain_m drain_m vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XOUTP servo_gate drain_p vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCOPYM mirror_m drain_m vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNC mirror_m mirror_m mirror_mid vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; self-cascode top, eight times the bottom's W/L
XMND mirror_mid mirror_m vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOUTNC servo_gate mirror_m output_mid vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; holds the copy's drain, so the integrator keeps its DC gain
XOUTN output_mid mirror_m vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrating capacitor
XCI servo_gate vss cap_cmim w=54u l=54u

* held level
* A diode-connected copy of the sink at 1 uA sets the level, and a narrow
* follower, denser than its eight diode-connected twins, hands it to servo_gate
* some tens of millivolts lower, below 1 uA in the sink.
XPH held_gate servo_pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift0 held_gate held_gate held vss servo_shift
xshift1 held_gate held_gate held vss servo_shift
xshift2 held_gate held_gate held vss servo_shift
xshift3 held_gate held_gate held vss servo_shift
xshift4 held_gate held_gate held vss servo_shift
xshift5 held_gate held_gate held vss servo_shift
xshift6 held_gate held_gate held vss servo_shift
xshift7 held_gate held_gate held vss servo_shift
XCT0 held held held_mid0 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u ; two sink units, as in servo_sink
XCB0 held_mid0 held vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XCT1 held held held_mid1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XCB1 held_mid1 held vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XHOFF held_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp and hold
* The follower only sources, so servo_gate can never fall below the held level.
* While servo_run is low a 0.5 uA pull-down keeps the follower conducting and the
* level stiff.
xclamp vdda held_gate servo_gate vss servo_shift
xhold hold_tail servo_nb vss servo_tail
XHS servo_gate run_b hold_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink off with servo_en low
XOFF servo_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dc_servo

* Tenth of a tail unit, ten units in series
.subckt servo_stack drain gate vss
XS0 drain gate s1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1 s1 gate s2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 s2 gate s3 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 s3 gate s4 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4 s4 gate s5 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5 s5 gate s6 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6 s6 gate s7 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7 s7 gate s8 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8 s8 gate s9 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS9 s9 gate vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends servo_stack

* 0.5 uA tail unit from servo_nb
.subckt servo_tail drain gate vss
XT drain gate vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends servo_tail

* Level-shift unit, the follower and its diode-connected twin
.subckt servo_shift drain gate source vss
XF drain gate source vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends servo_shift
