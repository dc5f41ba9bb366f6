Schematic against extracted blocks
==================================

The receiver benches of ``signoff/photon.toml`` simulate all four analog
blocks from their layouts: ``make layout`` draws ``build/gds/BLOCK.gds`` with
``layout/BLOCK.py`` for rx_core, cal_dac, bias and gate_bias, ``signoff
extract`` extracts each with wiring capacitance only (``parasitics = "c"``),
and ``layout/merge_fingers.py`` writes the transistors that share all four
nets back as one device. The standard cells and the wire estimates between
the blocks in rx_analog stay schematic, so signoff's row table says "on the
schematic" for these rows.

The core
--------

The first table sets the schematic core against the extracted core at each
corner, with the other blocks as schematics. The extracted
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

The bias, DAC and gate bias blocks
----------------------------------

The second table sets the three blocks as schematics against the three blocks
as drawn, with the extracted core in both. The drawn columns come from the
clean-clone CI run of commit e69cf7f (``signoff run signoff/photon.toml`` in
``make test``). The schematic columns come from ``signoff sim`` on a copy of
``signoff/photon.toml`` without the three blocks' layout keys, with the
benches ac, noise, loop, link20, post_amp, input_load and startup at the three
corners, on the circuits of commit 3623310, which are those of e69cf7f.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt drawn
     - ss_cold schematic
     - ss_cold drawn
     - ff_hot schematic
     - ff_hot drawn
   * - -3 dB bandwidth (MHz)
     - 2089
     - 2082
     - 1283
     - 1279
     - 2700
     - 2692
   * - Peaking (dB)
     - 0.47
     - 0.47
     - 0.48
     - 0.48
     - 0.16
     - 0.16
   * - Input-referred noise to 1 GHz (uA rms)
     - 0.214
     - 0.210
     - 0.231
     - 0.228
     - 0.229
     - 0.225
   * - TIA loop phase margin (deg)
     - 69.2
     - 69.2
     - 66.8
     - 66.8
     - 74.0
     - 74.0
   * - Replica loop phase margin (deg)
     - 71.0
     - 71.1
     - 68.9
     - 69.4
     - 75.5
     - 75.4
   * - Replica loop unity-gain frequency (MHz)
     - 1412
     - 1388
     - 857
     - 840
     - 1879
     - 1847
   * - DAC load on rep_in (fF)
     - 13.6
     - 21.6
     - 12.4
     - 20.5
     - 15.0
     - 22.9
   * - Load on rep_in outside the replica stage (fF)
     - 94.3
     - 102.3
     - 97.9
     - 106.0
     - 91.0
     - 98.9
   * - rep_in's load against pd's (%)
     - -7.8
     - -0.1
     - -3.0
     - +5.1
     - -13.6
     - -6.1
   * - Start-up settling (ns)
     - 85.3
     - 86.4
     - 114.4
     - 116.5
     - 72.2
     - 72.9
   * - Link eye at 1.25 Gb/s, 20 uA, PRBS7 (UI)
     - 0.953
     - 0.953
     - 0.953
     - 0.953
     - 0.969
     - 0.969

The transimpedance (2.857, 2.917 and 2.521 kohm), the amplifier's gain and
bandwidth and the link20 error count (0) are the same in both. The drawn DAC
adds about 8 fF on rep_in, most of it the wiring behind its cascodes (the
source buses of bits 4 and 5 carry 39 fF each, a tenth of which reaches out,
:doc:`failures`, "Output capacitance"), and the dummy is sized for the drawn
DAC, so the loads match at tt only with the blocks drawn. Start-up settles 1
to 2 ns later with the blocks drawn.

Extracted wiring capacitance
----------------------------

``make layout`` prints the wiring capacitance that the extraction puts on the
signal nets of each block (``layout/net_caps.py`` on
``build/extracted/BLOCK.spice``; the figures below are its printout in the
clean-clone CI run of commit e69cf7f). Device capacitances (junctions, gate overlap, the MIM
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
     - 22.0
     - 4.9
     - 17.1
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

tia_out carries 4.7 fF more than rep_out and rep_in 5.6 fF more than pd;
which wire segments make up these differences has not been broken down. Their
effect on the matched pair is small: the replica's phase margin exceeds the
TIA's by 1.4 to 2.6 degrees with every block drawn (loop, above). The whole
load on each input, photodiode, dummy and DAC included, is reported by the
input_load bench at every corner: 100.9 to 105.2 fF on pd and 98.9 to
106.0 fF on rep_in, -6.1 to +5.1% against pd, and -0.07% at tt, where the
49 fF dummy is sized.

The other blocks' nets, in the same printout (the whole wiring of each block
is the pex figure of its sign-off: 273.6 fF in cal_dac, 302.0 fF in bias and
133.6 fF in gate_bias):

.. list-table::
   :header-rows: 1

   * - Block and net
     - Total (fF)
     - To vss (fF)
     - To other nets (fF)
   * - cal_dac out
     - 5.2
     - 1.1
     - 4.2
   * - cal_dac source4 (bit 4 bus)
     - 39.1
     - 1.0
     - 38.2
   * - cal_dac source5 (bit 5 bus)
     - 38.5
     - 2.7
     - 35.9
   * - cal_dac pb
     - 120.9
     - 0.4
     - 120.6
   * - cal_dac pc
     - 2.9
     - 0.1
     - 2.8
   * - cal_dac nb
     - 3.1
     - 2.8
     - 0.3
   * - bias pb
     - 90.2
     - 11.3
     - 78.9
   * - bias nb
     - 19.7
     - 9.1
     - 10.6
   * - bias pc
     - 18.3
     - 5.5
     - 12.8
   * - bias ntail
     - 53.3
     - 8.6
     - 44.7
   * - bias ibias
     - 38.1
     - 29.0
     - 9.1
   * - gate_bias vg
     - 5.8
     - 4.9
     - 0.9
   * - gate_bias foot
     - 7.7
     - 1.8
     - 5.9
   * - gate_bias tap0
     - 11.0
     - 4.6
     - 6.3

Most of pb's wiring in both blocks couples to nets other than vss; which
nets has not been broken down. The DAC's out carries 5.2 fF of wiring of its
own, and the source buses behind the cascodes add the rest of what the drawn
DAC puts on rep_in.
