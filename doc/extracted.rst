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

The table sets the two against each other at each corner. Both columns come
from ``signoff sim`` runs of the same decks on the same commit:

- extracted core: ``signoff sim signoff/photon.toml ac noise loop link20
  --corner CORNER``;
- schematic: the same command with ``--schematic``. The noise deck names the
  slicer's first-pair outputs by their flat extracted names
  (``xrx.xcore.xslicer_n1p``), so its schematic figure comes from a scratch
  copy of the deck with the hierarchical names (``xrx.xcore.xslicer.n1p``) and
  nothing else changed.

The schematic no longer carries the wire estimates of the first cut (15 fF on
each stage output); its figures are the bare devices. ``signoff run`` in CI
prints the extracted rows again at every corner.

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
     - 2.521
   * - -3 dB bandwidth (MHz)
     - 2293
     - 2066
     - 1563
     - 1271
     - 2686
     - 2657
   * - Peaking (dB)
     - 0.001
     - 0.46
     - 0.000
     - 0.46
     - 0.001
     - 0.18
   * - Input-referred noise to 1 GHz (uA rms)
     - 0.211
     - 0.218
     - 0.227
     - 0.235
     - 0.229
     - 0.233
   * - TIA loop phase margin (deg)
     - 75.2
     - 69.4
     - 72.3
     - 67.0
     - 79.3
     - 74.3
   * - Replica loop phase margin (deg)
     - 78.1
     - 72.9
     - 75.6
     - 70.8
     - 82.6
     - 78.0
   * - Link eye at 1.25 Gb/s, 20 uA, PRBS7 (UI)
     - 0.969
     - 0.969
     - 0.891
     - 0.859
     - 0.938
     - 0.922
   * - Link errors at 1.25 Gb/s, 20 uA, PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The wiring takes about a fifth of the bandwidth at ss_cold (1563 to 1271 MHz),
4.6 to 5.8 degrees of each phase margin and adds 0.2 to 0.5 dB of peaking, and leaves
the transimpedance unchanged.
The margins to the specification's limits (900 MHz, 55 degrees, 0.6 uA rms,
no errors) stay wide at every corner.

Extracted wiring capacitance
----------------------------

``make layout`` prints the wiring capacitance that the extraction puts on the
four signal nets of the matched pair (``layout/net_caps.py`` on
``build/extracted/rx_core.spice``). Device capacitances (junctions, gate
overlap, the 75 fF MIM dummy) are in the models and not in these sums.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
     - To other nets (fF)
   * - tia_out
     - 27.4
     - 5.1
     - 22.3
   * - rep_out
     - 22.7
     - 5.1
     - 17.6
   * - pd
     - 16.4
     - 4.2
     - 12.1
   * - rep_in
     - 22.3
     - 5.1
     - 17.2

tia_out carries 4.7 fF more than rep_out and rep_in 5.9 fF more than pd;
which wire segments make up these differences has not been broken down. Their
effect on the matched pair is small: the replica's phase margin exceeds the
TIA's by 2.9 to 3.3 degrees on the schematic and by 3.5 to 3.7 degrees on the
extracted core (loop, above), a change of at most 0.6 degrees.
