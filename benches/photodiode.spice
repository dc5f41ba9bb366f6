* Photodiode bench model

* Junction capacitance is two bottom-area terms and one periphery term, each
* Cj*A/(1+V/phi)^mj, after "Geiger Mode Avalanche Photodiode with CMOS
* Transimpedance Amplifier for Optical Data Link Applications", section 2.
* They sum to 75.0 fF at 0.60 V of reverse bias. The saturation currents are
* set negligible so that the diodes carry only charge.
.subckt photodiode anode cathode
Dactive anode cathode pd_active
Dring anode cathode pd_ring
Dedge anode cathode pd_edge
Rshunt anode cathode 1G

* active area 78.54 um2 at 0.40 fF/um2
.model pd_active d (is=1e-21 n=1 cjo=31.416f vj=0.70 m=0.5 fc=0.5 tt=0)
* overlap ring 122.52 um2 at 0.30 fF/um2
.model pd_ring d (is=1e-21 n=1 cjo=36.756f vj=0.70 m=0.5 fc=0.5 tt=0)
* periphery 50.27 um at 0.610 fF/um
.model pd_edge d (is=1e-21 n=1 cjo=30.665f vj=0.70 m=0.33 fc=0.5 tt=0)
.ends photodiode
