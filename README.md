# ravel-photon

ravel-photon is a 1.25 Gb/s optical receiver front end for a short-reach optical link, built in IHP SG13G2 on sg13_lv devices at 1.2 V. It turns the photocurrent of an on-chip photodiode into a logic-level bit, and it sets its own decision threshold at start-up.

## Design

An inverter shunt-feedback TIA, whose feedback is an rppd resistor in parallel with a triode NMOS, drives a slicer against a matched replica stage. The triode NMOS sets the transimpedance with no light and takes over at large signals, which keeps the stage out of saturation up to 200 uA p-p; the limiting amplifier after it carries the receiver to 1 mA p-p. A 6-bit bipolar current DAC at the replica's input nulls the offset between the two stages with no light and then moves the threshold to half of the nominal 20 uA signal. Each bit of the DAC reaches the replica's input through a PMOS cascode of its own, and a MIM dummy sized to match makes the replica's input load equal to the photodiode side's at tt. A SystemVerilog successive-approximation search (rx_cal) runs that calibration from a 100 MHz clock. It reads the slicer through the capture flop, clocked by clk. rx_cal also has a loss-of-signal mode, selected by the pin los_en, in which the same slicer and DAC give the los output its amplitude hysteresis.

The slicer is a resistively loaded NMOS pair with a resistor tail, followed by a limiting amplifier of three resistively loaded NMOS pairs (no inductor), a converter and one output inverter on vddd. The converter is an NMOS pair working into two PMOS diodes, whose mirror copies alone drive its output, so its levels do not follow its tail. Every tail after the first pair is made of unit mirrors of 10 uA from ntail.

```
      vg_code[3:0]                                              clk  rst_n
           |                                                      |     |
     +-----v-----+ vg                                         +---v-----v---+
     | gate_bias |--+-----------+                             |   rx_cal    |--> cal_done
     +-----------+  |           |                             |  SAR logic  |--> cal_err
                    |           |   slicer                    +--^-------+--+
vdda                |           |   +--------------------+       |       | code[5:0], half
 |  photodiode +----v----+      |   | first  3 limiting  |       |       |
 +---|<|--pd---|   tia   |--tia_out-> pair --> stages --> conv --+       |
     (bench)   +---------+      |   |          converter, | capture flop (clk) --> cal
               +----v----+      |   |          inverter   | output buffer      --> dout
   rep_in ---->| replica |--rep_out->                     |
     |  49 fF  +---------+          +---------^----------+
     |  dummy                                 | ntail
+----+----+          nb, pb, pc         +-----+----+
| cal_dac |<----------------------------|   bias   |<--- ibias (10 uA)
+----^----+                             +----------+
     +----- code[5:0], half through standard-cell buffers

rx_cal also takes los_en and drives los (loss-of-signal mode), and takes servo_en and drives servo_run (servo mode, logic only so far).
```

## Layout

Every analog block is drawn by a short KLayout script from the kit's PCells, on the primitives of `layout/draw.py`, and signed off on its own by a configuration of kind analog in `signoff/`. rx_analog stays a schematic that holds the four extracted blocks, with wire estimates on the nets between them. `make layout` builds every GDS and extracted netlist, and `make picture` redraws the pictures below from the GDS. Each area is the figure of the block's LVS check in the CI run named under Results.

| Block | Script | Sign-off | Area |
|---|---|---|---|
| rx_core (TIA, replica, dummy, slicer) | `layout/rx_core.py` | `signoff/rx_core.toml` | 2870.7 um2 |
| cal_dac | `layout/cal_dac.py` | `signoff/cal_dac.toml` | 4470.9 um2 |
| bias | `layout/bias.py` | `signoff/bias.toml` | 8340.7 um2 |
| gate_bias | `layout/gate_bias.py` | `signoff/gate_bias.toml` | 1915.7 um2 |

![rx_core layout](doc/images/rx_core_layout.png)

rx_core, from left to right: the MIM dummy on rep_in; the two stages, with their PMOS and NMOS inverters interdigitated ABBA between end dummies, the two Mf devices side by side, and the four Rf strips below them (replica and TIA between two dummy strips); and the slicer. In the slicer, the first pair and the first amplifier stage are common-centroid (dummy, A, B, B, A, dummy), where offset matters most; the amplifier's load strips stand over their pairs; the converter and the output inverter sit at the top right; and the tail units stand in four rows at the right, one row a stage.

![cal_dac layout](doc/images/cal_dac_layout.png)

cal_dac: the 65 unit sources (63 for the six bits and the half unit's two) stand in one array of 5 by 13 inside a ring of dummy units. Every bit is placed in pairs mirrored through the centre, so each bit's centroid, the half unit's included, falls on the array's centre and a linear gradient cancels in each bit; bit 0 and the half unit sit in the middle. The steering switches, the output cascodes, the sink and the code buffers stand beside the array, with out kept short.

![bias layout](doc/images/bias_layout.png)

bias: the 46 PMOS units of the pb, nb and tail branches are interleaved in four rows with dummies at the row ends, and the NMOS reference mirror (dummy, copy, reference, copy, dummy) has its cascodes above it in the same order. The resistor string of the cascode gate is one bank with a dummy segment at each end, and the four MIM filters stand beside the gates they hold.

![gate_bias layout](doc/images/gate_bias_layout.png)

gate_bias: the rppd tap string is one bank with a dummy segment at each end, the transmission-gate tree stands in four rows under it, one row a code bit, and the foot inverter and the copy of Mf are drawn with the TIA's finger width, length and orientation.

Substrate and well taps ring every block, and every port of each subcircuit is labelled on metal in its top cell, in the subcircuit's order.

## Getting started

You need the machine's EDA tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE's `d_cosim` and its Icarus bridge (`ivlng.so`), Icarus Verilog 13, OpenROAD, Yosys, OpenVAF, Python 3, KLayout's Python module in the Python that `$PYTHON_EXE` names, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every check of the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Run the receiver at typical (calibration, then one PRBS7 period at 1.25 Gb/s and 20 uA on the extracted blocks). It draws and extracts every analog block first, then prints the error count, the eye width in unit intervals and the calibration code:

    make sim

Build everything from source and run all that CI runs (the Python tests, then `signoff run` on `signoff/rx_core.toml` and on `signoff/photon.toml`, then the pending list and the CPU minutes of the sign-off runs):

    make test

`.ci/run` installs what it needs and runs `make test`. Other targets: `make layout` (GDS, extraction, merged netlist and the wiring capacitance), `make picture`, `make datasheet` (the datasheet's curves from the last `make test`), `make flow` (the OpenROAD flow alone), `make blocks CORNER=ss_cold` (block testbenches), `make crossings` (the crossing corners, outside CI), `make cal-light` (one calibration under light, outside CI) and `make los-samples CORNER=ss_cold` (the loss-of-signal levels with 20 mismatch samples at one corner, outside CI).

## Results

Every figure in the first two tables was printed by `signoff run signoff/photon.toml` in `make test`, run by `.ci/run` on a clean clone of commit e69cf7f with an empty HOME on 2026-12-24. That run ended SIGNOFF OPEN, with four of the project's own rows pending: the limiting amplifier's gain, bandwidth and offset, and the DAC's load on rep_in. The CI run of commit b977a44 gave the same figures with loss-of-signal mode added, and its own figures are named where they appear. The corners are those of the specification (tt: 1.20 V, 27 C; ss_cold: ss, 1.14 V, 0 C, passives wcs; ff_hot: ff, 1.26 V, 85 C, passives bcs), and each figure is the worst over the corners unless a corner is named. The Netlist column says what was simulated. "Extracted blocks" means that all four analog blocks (rx_core, cal_dac, bias and gate_bias) come from their drawn layouts with extracted wiring capacitance, while the standard cells (code buffers, capture flop and output buffer) and the wire estimates between blocks are schematic; signoff's own table says "on the schematic" for these rows because the standard cells have no layout of the project's. The link eyes are the benches' printouts in the same run. `doc/datasheet.rst` gives every figure at each corner, with its curves.

### The specification's rows

| Row | Limit | Figure | Worst at | Bench | Netlist |
|---|---|---|---|---|---|
| PRBS7 errors at 1.25 Gb/s, 20 uA p-p, after calibration | 0 | 0 (eye 0.95 UI or more) | every corner | link20 | extracted blocks |
| PRBS7 errors at 1.25 Gb/s, 200 uA p-p | 0 | 0 (eye 0.61 UI or more) | every corner | link200 | extracted blocks |
| Transimpedance at 10 MHz | at least 2.0 kohm | 2.52 kohm | ff_hot | ac | extracted blocks |
| -3 dB bandwidth | at least 900 MHz | 1279 MHz | ss_cold | ac | extracted blocks |
| Input-referred noise to 1 GHz | at most 0.6 uA rms | 0.228 uA rms | ss_cold | noise | extracted blocks |
| TIA loop phase margin | at least 55 deg | 66.8 deg | ss_cold | loop | extracted blocks |
| Replica loop phase margin | at least 55 deg | 69.4 deg | ss_cold | loop | extracted blocks |
| Start-up settling after a 1 us supply ramp | at most 1000 ns | 116 ns | ss_cold | startup | extracted blocks |
| Threshold error after calibration, 20 mismatch samples at each corner, each calibrated at its corner | at most 1.5 uA | 1.08 uA (60 samples) | ss_cold | threshold | extracted blocks |
| Offset before calibration, measured in each sample (reported) | none | -4.1 to 2.3 uA (60 samples) | | threshold | extracted blocks |
| Power while receiving, both supplies | at most 8 mW at tt | 1.39 mW | tt | link20 | extracted blocks |
| Calibration done and clean when the data starts, each link bench | 1 | 1 | every corner | all six link benches | extracted blocks |
| Model bandwidth against the extracted transistors | at most 15% | 6.9% | ff_hot | model | model against extracted blocks |
| PRBS7 errors at 1.6 Gb/s, 20 uA p-p (stretch) | 0 | 0 (eye 0.94 UI or more) | every corner | link1g6 | extracted blocks |
| PRBS15 vertical eye opening about the threshold, 1.5 uA threshold error applied (stretch) | at least 60% | 72.1% (0 errors at the model's output) | ff_hot | model | model |
| Calibration logic testbench failures | 0 | 0 | | sar | RTL in Icarus |
| Outputs unknown after reset in Icarus | 0 | 0 | | sar | RTL in Icarus |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 4.91 ns | slow | flow | routed rx_cal |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.114 ns | fast | flow | routed rx_cal |
| Routing DRC and antenna violations | 0 | 0 | | flow | routed rx_cal |

The three flow rows come from `python3 flow/bench.py` run alone on commit ca852c1, with the loss-of-signal logic, and the two sar rows from the same logic in `vvp`; in the CI run of commit e69cf7f, before the mode, the flow gave 6.80 ns and 0.115 ns. The offset before calibration is the photocurrent that balances tia_out and rep_out at code 32 with half low, found by simulation in each mismatch sample; the bench fails where the search saturated. The model takes its parameters from block simulations (the inverter's gain and capacitances at the operating point, Rf and Mf, the extracted wiring and the amplifier's stages), not from the compared curve; its bandwidth is compared with the extracted receiver's ac bench. The flow bench also runs the sar testbench on the routed gate-level netlist, with 0 failures and 0 unknown outputs.

### The project's own rows: loss of signal

These rows are the project's own, in `signoff/photon.toml`. Their figures come from `signoff sim signoff/photon.toml los threshold_los --corner tt,ss_cold,ff_hot` on commit ca852c1, on the extracted blocks, with no mismatch samples. The los bench calibrates with los_en high, sends 13 uA PRBS7 at 1.25 Gb/s from 760 ns (eight periods, to 1572.8 ns) and then no light, and it runs on for 1.5 us after the light's loss, so that a late assert would still show. The error counter checks every bit from the first PRBS7 period that starts after los falls to the light's end (254 bits). threshold_los runs the threshold bench's ramps with los_en high, drops los by clocking a window of square light, and ramps again.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibration clean and los high when the light starts | 1 | 1 | 1 | 1 | los |
| Deassert time, 13 uA light to los falling | at most 1500 ns | 596 ns | 596 ns | 596 ns | los |
| Assert time, loss of the light to los rising | at most 1500 ns | 1063 ns | 1063 ns | 1063 ns | los |
| PRBS7 errors after los falls, 13 uA | 0 | 0 (eye 0.67 UI) | 0 (eye 0.63 UI) | 0 (eye 0.67 UI) | los |
| Deassert level, the threshold while los is high | 11.0 to 13.0 uA | 12.03 uA | 11.69 uA | 12.05 uA | threshold_los |
| Assert level, the data threshold after los falls (reported) | none | 10.04 uA | 9.69 uA | 10.06 uA | threshold_los |
| Hysteresis, electrical (reported) | none | 1.57 dB | 1.63 dB | 1.57 dB | threshold_los |
| Hysteresis, optical (reported) | none | 0.79 dB | 0.81 dB | 0.78 dB | threshold_los |

Both times are set by the windows: calibration ends at the same clock edge at every corner, and the light arrives 44 ns later, so los falls at the end of the first window and rises at the end of the first window with no change. With the light arriving at the worst point of a window, each time is at most two windows plus the synchroniser, about 1.3 us, and the sar bench runs such cases on the logic (at most 590 ns to deassert and 1230 ns to assert over its 13 loss-of-signal cases). The levels in the table are those of the nominal calibration at each corner, and the row holds them. With mismatch, `make los-samples` (20 samples at one corner, outside CI, on commit ca852c1's benches) gave deassert levels of 11.05 to 12.99 uA at tt, 11.04 to 13.30 uA at ss_cold and 11.12 to 12.95 uA at ff_hot: one sample of the 60 (ss_cold, sample 17) lies above 13.0 uA. Its data threshold is 11.09 uA, the threshold bench's worst calibrated error of 1.08 uA, and its two codes add 2.22 uA, so a 13 uA signal would not drop los in that sample. The deassert level is the receiver's sensitivity in this mode until los first falls, since light below it is squelched. `doc/failures.rst`, section "Loss of signal", gives the cause and the planned fix.

### The project's own rows: limiting amplifier and input loads

These rows are the project's own, in `signoff/photon.toml`, and not among the specification's limits.

| Row | Limit | Figure | Worst at | Bench | Netlist |
|---|---|---|---|---|---|
| PRBS7 errors at 1.25 Gb/s, 12 uA p-p (the specification's sensitivity row, a noise-free margin check) | 0 | 0 (eye 0.52 UI or more) | every corner | link12 | extracted blocks |
| PRBS7 errors at 1.25 Gb/s, 1 mA p-p (overload) | 0 | 0 (eye 0.39 UI or more) | every corner | link1m | extracted blocks |
| PRBS7 errors at 2.5 Gb/s, 20 uA p-p (rate), gate code 4 | 0 | 0 (eye 0.84 UI or more) | every corner | link2g5 | extracted blocks |
| Gain from the slicer input to the converter's input, first pair included | at least 20 dB | 19.3 dB, **missed** (21.4 dB at tt and ss_cold) | ff_hot | post_amp | extracted blocks |
| -3 dB bandwidth of the same chain | at least 1.5 GHz at ss_cold | 1.08 GHz, **missed** (1.57 GHz on the schematic) | ss_cold | post_amp | extracted blocks |
| Converter input at full limiting (reported) | none | -354 to -446 mV | | post_amp | extracted blocks |
| Amplifier offset referred to the photocurrent, 3 sigma over 20 mismatch samples | at most 3 uA at tt | 6.88 uA, **missed** | tt | post_amp | extracted blocks |
| Load on pd outside the TIA stage (reported) | none | 100.9 to 105.2 fF | | input_load | extracted blocks |
| Load on rep_in outside the replica stage (reported) | none | 98.9 to 106.0 fF | | input_load | extracted blocks |
| Replica input load against the photodiode side (reported) | none | -6.1 to +5.1% | | input_load | extracted blocks |
| Replica input load against the photodiode side at tt | -5 to +5% | -0.07% | tt | input_load | extracted blocks |
| DAC load on rep_in at the receiver's operating point | at most 15 fF | 22.9 fF, **missed** (20.5 to 21.6 fF at ss_cold and tt) | ff_hot | input_load | extracted blocks |

No rate mode is needed: gate code 4, the code of the specification's rate, serves 2.5 Gb/s at every corner with the same calibration. The sensitivity at a bit error ratio of 1e-12 is estimated, not simulated, as the threshold (10 uA) plus its worst calibrated error plus 7.03 times the input-referred noise: 10 + 0.91 + 7.03 x 0.210 = 12.4 uA p-p at tt, 10 + 1.08 + 7.03 x 0.228 = 12.7 uA at ss_cold and 10 + 0.86 + 7.03 x 0.225 = 12.4 uA at ff_hot (threshold and noise benches of the same run). The estimate takes settled levels, so it leaves out the eye closure from intersymbol interference, and the noise figure is referred at the first pair's outputs, so it leaves out the three amplifier stages after it. This estimate, 12.4 to 12.7 uA p-p, is the receiver's sensitivity in fixed mode. The link12 bench has no noise, so it is a margin check and not a sensitivity measurement: it shows that the settled eye is still open at 12 uA at every corner (no errors, 0.52 UI or more).

Power while receiving at tt, both supplies, on the extracted blocks: 1.39 mW at 20 uA and 1.25 Gb/s (link20, the specification's row; at most 1.5 mW budgeted for the receiver), 1.46 mW at 2.5 Gb/s (link2g5, 0.58 pJ/bit), and 1.87 mW at 1 mA (link1m), where the rise is mostly the photocurrent itself, which the bench draws from vdda (0.5 mA on average). The slicer's share at tt comes from the block bench decision_delay on the schematic, with an ideal 10 uA reference on ntail (`signoff sim benches/blocks/blocks.toml decision_delay --corner tt,ss_cold,ff_hot`, with the bench as committed after 7fb7cba): 39.8 uA in the first pair, 292.9 uA in the three amplifier stages (at most 0.3 mA budgeted) and 187.8 uA in the converter and output inverter, averaged over PRBS7 data (at most 0.2 mA budgeted). The same run gives the delay from the amplifier's output to the slicer's output: at most 191 ps for a rising and 187 ps for a falling output at ss_cold (at most 200 ps), 164 and 182 ps at tt, 143 and 198 ps at ff_hot. The converter's levels and their margins at every corner and crossing are in `doc/failures.rst`, section "Slicer".

Each block's own configuration ended SIGNOFF PASS in the same CI run, with no DRC violation, an LVS match and its row met at the three corners:

| Configuration | Row on the block alone | tt | ss_cold | ff_hot | Extracted wiring |
|---|---|---|---|---|---|
| `signoff/rx_core.toml` | transimpedance, at least 2.0 kohm | 2.86 kohm | 2.92 kohm | 2.52 kohm | 237.9 fF |
| `signoff/cal_dac.toml` | unit gain error, ten-step add against 10.5 uA, within 1% | 0.41% | 0.06% | 0.71% | 273.6 fF |
| `signoff/bias.toml` | error of a unit copy on pb against 1 uA, within 2% | 0.65% | 0.69% | 0.86% | 302.0 fF |
| `signoff/gate_bias.toml` | smallest step of vg between adjacent codes, at least 2.5 mV | 10.3 mV | 5.6 mV | 16.1 mV | 133.6 fF |

The core's and the DAC's planted layout faults are caught by LVS. The block configurations report more figures: the DAC's output capacitance at code 42 with half at 0.6 V (18.3, 19.3 and 17.3 fF), one DAC sink finger on nb (15.9 to 16.1 uA), a slicer tail unit on ntail (10.0 to 10.5 uA) and vg at code 4 (1.067 to 1.077 V).

`doc/extracted.rst` sets the schematic and the extracted core against each other, and the blocks as schematics against the drawn blocks, at each corner, and gives the extracted wiring capacitance of each block's signal nets. `doc/crossings.rst` holds the shortest benches at the crossings of process, supply, temperature and passives that the specification's ranges allow (made by `make crossings`, outside CI).

## Pins

This is the one pin table of the project; the datasheet refers to it.

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | Analog supply, 1.14 to 1.26 V |
| vddd | supply | Slicer output inverter, capture flop, output buffer and logic, same range as vdda |
| vss | ground | One ground, which taps the substrate |
| pd | analog in | Photodiode anode. The cathode is on vdda. Light pushes current into pd |
| ibias | analog in | 10 uA reference current, sunk from the chip's trimmed reference |
| vg_code[3:0] | static in | Gate code of the feedback NMOS. Use code 4 at every corner and at every rate from 1.25 to 2.5 Gb/s |
| clk | in | 100 MHz calibration clock; it also clocks the capture flop |
| rst_n | in | Active-low reset. Starts calibration when it rises |
| dout | out | Received bit, high while the photocurrent exceeds the threshold |
| cal_done | out | Calibration finished with a clean check |
| cal_err | out | Offset out of range, or light seen during calibration |
| los_en | static in | Loss-of-signal mode. Low: calibration alone, as the specification asks. High: los is driven and the threshold has amplitude hysteresis |
| los | out | Loss of signal, high while no light is received. Valid while cal_done is high, low otherwise and always low with los_en low |
| servo_en | static in | Servo mode. Hold it low: only rx_cal's part of the mode is built, and the servo that servo_run would start is not yet in the receiver |
| servo_run | out | High while a clean calibration has ended with servo_en high. Low during calibration, after a failed one and with servo_en low |

## Calibration

rx_cal reads the slicer through the capture flop, a real flip-flop clocked by clk, which is also the first stage of its synchroniser. After rst_n rises, rx_cal releases its logic two clock edges later and tries each bit of the DAC code from the MSB down, four clock cycles a bit. It keeps a bit while the slicer output stays high with no light, because the threshold is then still below the dark level. The result, the null, leaves the threshold between -1 and 0 uA. The logic then loads the null minus two codes (0 at the least) with half low, waits four cycles and samples the slicer for 16 cycles. Every sample must be high, because the threshold now sits 1 to 3 uA below the dark level, and a low sample means that data light lifted the null. It then adds ten codes to the null and sets the half-unit source, which places the threshold between 9.5 and 10.5 uA above the dark level, waits four cycles and samples the slicer for 16 more cycles. Every link figure is for light that is off for a zero. A zero level at or above the threshold is read as a one. At 200 uA p-p with a 9 dB extinction ratio (a zero level of 28.6 uA), dout stays high and every zero is an error (62 errors in 126 bits of PRBS7 at 1.25 Gb/s after a clean calibration in the dark, in one run on the extracted blocks at tt that is not among the committed benches). A high sample in that check means that light was present. Either finding sets cal_err, and so does a null of 0 or above 53, where the code saturates. cal_done rises only after both checks are clean. The whole sequence takes 66 cycles (660 ns at 100 MHz); in the link benches cal_done rises at about 716 ns and the data starts at 760 ns.

| Step | Cycles | Code | half | Slicer must read |
|---|---|---|---|---|
| Reset release | 2 | 32 | 0 | |
| Search, six bits | 24 | trial codes from 32 | 0 | (decides each bit) |
| Settle below the null | 4 | null - 2 | 0 | |
| Check below the null | 16 | null - 2 | 0 | high in every sample |
| Settle above the dark level | 4 | null + 10 | 1 | |
| Check above the dark level | 16 | null + 10 | 1 | low in every sample |

The threshold-error figures are for a calibration at the temperature and supply at which the receiver then runs. The code is held after calibration while the offset of the TIA, replica and slicer moves with temperature and supply. With a code held from 27 C to 85 C, or across the supply range, the threshold can land more than 1.5 uA from 10 uA (4 of 140 held cases, up to 1.77 uA, in runs on the extracted blocks that held each mismatch sample's code from a calibration at its corner; those runs are not among the committed benches). Calibrate again (rst_n low for at least 1 us with the light off) after the temperature or supply has moved.

The calibration nulls the limiting amplifier's offset with the rest, since the search reads the whole slicer. You must hold rst_n low for at least 1 us after both supplies are valid, so that the bias nodes of the DAC settle well within 1 mV before the search starts. The threshold bench runs exactly this sequence. Keep the light off during calibration. PRBS light during the search is flagged by one of the two checks. Constant light cannot be told from an offset and is caught only by the range check. Light that stops right after the search can still lift the null by up to 2 codes and pass both checks, which leaves the threshold up to 2.5 uA high (design review, case R12c).

The bench's reference current is ideal. On silicon the reference's trim tolerance moves the threshold by ten steps times that tolerance.

## Loss of signal

Loss of signal is a mode of rx_cal with no analog block of its own: the slicer and the DAC that calibrate the receiver also set the levels at which los changes. With los_en low, rx_cal runs the calibration above and nothing else, and los stays low. Every bench of the specification runs that way.

With los_en high, the calibration runs as above. When it ends clean, rx_cal raises los and loads the null plus 12 codes with half, two codes above the data threshold, so the deassert level is centred on 12.0 uA and the assert level is the data threshold, centred on 10.0 uA. rx_cal then counts the changes of the synchronised slicer output from one clock cycle to the next, in windows of 64 cycles (640 ns at 100 MHz) that start when cal_done rises. At the end of a window:

| Changes in the window | los | Code |
|---|---|---|
| 8 or more | low | null + 10 with half (data threshold, 10.0 uA) |
| none | high | null + 12 with half (raised threshold, 12.0 uA) |
| 1 to 7 | unchanged | unchanged |

Sampling 1.25 Gb/s PRBS7 at 100 MHz steps 12.5 bits a sample (25 bits at 2.5 Gb/s), so a window of received data holds about 32 changes, and one in the dark none. Both times are at most two windows plus the synchroniser, about 1.3 us. While los is high and the light stays below the raised threshold, dout stays low, since the raised threshold squelches it. Light between the two levels leaves los as it is.

```
                     716   760                        1356        1573          1996              2636    ns
windows               |-------- window 0 ---------------|-- window 1 -------------|--- window 2 ----|
light     __________________/^^^^^ 13 uA PRBS7 ^^^^^^^^^^^^^^^^^^^^^\_____________________________________
cal_done  ____________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
los       ____________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\___________________________________________/^^^^^
code      search      | null + 12                       | null + 10                                 | null + 12
```

The times in the diagram are those of the los bench at tt (below). Calibration ends at about 716 ns and starts the first window, and the light arrives at 760 ns. los falls at the end of that window, at 1356 ns, and the code returns to the data threshold. The light stops at 1573 ns, inside window 1, which still holds changes, so los rises at the end of window 2, the first with none.

A null above 51 cannot take the two codes, so in this mode a null of 0 or above 51 sets cal_err, and the offset range narrows by 2 uA at its top. Set los_en before rst_n rises and hold it. If it rises after a calibration with the mode off, rx_cal starts counting at once and raises los after the first window with no change; a null of 52 or 53 then takes code 63, a smaller hysteresis. If it falls, los falls and the code returns to the null plus 10 at the next clock edge.

## Servo mode (logic only)

Servo mode will add a DC servo that takes the signal's mean photocurrent out of pd, so that the threshold sits at the centre of the received signal. So far only rx_cal's part is built, and servo_en must be held low. The analog parts exist as first-cut schematics with block benches (`cells/servo_sink.spice` and `cells/dc_servo.spice`, benches servo_sink and dc_servo in `benches/blocks/blocks.toml`), but they are not yet in rx_core or rx_analog, so no receiver bench runs the servo. `signoff/pending` lists what is missing under the key servo_mode.

With servo_en high, the calibration runs as in fixed mode with servo_run low, which holds the servo. When it ends clean, rx_cal loads the null plus 3 codes with half and raises servo_run. The servo will centre a signal whose mean lies above that threshold and leave it at about 3 uA above the dark level otherwise. servo_run falls with rst_n, and when servo_en falls, at the next clock edge, the code returns to that of the mode that is left (the null plus 10, or plus 12 while los is high).

With los_en also high, servo_run stays high while los is high, and the code stays at the null plus 3. los then has time hysteresis only: it falls after one window with 8 or more changes, as before, and rises only after two windows in a row with none. A window with 1 to 7 changes starts the count of empty windows again. This mode's loss of signal has no amplitude hysteresis.

The sar bench covers the mode: dark offsets across the range and 13 uA light with the servo alone, failed calibrations, nulls of 51 and 52, light arriving and leaving with both modes on (with a window of two changes between empty ones), a reset in servo mode and servo_en toggled after calibration. It fails if servo_run is high outside a clean calibration or one cycle after servo_en falls, or is unknown after reset.

## Planted faults

Each is a patch that the sign-off applies to a copy, and each is caught: a short Rf in the TIA by the transimpedance row, the Miller multiplication of the capacitance across the TIA dropped from the model by the model bandwidth row, a missing saturation of the code below the null in rx_cal by the sar bench, loss-of-signal mode loading the data threshold's code where it should add the two hysteresis codes, also by the sar bench, los rising after one empty window with both modes on, where it must wait for two, also by the sar bench, crossed slicer inputs in the core's layout by LVS (`signoff/rx_core.toml`), and in the DAC's layout script, switch slices that take their bit bus by their place in the bus order instead of by their bit, by LVS (`signoff/cal_dac.toml`). The patches are in `tests/faults/`.

## Pending

`signoff/pending`, which CI prints after every run, holds six items. The first four each have their best figure and three recorded attempts in `doc/failures.rst` (sections "Slicer" and "Calibration DAC and bias"):

- `photon:spec:amplifier_gain`: the limiting amplifier gives 19.3 dB at ff_hot against 20 dB (21.4 dB at tt and ss_cold). Its tails come from a fixed reference, so the gain falls with temperature; a tail current that rises with temperature is proposed and not built.
- `photon:spec:amplifier_bandwidth`: 1.08 GHz at ss_cold on the extracted core against 1.5 GHz (1.57 GHz on the schematic); 2.4 to 4.2 fF of wiring per amplifier node moves every pole down.
- `photon:spec:amplifier_offset`: the amplifier's offset referred to the photocurrent is 6.88 uA at 3 sigma over 20 samples at tt against 3 uA. The calibration nulls it, and the threshold error after calibration stays within its limit.
- `photon:spec:dac_output_load`: the drawn DAC carries 22.9 fF on rep_in at ff_hot against 15 fF (20.5 to 21.6 fF at the other corners). Its 0.13 um output cascodes pass about a tenth of the capacitance behind them to out, the source buses of bits 4 and 5 among it. The dummy is sized for the load as it is, so rep_in's total matches pd's at tt.

Two more are not built yet:

- `photon:spec:photodiode_bias_link1m`: at 1 mA p-p in fixed mode the photodiode is forward biased, vdda less the highest pd being -0.445 V at ss_cold and -0.040 V at tt (0.181 V at ff_hot), in link1m with the analog blocks extracted in the CI run of commit 96e33e9. The TIA's overload path must take more of the current before pd reaches vdda (`doc/failures.rst`, section "TIA and gate bias"). The other link benches keep at least 0.40 V (link200 at ss_cold) in the same run.
- `servo_mode`: everything of servo mode past rx_cal's logic and the first-cut schematics of the servo's parts (section "Servo mode (logic only)" above, and `doc/failures.rst`, section "Servo mode").

Every row of the specification is met. `doc/failures.rst` also keeps open findings under which every row is still met: the DAC's step settles in up to 10.8 ns with its cascodes (within 0.015 uA of its final value 20 ns after the code changes, when rx_cal decides, with the replica stage as its load), and at some crossing corners the DAC's units keep less than 50 mV of margin and its cascodes sit at the triode edge.

## Timings

The CI run named above (`.ci/run` on a clean clone with 8 cores and an empty HOME, commit e69cf7f) took 32 minutes of wall time, and its five sign-off runs 178.5 CPU minutes, the figure that `make test` prints; the spec check of `signoff/photon.toml` took 1326 s of wall time and 175 of those CPU minutes. The same decks took 203.3 CPU minutes in the CI run of commit 1234735 (documents only), 205.4 in that of commit b85d9cf (shorted dummies dropped from the extracted netlists, since taken back) and 218.5 in that of commit 3265c18 (documents only, every figure the same as in the run of e69cf7f), each 33 to 35 minutes of wall time. The machine's figure for the same decks rose from run to run by up to 22%, over the 200 allowed in those runs. The run of commit af17588, before the blocks were drawn, had taken 254.4 CPU minutes on the same machine. The cut comes from drawing the blocks: the extraction of each drawn block lists every unit source as a transistor of its own, and `layout/merge_fingers.py` joins the units that share all four nets (every unit of a DAC bit, every unit of a bias branch) into one device of the summed width, so the DAC simulates 59 transistors in place of the 115 of its schematic and the bias 19 in place of 60. The kit scales a transistor's mismatch with its whole area, so a merged bit keeps the spread of its units' sum. About 62% of the time is the threshold bench and 28% the link benches, most of it in the calibration's clock edges. A 2-core machine of this kind is estimated, not run, at about 125 to 135 CPU minutes and 65 to 70 minutes of wall time, from the ratio of one threshold sample's run time alone and under the full load of the sign-off in the earlier runs.

The clean-clone CI run of commit b977a44, with loss-of-signal mode (`.ci/run` with 8 cores and an empty HOME), took 23.4 minutes of wall time, and its five sign-off runs 146.0 CPU minutes, within the 200 allowed; the spec check of `signoff/photon.toml` took 1232 s of wall time and 144.3 of those CPU minutes. Every figure that it shares with the run of commit e69cf7f is the same in the tables above, and its loss-of-signal figures are those of the table under Results. The same kind of decks had taken 178.5 to 218.5 CPU minutes in earlier runs on this machine, so the figure moves by a fifth or more from run to run with the machine's load, and the margin to 200 is about that large.

The clean-clone CI run of commit 96e33e9, with rx_cal's servo logic and the photodiode-bias rows (`.ci/run` with 8 cores and an empty HOME), took 26.2 minutes of wall time and 155.0 CPU minutes in its five sign-off runs, within the 200 allowed. Its spec check of `signoff/photon.toml` took 1349 s of wall time, passed 39 of its 44 items, and failed only the five rows on the pending list. Its faults check passed all 5 faults.

Loss-of-signal mode adds the los and threshold_los benches at three corners. In `signoff sim signoff/photon.toml los threshold_los --corner tt,ss_cold,ff_hot` on commit ca852c1 (six runs on 8 cores) they took 28.0 CPU minutes, about 7 a los run and 2.3 a threshold_los run. A los run simulates about 310 clock cycles, since its record holds the calibration, a whole window for los to fall, 254 checked bits and 1.5 us after the light's loss. A profile of a threshold_los run puts 66% of the CPU in the PSP model's evaluation and 0.07% in the Icarus co-simulation, so the cost is the clock edges through the transistors, not the logic (`doc/failures.rst`, section "Testbenches").

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure at each corner and its curves (`make datasheet` redraws them from the last `make test`).
- `doc/design_review.rst`: the failing cases found in the plan and in the reviews, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met while building the receiver, the open findings, and the first-cut report.
- `doc/extracted.rst`: the blocks as schematics against the blocks as drawn at each corner, and the extracted wiring capacitance of each block's signal nets.
- `doc/crossings.rst`: the crossing corners (generated by `make crossings`).
- `signoff/rx_core.toml`, `signoff/cal_dac.toml`, `signoff/bias.toml` and `signoff/gate_bias.toml`: each block's layout sign-off (DRC, LVS, extraction, one row on the block alone).
- `signoff/photon.toml`: the blocks, the benches, the project's own rows and the planted faults. `signoff/photon.limits.toml` holds the specification's limits and is a locked copy.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: tia, slicer (with its limiting stage and tail unit), rx_core, cal_dac, bias, gate_bias and the top rx_analog, and the servo's first-cut servo_sink and dc_servo, not yet in the receiver |
| rtl/ | rx_cal and its co-simulation wrapper |
| tb/ | Self-checking testbench of rx_cal |
| benches/ | ngspice decks, the photodiode bench model, the loop bench script and the model bench; block benches in benches/blocks, crossing benches in benches/crossings |
| photon/ | Stimulus writer, PRBS generator and error counter |
| tests/ | Python tests, the records they read (tests/cases/) and the planted faults (tests/faults/) |
| layout/ | One layout script a block and their drawing primitives (draw.py), the picture script, the finger merge and the wiring capacitance sum |
| model/ | The Verilog-A behavioural model of the front end |
| flow/ | The OpenROAD flow configuration, constraints and scripts of rx_cal, and its bench |
| doc/ | The datasheet and its curves, the review table, the failure notes and the comparisons |
