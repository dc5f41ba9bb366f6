Design failures
===============

Each failure met while building the receiver is kept here with its cause and
its fix. Figures are from ``signoff sim`` runs on the schematic unless an entry
names the extracted core. A block figure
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

Converter tail out of saturation (open)
   With 5 kohm second-pair loads the converter's tail sat at 0.18 V at
   ss_cold. The 4 kohm loads were meant to lift it to 0.2 V, and the resistor's
   comment said so, but the crossing runs' level bench (slicer_levels, on the
   schematic) shows t3 at 0.128 V at ss_cold, 42.6 mV below its units'
   saturation voltage, so each unit carries 8.2 uA in place of 10 uA, and
   37.7 mV below it at ss_1v14_85c. The comment now gives the operating point.
   The slicer meets its rows there (slicer_prbs at ss_cold: 645 ps delay, no
   errors). t3 is the second pair's output level less the converter's Vgs, and
   it moves by 270 mV from ss_cold (0.13 V) to ff_hot (0.40 V); raising it
   at ss_cold raises the converter's low level at ff_hot, which is already
   above the output inverter's threshold (next entry). A converter whose tail
   does not follow the second pair's level is the fix at the cause.

Converter low level above the output inverter's threshold (open)
   At ff_hot the converter's low level is 0.434 V and the first output
   inverter's NMOS threshold 0.370 V (slicer_levels), so that NMOS carries
   5.4 uA in the dark and holds its output at 99.4% of vddd in place of the
   rail. The inverter still switches cleanly and every row is met. A longer
   NMOS does not raise the threshold in this kit: at 0.3 um and 0.5 um it fell
   to 0.239 V and 0.200 V (scratch runs of slicer_levels at ff_hot), so the
   0.13 um device stays. The fix is the converter's level, as above.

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
   10 um with two fingers on one drain brought it to 30.9 fF at tt and 38.7 fF
   at ss_cold. The 7 um units of the unit-gain fix below bring it to 24.6 fF
   at tt, 22.6 fF at ss_cold and 32.0 fF at ff_hot (dac_dc, code 42 with half
   set), still above the 15 fF aimed for. A common cascode in the output path
   is the next step. Until then the replica's input carries the 75 fF dummy
   plus this capacitance, and the replica's phase margin stays above the
   TIA's at every corner.

Unit gain at ss_cold
   The unit current was 3.4% low at ss_cold (dac_dc gain error -3.40%, against
   -0.65% at tt and +1.11% at ff_hot), so the ten-step add was 10.11 uA
   instead of 10.5 uA. The PMOS diode that makes pb sat at its own Vsg while
   the units sat at the output plus their switch drop, and the NMOS mirror's
   reference and copies sat at ibias and pb. The kit's long devices still move
   about 1.2% per 100 mV of drain voltage. The bias block now takes pb below a
   copy of the steering switch at the same current density, the nb diode
   likewise, and cascodes the reference mirror so that its copies' drains
   follow the reference's. The units are 7 um long in place of 10 um, so that
   they stay off the triode edge at ss_cold (source margin 42 mV before,
   75 mV after). The dac_dc gain error is now +0.58% at tt, -0.06% at ss_cold
   and +1.01% at ff_hot, and dac_dc prints it at both edges of the output
   window. pb settles to 1 mV in 107 ns at ss_cold (470 ns before,
   dac_startup), and the DAC's noise at ss_cold is 0.122 uA rms (0.117 uA
   before, dac_noise). Before the fix, the receiver's threshold error was at
   most 0.81 uA over 60 samples on the schematic; the figure after it, on the
   extracted core, is in the README's table.

Testbenches
-----------

Link bench run time
   With a 5 ps step limit one link run took more than ten minutes. A 50 ps
   limit, with the simulator's own step control on the edges, gives the same
   error count in about two minutes.

Threshold bench run time on the extracted core
   A threshold sample took 176 s on the schematic, and the extracted core's
   125 fingers made the transient benches about 40% slower again. After the
   finger merge (below), a timing run of one sample on a busy machine took
   250 s with the clock running through reset and 124 s with a clock that
   runs only for the first 50 ns (to reset the logic) and from 50 ns before
   reset is released until calibration ends, with the same calibration code
   and threshold (error 0.262 uA both ways). Reset holds every register, so
   the clock edges during reset changed nothing but set the simulator's step. In the sign-off
   run a sample now takes about 70 s, and the receiver's whole sign-off 76
   CPU minutes.

Model bench traps
   Several ngspice and OpenVAF behaviours broke the first model runs, and the
   model bench now works round each. trrandom type 1 is uniform, so the noise
   came out at 1/sqrt(3) of the sigma asked for; type 2 is Gaussian. A
   trrandom source with a delay above zero stayed at zero, and one stopped
   drawing for the rest of the run when a time point landed close to its
   breakpoint, so the bench holds the largest step at 23 ps, off the noise
   grid, and checks the noise source's rms in every tenth of the record. A
   PWL of a whole PRBS15 period made the run time grow with the square of its
   length, so the record is read by an XSPICE filesource. The current of a
   zero-volt branch read as 0 in the compiled model, so the model senses the
   photocurrent through a 1 kohm resistor.

Layout and extraction
---------------------

Extraction hung on a floating pad
   A via2 drawn on a Metal2 pad that no wire reached made Magic's ext2spice
   run without end. The pad was a leftover of an earlier route, and it is
   gone.

Loop bench lost the inverters in the extracted netlist
   The extraction writes each finger as its own device and names source and
   drain by position, so half of the inverter's fingers had drain and source
   swapped against the schematic. The loop bench looked for a device with its
   drain on the output and skipped those fingers, and so broke a loop that was
   still closed through them. It now accepts a finger with drain and source
   either way round, and fails when it finds neither feedback inverter.

Extracted core slower to simulate
   The flat extraction has 125 transistor fingers where the schematic has 23
   devices, and the transient benches ran about 40% longer on it.
   ``layout/merge_fingers.py`` writes the fingers that share all four nets,
   the model and the length back as one device with the summed width and
   junction geometry. The kit scales mismatch with the device's whole area,
   so the merged device keeps its fingers' spread.

Circuit fault no longer reached the simulation
   The planted fault that shortens Rf patched only the TIA's schematic. Once
   the benches simulated the extracted core, signoff refused the run, because
   the extraction no longer matched the schematic, and the fault went
   uncaught. The patch now makes the same slip in the layout script's strip
   length as well, and its build redraws and extracts the core, so the short
   Rf reaches the extracted netlist and the transimpedance row catches it.

Calibration logic
-----------------

Light during calibration
   The sar bench runs 18 calibrations under light (17 offsets and a reset
   during traffic). Where the light lifted the search result by more than 9.5
   codes, the threshold after the add lay above the 20 uA peak, the check
   never saw a high sample and cal_done rose. The bench counted these as
   undetected_light, 11 of the 18. A second check below the null (design
   review, R12) now catches every one of them (undetected_light 0), and the
   sequence takes 64 cycles in place of 44.

Reset release not synchronised
   rx_cal took rst_n straight to the asynchronous resets of its registers.
   rst_n comes from a pin with no timing to clk, so a release near a clock
   edge could leave some registers in reset for one more cycle than others.
   The flow could only hold the release to the port's input budget. A
   two-register synchroniser now asserts reset at once and releases the
   logic two clock edges after rst_n rises, and the sequence takes 66 cycles.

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
