Design failures
===============

Each failure met while building the receiver is kept here with its cause and
its fix. Figures are from ``signoff sim`` runs on the schematic. A block figure
comes from the block testbenches in ``benches/blocks`` (``make blocks``), a
receiver figure from the benches of ``signoff/photon.toml``.

TIA and gate bias
-----------------

Gate bias foot above the dark level
   The foot's shorted inverter sat 10 mV above the TIA's trip point in the
   first block runs. Its fingers were 1 um wide against the TIA's 2 um, so the
   two inverters did not track. Both inverters now use 1 um NMOS fingers and
   the same L, and the foot is one eighth of the TIA's inverter.

Loop probe moved the inverter itself
   The first loop bench treated the inverter's own devices as feedback,
   because their drain and gate are on out and in. The bench now skips a MOS
   whose drain is on the output and whose gate is on the input.

Slicer
------

Slow converter
   The first cut had 10 kohm loads on the second pair and six tail units
   (slicer_prbs). The converter slewed rail to rail on too little current and the delay reached
   706 ps. The second pair now has 4 kohm loads on 16 tail units and the
   converter 10 units.

Converter tail out of saturation
   With 5 kohm second-pair loads the converter's tail sat at 0.18 V at
   ss_cold, below the 0.2 V its units need. 4 kohm loads restored it.

Lost zero after overload
   A 16 um by 0.2 um first pair with 6 kohm loads loaded each input with about
   30 fF, and slicer_overload lost the single zero after a run of ones at
   every corner. An 8 um by 0.15 um pair with 4 kohm loads cut the input to
   11 fF and moved the first pole to about 1.4 GHz.

Calibration DAC and bias
------------------------

Output capacitance (open)
   With 2.5 um by 6 um units the DAC's output carried 38.8 fF, because each
   unit's drain reaches out through its triode switch. Units of 1.4 um by
   10 um with two fingers on one drain bring it to 30.9 fF at tt and 38.7 fF at
   ss_cold (dac_dc, code 42 with half set), still above the 15 fF aimed
   for. A common cascode in the output path is the next step. Until then the
   replica's input carries the 75 fF dummy plus this capacitance, and the
   replica's phase margin stays above the TIA's at every corner.

Unit gain at ss_cold (open)
   The unit current is 3.4% low at ss_cold (dac_dc), so the ten-step add
   is 10.11 uA instead of 10.5 uA. The PMOS diode that makes pb and the units
   sit at different drain voltages, and so do the NMOS mirror's reference and
   copy. Matching those drain voltages is the fix. The threshold rows are met
   with it.

Testbenches
-----------

Link bench run time
   With a 5 ps step limit one link run took more than ten minutes. A 50 ps
   limit, with the simulator's own step control on the edges, gives the same
   error count in about two minutes.

Calibration logic
-----------------

Light during calibration (open)
   The sar bench runs 18 calibrations under light (17 offsets and a reset
   during traffic). Where the light lifts the search result by more than 9.5
   codes, the threshold after the add lies above the 20 uA peak, the check
   never sees a high sample and cal_done rises. The bench counts these as
   undetected_light, 11 of the 18. The fix changes the calibration sequence
   and is listed in the design review table as L1.

First-cut report
----------------

The figures below are those the design review asked of the first cut. They
come from the receiver's ``ac`` bench on the schematic at each corner, at
calibration code 42 with half set and no light (``signoff sim
signoff/photon.toml ac --corner tt,ss_cold,ff_hot``). The capacitances are
summed from the devices' operating-point charges, so the body capacitance of
Rf is not in them. The output figure holds the drain junctions, Mf's source
side, the slicer's first-pair gate and the 15 fF wire estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Inverter trip point, the dark level of tia_out (V)
     - 0.635
     - 0.589
     - 0.683
   * - First pair gate-source voltage (V)
     - 0.440
     - 0.477
     - 0.386
   * - First pair tail voltage (V)
     - 0.196
     - 0.112
     - 0.296
   * - TIA input capacitance with the photodiode (fF)
     - 103.9
     - 99.3
     - 108.6
   * - Feedback capacitance across Rf (fF)
     - 12.5
     - 12.1
     - 12.9
   * - Output capacitance (fF)
     - 24.3
     - 24.4
     - 24.3
   * - Mf share of the dark feedback conductance (%)
     - 4.0
     - 1.7
     - 8.7

At ss_cold the first pair keeps 0.112 V across its tail, more than the 50 mV
planned, because the kit's weak-inversion gate-source voltage is lower than the
plan assumed. The larger drop holds the pair current steadier over the input
common mode (8 to 21 uA a side from 0.50 to 0.66 V at ss_cold, slicer_dc).
