# ravel-photon

ravel-photon is a 1.25 Gb/s optical receiver front end for a short-reach optical link, built in IHP SG13G2 on sg13_lv devices at 1.2 V. It turns the photocurrent of an on-chip photodiode into a logic-level bit, and it sets its own decision threshold at start-up. An inverter shunt-feedback TIA, whose feedback is an rppd resistor in parallel with a triode NMOS, drives a slicer against a matched replica stage. A 6-bit bipolar current DAC at the replica's input nulls the offset between the two with no light and then moves the threshold to half of the nominal 20 uA signal. A SystemVerilog successive-approximation search runs that calibration.

```
      vg_code[3:0]                                       clk  rst_n
           |                                               |     |
     +-----v-----+ vg                                  +---v-----v---+
     | gate_bias |--+-----------+                      |   rx_cal    |--> cal_done
     +-----------+  |           |                      |  SAR logic  |--> cal_err
                    |           |                      +--^-------+--+
vdda                |           |                         | cmp   | code[5:0], half
 |  photodiode +----v----+      |       +---------+       |       |
 +---|<|--pd---|   tia   |--tia_out---->|         |--cmp--+--> capture flop,
     (bench)   +---------+      |       | slicer  |              output buffer --> dout
               +----v----+      |       |         |
   rep_in ---->| replica |--rep_out---->|         |
     |  75 fF  +---------+              +----^----+
     |  dummy                                | ntail
+----+----+            nb, pb          +-----+----+
| cal_dac |<---------------------------|   bias   |<--- ibias (10 uA)
+----^----+                            +----------+
     +----- code[5:0], half through standard-cell buffers
```

## Results

Every figure below was printed by `signoff run signoff/photon.toml` in `make test` on a clean clone, which ended SIGNOFF PASS, at the corners of the specification (tt: 1.20 V, 27 C; ss_cold: ss, 1.14 V, 0 C, passives wcs; ff_hot: ff, 1.26 V, 85 C, passives bcs). Each is the worst value over the corners unless a corner is named. The Netlist column says what was simulated. "Extracted core" means that rx_core (TIA, replica and slicer) comes from its drawn layout with extracted wiring capacitance, while the bias, DAC and gate bias blocks and the standard cells are schematics; signoff's own table says "on the schematic" for these rows because those blocks have no layout. The link eyes are the benches' printouts in the same run. `doc/datasheet.rst` gives every figure at each corner, with its curves.

| Row | Limit | Figure | Worst at | Bench | Netlist |
|---|---|---|---|---|---|
| PRBS7 errors at 1.25 Gb/s, 20 uA p-p, after calibration | 0 | 0 (eye 0.86 UI or more) | every corner | link20 | extracted core |
| PRBS7 errors at 1.25 Gb/s, 200 uA p-p | 0 | 0 (eye 0.48 UI or more) | every corner | link200 | extracted core |
| Transimpedance at 10 MHz | at least 2.0 kohm | 2.52 kohm | ff_hot | ac | extracted core |
| -3 dB bandwidth | at least 900 MHz | 1271 MHz | ss_cold | ac | extracted core |
| Input-referred noise to 1 GHz | at most 0.6 uA rms | 0.235 uA rms | ss_cold | noise | extracted core |
| TIA loop phase margin | at least 55 deg | 67.0 deg | ss_cold | loop | extracted core |
| Replica loop phase margin | at least 55 deg | 70.8 deg | ss_cold | loop | extracted core |
| Start-up settling after a 1 us supply ramp | at most 1000 ns | 114 ns | ss_cold | startup | extracted core |
| Threshold error after calibration, 20 mismatch samples at each corner | at most 1.5 uA | 0.84 uA (60 samples) | ss_cold | threshold | extracted core |
| Offset before calibration, 20 mismatch samples at each corner (reported) | none | -6.5 to 4.5 uA | | threshold | extracted core |
| Power while receiving, both supplies | at most 8 mW at tt | 1.12 mW | tt | link20 | extracted core |
| Calibration done and clean when the data starts, each link bench | 1 | 1 | every corner | link20, link200, link1g6 | extracted core |
| Model bandwidth against the extracted transistors | at most 15% | 1.3% | ff_hot | model | model against extracted core |
| PRBS7 errors at 1.6 Gb/s, 20 uA p-p (stretch) | 0 | 0 (eye 0.78 UI or more) | every corner | link1g6 | extracted core |
| PRBS15 vertical eye opening (stretch) | at least 60% | 86.9% | ff_hot | model | model |
| Calibration logic testbench failures | 0 | 0 | | sar | RTL in Icarus |
| Outputs unknown after reset in Icarus | 0 | 0 | | sar | RTL in Icarus |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 6.81 ns | slow | flow | routed rx_cal |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.112 ns | fast | flow | routed rx_cal |
| Routing DRC and antenna violations | 0 | 0 | | flow | routed rx_cal |

The flow bench also runs the sar testbench on the routed gate-level netlist, with 0 failures and 0 unknown outputs.

The core's own sign-off, `signoff run signoff/rx_core.toml`, ends SIGNOFF PASS: no DRC violation, LVS match (52 devices, 8 ports), 177.9 fF of extracted wiring, a transimpedance of 2.52 kohm at ff_hot on the extracted core (ac bench, limit 2.0 kohm), and its planted layout fault caught by LVS. The core is 2147.5 um2. The four planted faults are each caught: a short Rf in the TIA by the transimpedance row, a pole entered in Hz in the model by the model bandwidth row, a missing saturation in rx_cal by the sar bench, and crossed slicer inputs in the layout by LVS.

`doc/extracted.rst` sets the schematic and the extracted core against each other at each corner, and gives the extracted wiring capacitance of tia_out, rep_out, pd and rep_in. `doc/crossings.rst` holds the shortest benches at the crossings of process, supply, temperature and passives that the specification's ranges allow (made by `make crossings`, outside CI); every figure there meets its limit.

`signoff/pending`, which CI prints after every run, is empty. `doc/failures.rst` keeps three open findings under which every row is still met: the slicer converter's tail sits 43 mV below its units' saturation at ss_cold, the converter's low level sits 63 mV above the first output inverter's NMOS threshold at ff_hot, and the DAC's output carries 22 to 32 fF against the 15 fF aimed for.

## Layout

![rx_core layout](doc/images/rx_core_layout.png)

`layout/rx_core.py` places the kit's PCells and draws the wires of rx_core. From left to right: the 75 fF MIM dummy on rep_in; the two stages, with their PMOS and NMOS inverters interdigitated ABBA between end dummies, the two Mf devices side by side, and the four Rf strips below them (replica and TIA between two dummy strips); and the slicer, whose first pair is common-centroid with dummies. Both stage outputs run on Metal4 tracks to the slicer's inputs. Substrate and well taps ring the core. Every port of cells/rx_core.spice is labelled on metal in the top cell. `make picture` redraws the picture above from the GDS.

## Getting started

You need the machine's EDA tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE's `d_cosim` and its Icarus bridge (`ivlng.so`), Icarus Verilog 13, Python 3, KLayout's Python module in the Python that `$PYTHON_EXE` names, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every check of the specification, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the receiver at typical (calibration, then one PRBS7 period at 1.25 Gb/s and 20 uA on the extracted core). It draws and extracts the core first, then prints the error count, the eye width in unit intervals and the calibration code:

    make sim

Build everything from source and run all that CI runs (the Python tests, then `signoff run` on `signoff/rx_core.toml` and on `signoff/photon.toml`, then the pending list and the CPU minutes of the sign-off runs):

    make test

`.ci/run` installs what it needs and runs `make test`. Other targets: `make layout` (GDS, extraction, merged netlist and the wiring capacitance), `make picture`, `make datasheet` (the datasheet's curves from the last `make test`), `make flow` (the OpenROAD flow alone), `make blocks CORNER=ss_cold` (block testbenches), `make crossings` (the crossing corners, outside CI) and `make cal-light` (one calibration under light, outside CI).

On a clean clone with 8 cores and an empty HOME, the whole of `.ci/run` took 13.5 minutes of wall time, and its two sign-off runs 94.2 CPU minutes (93.9 for `signoff/photon.toml` and 0.4 for `signoff/rx_core.toml`, the figure that `make test` prints). A later run of .ci/run on a clean clone, after the datasheet was added, took 14.3 minutes and 100.3 CPU minutes. On a 2-core machine the sign-off runs need about 50 minutes. In that run a link run took about 130 s of wall time, one threshold mismatch sample about 70 s, the model bench 45 s a corner, and ac 1 s.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | Analog supply, 1.14 to 1.26 V |
| vddd | supply | Slicer output inverters and logic, same range as vdda |
| vss | ground | One ground, which taps the substrate |
| pd | analog in | Photodiode anode. The cathode is on vdda. Light pushes current into pd |
| ibias | analog in | 10 uA reference current, sunk from the chip's trimmed reference |
| vg_code[3:0] | static in | Gate code of the feedback NMOS. Use code 4 at every corner |
| clk | in | 100 MHz calibration clock |
| rst_n | in | Active-low reset. Starts calibration when it rises |
| dout | out | Received bit, high while the photocurrent exceeds the threshold |
| cal_done | out | Calibration finished with a clean check |
| cal_err | out | Offset out of range, or light seen during calibration |

## Calibration

After rst_n rises, rx_cal releases its logic two clock edges later and tries each bit of the DAC code from the MSB down, four clock cycles a bit. It keeps a bit while the slicer output stays high with no light, because the threshold is then still below the dark level. The result, the null, leaves the threshold between -1 and 0 uA. The logic then loads the null minus two codes (0 at the least) with half low, waits four cycles and samples the slicer for 16 cycles. Every sample must be high, because the threshold now sits 1 to 3 uA below the dark level, and a low sample means that data light lifted the null. It then adds ten codes to the null and sets the half-unit source, which places the threshold between 9.5 and 10.5 uA above the dark level, waits four cycles and samples the slicer for 16 more cycles. A high sample there means that light was present. Either finding sets cal_err, and so does a null of 0 or above 53, where the code saturates. cal_done rises only after both checks are clean. The whole sequence takes 66 cycles (660 ns at 100 MHz).

| Step | Cycles | Code | half | Slicer must read |
|---|---|---|---|---|
| Reset release | 2 | 32 | 0 | |
| Search, six bits | 24 | trial codes from 32 | 0 | (decides each bit) |
| Settle below the null | 4 | null - 2 | 0 | |
| Check below the null | 16 | null - 2 | 0 | high in every sample |
| Settle above the dark level | 4 | null + 10 | 1 | |
| Check above the dark level | 16 | null + 10 | 1 | low in every sample |

You must hold rst_n low for at least 1 us after both supplies are valid, so that the bias nodes of the DAC settle well within 1 mV before the search starts. The threshold bench runs exactly this sequence. Keep the light off during calibration. PRBS light during the search is flagged by one of the two checks. Constant light cannot be told from an offset and is caught only by the range check. Light that stops right after the search can still lift the null by up to 2 codes and pass both checks, which leaves the threshold up to 2.5 uA high (design review, case R12c).

The bench's reference current is ideal. On silicon the reference's trim tolerance moves the threshold by ten steps times that tolerance.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met while building the receiver, and the first-cut report.
- `doc/extracted.rst`: schematic against extracted core at each corner, and the extracted wiring capacitance.
- `doc/crossings.rst`: the crossing corners (generated by `make crossings`).
- `signoff/rx_core.toml`: the core's layout sign-off (DRC, LVS, extraction, one row on the core alone).
- `doc/datasheet.rst`: the datasheet, with every figure at each corner and its curves (`make datasheet` redraws them from the last `make test`).
- `signoff/photon.toml`: the blocks, the benches and the planted faults. `signoff/photon.limits.toml` holds the specification's limits and is a locked copy.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: tia, slicer, rx_core, cal_dac, bias, gate_bias and the top rx_analog |
| rtl/ | rx_cal and its co-simulation wrapper |
| tb/ | Self-checking testbench of rx_cal |
| benches/ | ngspice decks, the photodiode bench model and the loop bench script |
| photon/ | Stimulus writer, PRBS generator and error counter |
| tests/ | Python tests, the records they read (tests/cases/) and the planted faults (tests/faults/) |
| layout/ | The core's layout script, its picture script, the finger merge and the wiring capacitance sum |
| model/ | The Verilog-A behavioural model of the front end |
| flow/ | The OpenROAD flow configuration, constraints and scripts of rx_cal, and its bench |
