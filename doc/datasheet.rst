ravel-photon datasheet
======================

ravel-photon is a 1.25 Gb/s optical receiver front end in IHP SG13G2, built on
sg13_lv devices at 1.2 V. It takes the photocurrent of an on-chip photodiode
and delivers a logic-level bit, and it sets its own decision threshold at
start-up. An inverter shunt-feedback TIA, whose feedback is an rppd resistor in
parallel with a triode NMOS, drives a slicer against a matched replica stage.
The triode NMOS sets the transimpedance with no light and takes over at large
signals, so a 200 uA input does not saturate the stage. The slicer's first
pair is followed by a limiting amplifier of three resistively loaded NMOS
pairs and a converter whose levels do not follow its tail, which carry the
receiver from 12 uA to 1 mA p-p and to 2.5 Gb/s. A 6-bit bipolar current DAC
at the replica's input nulls the offset between the two stages, amplifier
included, with no light, then places the threshold at half of the nominal
20 uA signal. A successive-approximation logic block (rx_cal) runs that
calibration from a 100 MHz clock and reads the slicer through the capture
flop.

Layout
------

Every analog block is drawn and signed off on its own, and every receiver
figure below simulates all four from their extracted layouts. The logic is
placed and routed by the OpenROAD flow (below).

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Area (um2)
   * - rx_core
     - TIA, replica with its 49 fF dummy, slicer with its amplifier
     - 2870.7
   * - cal_dac
     - 65 unit sources in a dummy ring, switches, output cascodes, sink, code buffers
     - 4470.9
   * - bias
     - reference mirror, unit branches for pb, nb and the tails, cascode gate, four MIM filters
     - 8340.7
   * - gate_bias
     - foot, rppd tap string, transmission-gate tree, MIM filter
     - 1915.7

.. image:: images/rx_core_layout.png
   :width: 100%

.. image:: images/cal_dac_layout.png
   :width: 60%

.. image:: images/bias_layout.png
   :width: 60%

.. image:: images/gate_bias_layout.png
   :width: 60%

The pictures show, in order, rx_core, cal_dac, bias and gate_bias, each at its
own scale. The README, section "Layout", says how each block is arranged.

Pins
----

The pin table is in the README, section "Pins". Use gate code 4 at every
corner and at every rate from 1.25 to 2.5 Gb/s: no rate mode is needed.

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
     - 20 uA p-p nominal, with the light off for a zero; 12 uA to 1 mA p-p
       without errors, also with the light off for a zero
   * - Data rate
     - 1.25 Gb/s; 1.6 and 2.5 Gb/s without errors, same gate code and calibration
   * - ibias
     - 10 uA
   * - Calibration clock
     - 100 MHz

Performance
-----------

Every figure in the first two tables comes from one run of ``signoff run
signoff/photon.toml`` in ``make test``, run by ``.ci/run`` on a clean clone of
commit e69cf7f with an empty HOME on 2026-12-24. The corners are tt (1.20 V,
27 C), ss_cold (ss, 1.14 V, 0 C, resistors and capacitors wcs) and ff_hot
(ff, 1.26 V, 85 C, bcs), and vddd follows vdda. "Extracted blocks" means that
rx_core, cal_dac, bias and gate_bias come from their drawn layouts with their
wiring capacitance, while the standard cells and the wire estimates between
the blocks are schematic. The power limit holds at tt only, and the other two corners
are given for reference. The noise is from .noise, because ngspice's devices
are silent in a transient run.

The specification's rows:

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
     - extracted blocks
     - link20
   * - Eye width at the error counter, 20 uA (UI)
     -
     - 0.953
     - 0.953
     - 0.969
     - extracted blocks
     - link20
   * - PRBS7 errors, 1.25 Gb/s, 200 uA p-p
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
     - link200
   * - Eye width at 200 uA (UI)
     -
     - 0.703
     - 0.609
     - 0.672
     - extracted blocks
     - link200
   * - Recovery after the longest run of ones, 200 uA (ps)
     -
     - 191
     - 342
     - 146
     - extracted blocks
     - link200
   * - PRBS7 errors, 1.6 Gb/s, 20 uA p-p (stretch)
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
     - link1g6
   * - Eye width at 1.6 Gb/s (UI)
     -
     - 0.953
     - 0.938
     - 0.969
     - extracted blocks
     - link1g6
   * - Transimpedance at 10 MHz (kohm)
     - at least 2.0
     - 2.857
     - 2.917
     - 2.521
     - extracted blocks
     - ac
   * - -3 dB bandwidth (MHz)
     - at least 900
     - 2082
     - 1279
     - 2692
     - extracted blocks
     - ac
   * - Input-referred noise to 1 GHz (uA rms)
     - at most 0.6
     - 0.210
     - 0.228
     - 0.225
     - extracted blocks
     - noise
   * - TIA loop phase margin (deg)
     - at least 55
     - 69.2
     - 66.8
     - 74.0
     - extracted blocks
     - loop
   * - Replica loop phase margin (deg)
     - at least 55
     - 71.1
     - 69.4
     - 75.4
     - extracted blocks
     - loop
   * - Start-up settling after a 1 us ramp (ns)
     - at most 1000
     - 86
     - 116
     - 73
     - extracted blocks
     - startup
   * - Threshold error, worst of 20 mismatch samples, each calibrated at its
       corner (uA)
     - at most 1.5
     - 0.91
     - 1.08
     - 0.86
     - extracted blocks
     - threshold
   * - Offset before calibration, 20 samples, measured (uA)
     -
     - -2.4 to 2.0
     - -1.6 to 1.9
     - -4.1 to 2.3
     - extracted blocks
     - threshold
   * - Power while receiving, both supplies, 20 uA (mW)
     - at most 8 at tt
     - 1.39
     - 0.85
     - 2.56
     - extracted blocks
     - link20
   * - Calibration code after calibration (null + 10, half set)
     -
     - 42
     - 41
     - 43
     - extracted blocks
     - link20
   * - Calibration done and clean when the data starts
     - 1
     - 1
     - 1
     - 1
     - extracted blocks
     - all six link benches
   * - Model bandwidth against the extracted transistors (%)
     - at most 15
     - 2.60
     - 2.22
     - 6.90
     - model
     - model
   * - PRBS15 vertical eye about the threshold, 1.5 uA error applied (%, stretch)
     - at least 60
     - 73.4
     - 72.6
     - 72.1
     - model
     - model
   * - Errors at the model's output, PRBS15
     -
     - 0
     - 0
     - 0
     - model
     - model

The offset before calibration is the photocurrent that balances tia_out and
rep_out at code 32 with half low, found by simulation in each mismatch
sample. The model's PRBS15 eye is measured about the decision threshold with
1.5 uA of threshold error applied as an offset at every corner, which is the
specification's limit and above the worst error of each corner's samples
(0.91, 1.08 and 0.86 uA); errors are counted at the model's output.

The project's own rows (``signoff/photon.toml``, not among the
specification's limits), with the limiting amplifier and the input loads:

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
   * - PRBS7 errors, 1.25 Gb/s, 12 uA p-p (noise-free margin check)
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
     - link12
   * - Eye width at 12 uA (UI)
     -
     - 0.547
     - 0.516
     - 0.547
     - extracted blocks
     - link12
   * - PRBS7 errors, 1.25 Gb/s, 1 mA p-p (overload)
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
     - link1m
   * - Eye width at 1 mA (UI)
     -
     - 0.594
     - 0.391
     - 0.625
     - extracted blocks
     - link1m
   * - Recovery after the longest run of ones, 1 mA (ps)
     -
     - 267
     - 505
     - 180
     - extracted blocks
     - link1m
   * - Power while receiving at 1 mA, both supplies (mW)
     -
     - 1.87
     - 1.41
     - 2.81
     - extracted blocks
     - link1m
   * - PRBS7 errors, 2.5 Gb/s, 20 uA p-p, gate code 4 (rate)
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
     - link2g5
   * - Eye width at 2.5 Gb/s (UI)
     -
     - 0.922
     - 0.844
     - 0.953
     - extracted blocks
     - link2g5
   * - Power while receiving at 2.5 Gb/s (mW)
     -
     - 1.46
     - 0.91
     - 2.63
     - extracted blocks
     - link2g5
   * - Calibration done and clean, 12 uA, 1 mA and 2.5 Gb/s
     - 1
     - 1
     - 1
     - 1
     - extracted blocks
     - link12, link1m, link2g5
   * - Sensitivity at a bit error ratio of 1e-12, estimate (uA p-p)
     -
     - 12.4
     - 12.7
     - 12.4
     - estimate
     - threshold, noise
   * - Amplifier gain, slicer input to converter input (dB)
     - at least 20
     - 21.4
     - 21.4
     - **19.3, missed**
     - extracted blocks
     - post_amp
   * - First pair gain alone
     -
     - 1.95
     - 1.46
     - 2.20
     - extracted blocks
     - post_amp
   * - Amplifier -3 dB bandwidth (GHz)
     - at least 1.5 at ss_cold
     - 1.22
     - **1.08, missed**
     - 1.39
     - extracted blocks
     - post_amp
   * - Converter input at full limiting, light and dark side (mV)
     -
     - +431, -429
     - +422, -446
     - +377, -354
     - extracted blocks
     - post_amp
   * - Amplifier offset referred to the photocurrent, 3 sigma over 20 samples (uA)
     - at most 3 at tt
     - **6.88, missed** (samples -3.7 to 3.9)
     -
     -
     - extracted blocks
     - post_amp
   * - Load on pd outside the TIA stage (fF)
     -
     - 102.4
     - 100.9
     - 105.2
     - extracted blocks
     - input_load
   * - Load on rep_in outside the replica stage (fF)
     -
     - 102.3
     - 106.0
     - 98.9
     - extracted blocks
     - input_load
   * - Replica input load against the photodiode side (%)
     - -5 to 5 at tt
     - -0.07
     - +5.07
     - -6.05
     - extracted blocks
     - input_load
   * - DAC load on rep_in at the receiver's operating point (fF)
     - at most 15
     - **21.6, missed**
     - **20.5, missed**
     - **22.9, missed**
     - extracted blocks
     - input_load

The four missed rows (the amplifier's gain, bandwidth and offset, and the
DAC's load on rep_in) stay in signoff/pending, each with three recorded
attempts in :doc:`failures`. The amplifier's offset is nulled by the
calibration with the rest; the threshold error rows above include it. The
49 fF dummy on rep_in is sized so that the replica's input load matches the
photodiode side's at tt with the DAC as drawn.

The sensitivity at a bit error ratio of 1e-12 is an estimate, not a
simulation: the threshold (10 uA), plus the corner's worst calibrated
threshold error, plus 7.03 times the input-referred noise. It takes settled
levels, so it leaves out the eye closure from intersymbol interference, and
the noise is referred at the first pair's outputs, so it leaves out the three
amplifier stages after it. This estimate, 12.4 to 12.7 uA p-p, is the
sensitivity of fixed mode. The link12 bench has no noise, so it is a margin
check rather than a measurement of sensitivity: it shows the settled eye still
open at 12 uA at every corner. Servo mode, which has its own estimate, is not
built yet.

The slicer's currents and its decision delay come from the block bench
decision_delay on the schematic, with an ideal 10 uA reference on ntail, the
flip-flop and output buffer on a supply of their own, and a 50 mV p-p
PRBS7 input (``signoff sim benches/blocks/blocks.toml decision_delay --corner
tt,ss_cold,ff_hot``, with the bench as committed after 7fb7cba). The budgets
hold at tt. The whole receiver draws 1.39 mW at tt (link20 above), within
the 1.5 mW budgeted.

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
   * - Delay, amplifier output to slicer output, rising / falling (ps)
     - at most 200 at ss_cold
     - 164 / 182
     - 191 / 187
     - 143 / 198
     - schematic
     - decision_delay
   * - First pair current (uA)
     -
     - 39.8
     - 24.6
     - 61.8
     - schematic
     - decision_delay
   * - Amplifier stages' current (uA)
     - at most 300 at tt
     - 292.9
     - 272.9
     - 312.3
     - schematic
     - decision_delay
   * - Converter and output inverter current, over PRBS7 data (uA)
     - at most 200 at tt
     - 187.8
     - 156.3
     - 233.9
     - schematic
     - decision_delay

The converter's levels and their margins to its tail's saturation and to the
output inverter's thresholds, at every corner and crossing, are in
:doc:`failures`, section "Slicer".

The calibration logic, with its loss-of-signal mode, passes its testbench (0
failures, 0 unknown outputs after reset in Icarus) as RTL and as the routed
gate-level netlist. Through the OpenROAD flow on sg13g2_stdcell with a 5%
derate at 100 MHz, its worst setup slack is 4.91 ns (slow Liberty corner),
its worst hold slack 0.114 ns (fast), and the routed block (4777 um2 of cells
in a 91.2 by 90.7 um core) has no DRC or antenna violation. These figures come
from ``python3 flow/bench.py`` run alone on commit ca852c1.

The crossings of process with the other corners' supply and temperature, and
of the passives against the transistors, are in :doc:`crossings`. The
schematic and the extracted blocks are compared in :doc:`extracted`.

Calibration DAC
---------------

Each bit of the DAC reaches rep_in through a PMOS cascode of its own, at one
current density for every bit, so the units' drains sit at one voltage at
every code. The extracted figures come from ``signoff run
signoff/cal_dac.toml`` in the same CI run (the drawn DAC on the bias
schematic, an ideal 10 uA reference, out held at 0.6 V). The schematic
figures come from ``signoff sim benches/blocks/blocks.toml dac_dc dac_step
dac_startup dac_noise --corner tt,ss_cold,ff_hot`` on commit 17f55d6, with
the bench's reference of 10.07 uA and out at 0.6 V, except dac_step, whose
load is the replica stage with its dummy and wire estimate and whose figures
come from the same command on commit 0e51c47. A margin is the drain
voltage above the model's saturation voltage.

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
   * - Ten-step add against 10.5 uA, unit gain error (%)
     - -1 to 1
     - 0.41
     - 0.06
     - 0.71
     - extracted DAC
     - dac_gain
   * - Output capacitance at code 42 with half (fF)
     -
     - 18.3
     - 19.3
     - 17.3
     - extracted DAC
     - dac_gain
   * - Unit gain error against the bench's reference (%)
     -
     - 0.21
     - -0.33
     - 0.68
     - schematic
     - dac_dc
   * - Least unit margin at code 63 with half (mV)
     - at least 50 at ss_cold
     - 83
     - 57
     - 86
     - schematic
     - dac_dc
   * - Least cascode margin at code 63 with half (mV)
     -
     - 66
     - 32
     - 94
     - schematic
     - dac_dc
   * - Largest steering switch drop (mV)
     - at most 50
     - 18
     - 24
     - 13
     - schematic
     - dac_dc
   * - Step settling to 0.1 uA, replica stage as load (ns)
     -
     - 8.7
     - 6.5
     - 10.8
     - schematic
     - dac_step
   * - Step error 20 ns after the code changes (uA)
     -
     - 0.015
     - 0.012
     - 0.012
     - schematic
     - dac_step
   * - pb within 1 mV after the supply ramp (ns)
     -
     - 99
     - 95
     - 107
     - schematic
     - dac_startup
   * - DAC output noise at code 42 with half, 1 kHz to 1 GHz (uA rms)
     -
     - 0.128
     - 0.123
     - 0.135
     - schematic
     - dac_noise

The DAC's load on rep_in at the receiver's operating point, the project's row
dac_output_load (at most 15 fF), is in the table of the project's own rows
and is missed.

Calibration
-----------

The calibration sequence, its steps and its limits are in the README, section
"Calibration". It takes 66 cycles, 660 ns at 100 MHz, and needs rst_n held
low for at least 1 us after both supplies are valid and the light off.

.. image:: images/calibration.png

The plot shows the DAC code and the flags of the link bench at tt, on the
extracted blocks, before the data starts at 760 ns. The search ends at a null of
32, the code steps to 30 for the check below the null and then to 42 with
half set, and cal_done rises at about 716 ns.

Loss of signal
--------------

With los_en high, the receiver reports loss of signal on los and raises its
threshold by two DAC codes while los is high. The mode, its window rule and a
timing diagram are in the README, section "Loss of signal", and the pins in
its section "Pins". With los_en low, los stays low and the receiver is the one
that every other figure of this datasheet describes.

The figures below come from ``signoff sim signoff/photon.toml los
threshold_los --corner tt,ss_cold,ff_hot`` on commit ca852c1, on the extracted
blocks, without mismatch samples. The deassert level is the threshold while
los is high, and the assert level the data threshold after los has fallen,
both the midpoints of an up and a down ramp. The times are from the los bench:
13 uA PRBS7 at 1.25 Gb/s arrives 44 ns after calibration ends and stops after
eight PRBS7 periods.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Deassert level (uA)
     - 11.0 to 13.0
     - 12.03
     - 11.69
     - 12.05
     - threshold_los
   * - Assert level (uA)
     -
     - 10.04
     - 9.69
     - 10.06
     - threshold_los
   * - Hysteresis, electrical (dB)
     -
     - 1.57
     - 1.63
     - 1.57
     - threshold_los
   * - Hysteresis, optical (dB)
     -
     - 0.79
     - 0.81
     - 0.78
     - threshold_los
   * - Deassert time, 13 uA light to los falling (ns)
     - at most 1500
     - 596
     - 596
     - 596
     - los
   * - Assert time, loss of the light to los rising (ns)
     - at most 1500
     - 1063
     - 1063
     - 1063
     - los
   * - PRBS7 errors after los falls, 254 bits at 13 uA
     - 0
     - 0
     - 0
     - 0
     - los
   * - Eye width at the error counter, 13 uA (UI)
     -
     - 0.672
     - 0.625
     - 0.672
     - los

The hysteresis in dB is 20 log10 of the ratio of the two levels for the
electrical figure and 10 log10 for the optical one, since the photocurrent is
proportional to the optical power. Either time is at most two windows of 64
clock cycles plus the synchroniser, about 1.3 us at 100 MHz, wherever the light
starts or stops within a window. Light above the deassert level is received
from the first window after it arrives, and light between the two levels
leaves los as it is.

With mismatch, the deassert level is wider than the nominal figures show.
``make los-samples`` ran threshold_los with 20 mismatch samples at each corner,
outside CI, on the benches of commit ca852c1:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, 20 samples
     - tt
     - ss_cold
     - ff_hot
   * - Deassert level (uA)
     - 11.05 to 12.99
     - 11.04 to 13.30
     - 11.12 to 12.95
   * - Assert level (uA)
     - 9.09 to 10.91
     - 9.17 to 11.09
     - 9.21 to 10.86

One sample of the 60 (ss_cold, sample 17) deasserts above 13.0 uA, at
13.30 uA, so 13 uA light is not certain to drop los on every die. Its data
threshold sits at the threshold bench's worst calibrated error, 1.08 uA high,
and its two codes add 2.22 uA.

.. image:: images/loss_of_signal.png

The plot shows the los bench at tt on the extracted blocks: the calibration
with the code ending at 44 (the null plus 12) and los high, the 13 uA light
from 760 ns, los falling at 1356 ns with the code back at 42, and los rising
again at 2636 ns, 1063 ns after the light's loss. dout follows the data
throughout the light, since 13 uA lies above both levels.

Servo mode
----------

Servo mode is not yet available, so hold servo_en low. Only rx_cal's part of
it is built (README, section "Servo mode (logic only)"): with servo_en high
the calibration ends at the null plus 3 codes with servo_run high, which will
start a DC servo that centres the threshold on the received signal. The servo
itself is not yet in the receiver, so no figure of this datasheet comes from
servo mode.

Curves
------

The curves come from the same sign-off run, drawn by ``doc/plots.py``
(``make datasheet``). The transimpedance and the input-referred noise density
are from the ac and noise benches on the extracted blocks at each corner. The
20 uA eye is the slicer's input (rep_out minus tia_out) in the link bench at
tt, and the 12 uA eye the same at ss_cold, both on the extracted blocks, folded
over two unit intervals. The PRBS15 eye is the model's slicer input over a
whole PRBS15 period with the input-referred noise added, at tt, drawn as a
density of samples. The threshold errors are the 60 mismatch samples of the
threshold bench, on the extracted blocks.

.. image:: images/transimpedance.png

.. image:: images/noise_density.png

.. image:: images/eye_link20.png

.. image:: images/eye_link12.png

.. image:: images/eye_prbs15_model.png

.. image:: images/threshold_error.png
