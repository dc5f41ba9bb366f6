ravel-photon datasheet
======================

ravel-photon is a 1.25 Gb/s optical receiver front end in IHP SG13G2, built on
sg13_lv devices at 1.2 V. It takes the photocurrent of an on-chip photodiode
and delivers a logic-level bit, and it sets its own decision threshold at
start-up. An inverter shunt-feedback TIA, whose feedback is an rppd resistor in
parallel with a triode NMOS, drives a slicer against a matched replica stage.
The triode NMOS sets the transimpedance with no light and takes over at large
signals, so a 200 uA input does not saturate the stage. A 6-bit bipolar current
DAC at the replica's input nulls the offset between the two stages with no
light, then places the threshold at half of the nominal 20 uA signal. A
successive-approximation logic block (rx_cal) runs that calibration from a
100 MHz clock.

.. image:: images/rx_core_layout.png
   :width: 100%

The picture shows the drawn core (TIA, replica with its 75 fF dummy, and
slicer), 2147.5 um2. The bias, DAC, gate bias and logic blocks are not drawn.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - Analog supply, 1.14 to 1.26 V
   * - vddd
     - supply
     - Slicer output inverters and logic, same range as vdda
   * - vss
     - ground
     - One ground, which taps the substrate
   * - pd
     - analog in
     - Photodiode anode. The cathode is on vdda, and light pushes current into pd
   * - ibias
     - analog in
     - 10 uA reference current, sunk from the chip's trimmed reference
   * - vg_code[3:0]
     - static in
     - Gate code of the feedback NMOS. Use code 4 at every corner
   * - clk
     - in
     - 100 MHz calibration clock
   * - rst_n
     - in
     - Active-low reset. Calibration starts when it rises
   * - dout
     - out
     - Received bit, high while the photocurrent exceeds the threshold
   * - cal_done
     - out
     - Calibration finished with both checks clean
   * - cal_err
     - out
     - Offset out of range, or light seen during calibration

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - vdda and vddd
     - 1.14 to 1.26 V (vddd follows vdda in every run)
   * - Junction temperature
     - 0 to 85 C
   * - Photodiode
     - 75 fF at the operating bias, cathode on vdda
   * - Photocurrent
     - 0 to 20 uA p-p nominal, up to 200 uA p-p without errors
   * - Data rate
     - 1.25 Gb/s (1.6 Gb/s is met as a stretch figure)
   * - ibias
     - 10 uA
   * - Calibration clock
     - 100 MHz

Performance
-----------

Every figure below comes from one run of ``signoff run signoff/photon.toml``
(``make test``) on a clean clone, which ended SIGNOFF PASS. The corners are tt
(1.20 V, 27 C), ss_cold (ss, 1.14 V, 0 C, resistors and capacitors wcs) and
ff_hot (ff, 1.26 V, 85 C, bcs), and vddd follows vdda. "Extracted core" means
that the TIA, replica and slicer come from the drawn layout with its wiring
capacitance, while the bias, DAC and gate bias blocks and the standard cells
are schematics. The power limit holds at tt only, and the other two corners are
given for reference. The noise is from .noise, because ngspice's devices are
silent in a transient run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Bench
   * - PRBS7 errors, 1.25 Gb/s, 20 uA p-p
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - link20
   * - Eye width at the error counter, 20 uA (UI)
     -
     - 0.969
     - 0.859
     - 0.922
     - extracted core
     - link20
   * - PRBS7 errors, 1.25 Gb/s, 200 uA p-p
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - link200
   * - Eye width at 200 uA (UI)
     -
     - 0.563
     - 0.563
     - 0.484
     - extracted core
     - link200
   * - Recovery after the longest run of ones, 200 uA (ps)
     -
     - 194
     - 343
     - 148
     - extracted core
     - link200
   * - PRBS7 errors, 1.6 Gb/s, 20 uA p-p (stretch)
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - link1g6
   * - Transimpedance at 10 MHz (kohm)
     - at least 2.0
     - 2.857
     - 2.917
     - 2.520
     - extracted core
     - ac
   * - -3 dB bandwidth (MHz)
     - at least 900
     - 2066
     - 1271
     - 2657
     - extracted core
     - ac
   * - Input-referred noise to 1 GHz (uA rms)
     - at most 0.6
     - 0.218
     - 0.235
     - 0.233
     - extracted core
     - noise
   * - TIA loop phase margin (deg)
     - at least 55
     - 69.4
     - 67.0
     - 74.3
     - extracted core
     - loop
   * - Replica loop phase margin (deg)
     - at least 55
     - 72.9
     - 70.8
     - 78.0
     - extracted core
     - loop
   * - Start-up settling after a 1 us ramp (ns)
     - at most 1000
     - 85
     - 114
     - 72
     - extracted core
     - startup
   * - Threshold error, worst of 20 mismatch samples (uA)
     - at most 1.5
     - 0.58
     - 0.84
     - 0.61
     - extracted core
     - threshold
   * - Offset before calibration, 20 samples (uA)
     -
     - -3.5 to 3.5
     - -2.5 to 4.5
     - -6.5 to 3.5
     - extracted core
     - threshold
   * - Power while receiving, both supplies (mW)
     - at most 8 at tt
     - 1.12
     - 0.62
     - 2.22
     - extracted core
     - link20
   * - Calibration done and clean when the data starts
     - 1
     - 1
     - 1
     - 1
     - extracted core
     - link20, link200, link1g6
   * - Model bandwidth against the transistors (%)
     - at most 15
     - 0.96
     - 0.73
     - 1.32
     - model
     - model
   * - PRBS15 vertical eye opening (%, stretch)
     - at least 60
     - 88.7
     - 88.1
     - 86.9
     - model
     - model

The calibration logic passes its testbench (0 failures, 0 unknown outputs
after reset in Icarus) as RTL and as the routed gate-level netlist. Through
the OpenROAD flow on sg13g2_stdcell with a 5% derate at 100 MHz, its worst
setup slack is 6.81 ns (slow Liberty corner), its worst hold slack 0.112 ns
(fast), and the routed block has no DRC or antenna violation.

The crossings of process with the other corners' supply and temperature, and
of the passives against the transistors, are in :doc:`crossings`. Every figure
there meets its limit. The schematic and the extracted core are compared in
:doc:`extracted`.

Calibration
-----------

After rst_n rises, rx_cal releases its logic two clock edges later and tries
each bit of the DAC code from the MSB down, four cycles a bit. It keeps a bit
while the slicer output stays high with no light, because the threshold is
then still below the dark level. The result, the null, leaves the threshold
between -1 and 0 uA. Two checks follow, each after four cycles of settling and
over 16 samples of the slicer output.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Code
     - half
     - Slicer must read
   * - Reset release
     - 2
     - 32
     - 0
     -
   * - Search, six bits
     - 24
     - trial codes from 32
     - 0
     - (decides each bit)
   * - Settle below the null
     - 4
     - null - 2 (0 at the least)
     - 0
     -
   * - Check below the null
     - 16
     - null - 2
     - 0
     - high in every sample
   * - Settle above the dark level
     - 4
     - null + 10
     - 1
     -
   * - Check above the dark level
     - 16
     - null + 10
     - 1
     - low in every sample

The whole sequence takes 66 cycles, 660 ns at 100 MHz. cal_done rises when
both checks are clean. cal_err is set by a low sample below the null (data
light lifted the null), a high sample above the dark level (light present), or
a null of 0 or above 53, where the code saturates. The final threshold lies
between 9.5 and 10.5 uA above the dark level, before mismatch.

You must hold rst_n low for at least 1 us after both supplies are valid, so
that the DAC's bias nodes settle well within 1 mV before the search starts,
and keep the light off during calibration. PRBS light during the search is
flagged by one of the two checks. Constant light cannot be told from an
offset, and it is caught only by the range check. Light that stops right after
the search can still lift the null by up to two codes and pass both checks,
which leaves the threshold up to 2.5 uA high.

.. image:: images/calibration.png

The plot shows the DAC code and the flags of the link bench at tt, on the
extracted core, before the data starts at 760 ns. The search ends at a null of
31, the code steps to 29 for the check below the null and then to 41 with
half set, and cal_done rises at about 715 ns.

The reference current of the benches is ideal. On silicon the reference's trim
tolerance moves the threshold by ten DAC steps times that tolerance.

Curves
------

The curves come from the same sign-off run, drawn by ``doc/plots.py``
(``make datasheet``). The transimpedance and the input-referred noise density
are from the ac and noise benches on the extracted core at each corner. The
20 uA eye is the slicer's input (rep_out minus tia_out) in the link bench at
tt, on the extracted core, folded over two unit intervals. The PRBS15 eye is
the model's slicer input over a whole PRBS15 period with the input-referred
noise added, at tt, drawn as a density of samples. The threshold errors are
the 60 mismatch samples of the threshold bench, on the extracted core.

.. image:: images/transimpedance.png

.. image:: images/noise_density.png

.. image:: images/eye_link20.png

.. image:: images/eye_prbs15_model.png

.. image:: images/threshold_error.png
