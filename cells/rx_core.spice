* Receiver core

.subckt rx_core pd rep_in vg out ntail vdda vddd vss

* signal and replica stages
xtia pd tia_out vg vdda vss tia
xreplica rep_in rep_out vg vdda vss tia

* photodiode dummy on the replica input, 49 fF with the fringe, which brings rep_in to
* pd's load with the DAC and wiring
xdummy rep_in vdda cap_cmim w=5.64e-6 l=5.64e-6

* slicer, high while tia_out is below rep_out
xslicer rep_out tia_out out ntail vdda vddd vss slicer

.ends rx_core
