Schematic against extracted core
================================

The receiver benches of ``signoff/photon.toml`` simulate rx_core (TIA, replica
with its dummy capacitor, slicer) from its layout: ``make layout`` draws
``build/gds/rx_core.gds`` with ``layout/rx_core.py``, ``signoff extract``
extracts it with wiring capacitance only (``parasitics = "c"``), and
``layout/merge_fingers.py`` writes each device's parallel fingers back as one
device. The bias, DAC and gate bias blocks and the standard cells stay
schematics in every bench, so signoff's row table says "on the schematic" for
these rows; the core in them is the extracted one.

The table sets the two against each other at each corner. The extracted
columns come from the clean-clone CI run of commit 7fb7cba (``signoff run
signoff/photon.toml`` in ``make test``; the CI run of commit af17588, with
the link benches' step limit at 1 ns in place of 50 ps, gave the same
link20 eyes and the same figures in these rows); the schematic columns from
``signoff sim signoff/photon.toml ac noise loop link20 post_amp input_load
--corner tt,ss_cold,ff_hot --schematic --samples 0`` on the same commit. The
noise bench finds the slicer's first-pair outputs in either netlist. The
schematic carries no wire estimate on the stage outputs; its figures are the
bare devices. ``signoff run`` in CI prints the extracted rows again at every
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - Transimpedance at 10 MHz (kohm)
     - 2.857
     - 2.857
     - 2.917
     - 2.917
     - 2.521
     - 2.520
   * - -3 dB bandwidth (MHz)
     - 2248
     - 2028
     - 1536
     - 1254
     - 2657
     - 2608
   * - Peaking (dB)
     - 0.001
     - 0.51
     - 0.000
     - 0.50
     - 0.001
     - 0.21
   * - Input-referred noise to 1 GHz (uA rms)
     - 0.210
     - 0.216
     - 0.224
     - 0.232
     - 0.228
     - 0.232
   * - TIA loop phase margin (deg)
     - 74.8
     - 69.4
     - 71.9
     - 67.0
     - 78.9
     - 74.2
   * - Replica loop phase margin (deg)
     - 77.4
     - 72.6
     - 75.1
     - 70.6
     - 81.9
     - 77.7
   * - Link eye at 1.25 Gb/s, 20 uA, PRBS7 (UI)
     - 0.969
     - 0.969
     - 0.953
     - 0.953
     - 0.984
     - 0.984
   * - Link errors at 1.25 Gb/s, 20 uA, PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Amplifier gain, slicer input to converter input (dB)
     - 21.04
     - 21.04
     - 21.01
     - 21.01
     - 18.87
     - 18.87
   * - Amplifier -3 dB bandwidth (GHz)
     - 1.77
     - 1.22
     - 1.57
     - 1.08
     - 2.02
     - 1.40

The wiring takes about a fifth of the TIA's bandwidth at ss_cold (1536 to
1254 MHz), 4.2 to 5.4 degrees of each phase margin, and adds 0.2 to 0.5 dB of
peaking; it leaves the transimpedance and the 20 uA link eye unchanged. In
the limiting amplifier it takes about a third of the bandwidth (1.57 to
1.08 GHz at ss_cold), because each amplifier node carries only about 7 fF of
device capacitance (:doc:`failures`, "Limiting amplifier bandwidth on the
extracted core"). The amplifier's gain is the same in both.

Extracted wiring capacitance
----------------------------

``make layout`` prints the wiring capacitance that the extraction puts on the
signal nets of the core (``layout/net_caps.py`` on
``build/extracted/rx_core.spice``; the figures below are its printout in the
same CI run). Device capacitances (junctions, gate overlap, the 75 fF MIM
dummy) are in the models and not in these sums. The slicer's nets are the
first pair's outputs (n1p, n1m), the amplifier stages' outputs (a1p to limm)
and the converter's output (conv).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
     - To other nets (fF)
   * - tia_out
     - 27.3
     - 5.1
     - 22.3
   * - rep_out
     - 22.6
     - 5.1
     - 17.5
   * - pd
     - 16.4
     - 4.2
     - 12.1
   * - rep_in
     - 22.3
     - 5.1
     - 17.2
   * - xslicer_n1p
     - 3.8
     - 1.2
     - 2.6
   * - xslicer_n1m
     - 4.2
     - 1.9
     - 2.4
   * - xslicer_a1p
     - 2.6
     - 0.9
     - 1.7
   * - xslicer_a1m
     - 3.1
     - 1.3
     - 1.8
   * - xslicer_a2p
     - 2.4
     - 1.0
     - 1.4
   * - xslicer_a2m
     - 2.4
     - 0.8
     - 1.6
   * - xslicer_limp
     - 2.9
     - 0.9
     - 2.0
   * - xslicer_limm
     - 2.5
     - 0.9
     - 1.6
   * - xslicer_conv
     - 3.5
     - 1.7
     - 1.8

tia_out carries 4.7 fF more than rep_out and rep_in 5.9 fF more than pd;
which wire segments make up these differences has not been broken down. Their
effect on the matched pair is small: the replica's phase margin exceeds the
TIA's by 2.6 to 3.2 degrees on the schematic and by 3.2 to 3.6 degrees on the
extracted core (loop, above). The whole load on each input, photodiode,
dummy and DAC included, is reported by the input_load bench at every corner:
100.9 to 105.2 fF on pd and 137.6 to 142.7 fF on rep_in on the extracted
core, 35 to 36% more on the replica's side.
