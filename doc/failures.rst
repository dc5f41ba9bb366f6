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

Photodiode forward biased at 1 mA (open)
   The link benches read only the lowest pd, but with the anode on pd the
   photodiode's reverse bias is smallest while pd is highest, during a run of
   ones. Each link bench now prints vdda less the highest pd. At 1 mA p-p in
   fixed mode link1m gives -0.445 V at ss_cold, -0.040 V at tt and 0.181 V at
   ff_hot (``signoff sim signoff/photon.toml link1m --corner
   tt,ss_cold,ff_hot``, extracted blocks, on the decks of commit 1e82175). The bench's ideal source still delivers 1 mA
   into a photodiode that a real one would not be. Mf, with its gate held at
   vg and its source on the falling output, cannot take 1 mA, so the rest
   goes through Rf and pd rises until the inverter's NMOS sinks it. A
   stronger or second triode device, or an input clamp with its twin on the
   replica, is the fix, and the row photodiode_bias_link1m stays pending
   until it is drawn. link20, link200, link1g6, link12 and link2g5 keep at
   least 0.40 V at every corner (the lowest is link200 at ss_cold), and los
   0.56 V at tt, in ``signoff sim`` runs of the same decks.

Slicer
------

Slow converter
   The first cut had 10 kohm loads on the second pair and six tail units
   (slicer_prbs). The converter slewed rail to rail on too little current and the delay reached
   706 ps. The second pair now has 4 kohm loads on 16 tail units and the
   converter 10 units.

Converter tail out of saturation (closed)
   The first converter was a pair with a PMOS mirror load, whose output low
   level was its own tail t3. t3 followed the second pair's level less the
   converter's Vgs, so it sat at 0.128 V at ss_cold, 42.6 mV below its units'
   saturation voltage (each unit carried 8.2 uA in place of 10 uA), and at
   0.40 V at ff_hot. The converter now takes its inputs from the limiting
   amplifier, whose outputs sit one fixed drop (the tail current times half a
   load) below vdda, and its pair works into two PMOS diodes whose mirror
   copies alone drive conv. At ss_cold t3 sits at 0.214 to 0.219 V, 48 mV
   above its units' saturation voltage, and the lowest amplifier tail (second
   stage) keeps 35 mV (slicer_levels on the schematic, ``signoff sim
   benches/crossings/crossings.toml slicer_levels --corner tt,ss_cold,ff_hot
   --schematic``). At the crossings (:doc:`crossings`, ``make crossings``) the
   least is at ss_1v14_85c: 15.0 mV for t3 and 13.5 mV for the second stage's
   tail, both still in saturation.

Converter low level above the output inverter's threshold (closed)
   At ff_hot the first converter's low level was 0.434 V against the first
   output inverter's NMOS threshold of 0.370 V, so that NMOS carried 5.4 uA
   in the dark. A longer NMOS lowered the threshold in this kit (0.239 V at
   0.3 um, 0.200 V at 0.5 um). The new converter pulls conv to vss through
   an NMOS mirror and to vdda through a PMOS mirror, so its levels no longer
   depend on t3. conv now swings from 0.022 to 1.123 V at ss_cold and from
   0.057 to 1.179 V at ff_hot, at least 316 mV inside the output inverter's
   NMOS threshold and 208 mV inside its PMOS threshold at every corner
   (slicer_levels, same run), and at least 305 mV and 208 mV at every
   crossing, both least at ff_1v14_85c.

Slow converter with the first mirror ratio
   The first cut of the new converter had eight tail units and 1:2 copies
   into both the output and the NMOS mirror. With the amplifier limiting, the
   decision_delay block bench gave 223 ps for a rising output and 185 ps for a
   falling one at ss_cold, against 200 ps. A 1:2 copy into the NMOS mirror
   also held 240 uA in one static state. The NMOS mirror's branch is now a
   1:1 copy into a 1 um diode, the tail has ten units, and the pull-down copy
   is 2.3 times its diode. The committed slicer gives 191 ps and 187 ps at
   ss_cold, and the converter with its output inverter draws 187.8 uA at tt
   against the 0.2 mA budget (decision_delay, ``signoff sim
   benches/blocks/blocks.toml decision_delay --corner tt,ss_cold,ff_hot``).

Limiting amplifier offset (open)
   The limiting amplifier after the first pair should keep its offset, referred
   to the photocurrent, within 3 uA at 3 sigma, so that it takes little of the
   DAC's range. The post_amp bench (``signoff sim signoff/photon.toml
   post_amp --corner tt,ss_cold,ff_hot --schematic``, 20 mismatch samples at
   each corner) finds the photocurrents that
   balance the first pair and the amplifier's output and prints their
   difference. The design gives a sigma of 2.8 to 3.5 uA, about 10 uA at
   3 sigma (7.97 uA at 3 sigma over the 20 samples at tt of the row
   amplifier_offset in the clean-clone CI runs of commits c238d86 and
   af17588, extracted core; 6.88 uA in the CI run of commit e69cf7f, with
   all four blocks extracted and other mismatch draws), because the
   first stage's 2 um by 0.13 um pair sees only the first pair's gain of 1.5
   to 2.2 ahead of it. The kit's threshold mismatch
   (3.9 mV um) makes that pair's offset near 11 mV. Three larger first stages
   were tried in a scratch copy of the block bench that drove the slicer alone
   from 0.61 V inputs, each with 12 to 20 samples at the corner named. Offsets
   are given at the slicer input, where 2.5 mV is about 1 uA.

   * A first stage of 8 um and of 16 um at 0.13 um (tt). The offset sigma fell
     from 8.9 mV to 5.1 mV and 4.1 mV, but the chain's bandwidth at tt fell
     from 1.85 GHz to 1.10 GHz and 0.68 GHz, because the first pair then drives
     three to six times the capacitance.
   * A first pair at twice the current with half its load, so that its pole
     could carry a first stage of 16 um by 0.2 um, or 12 um by 0.13 um
     (ss_cold). The sigma was 7.1 mV and 8.9 mV, and the bandwidth 1.06 GHz and
     1.35 GHz, because the first pair's gain fell with its load and the second
     stage's offset then counted in full.
   * A first pair with a 5.3 kohm load and a first stage of 4 um by 0.2 um
     (ss_cold). The sigma was 4.7 mV (about 1.9 uA) at 1.25 GHz.

   Every attempt that came near the offset missed the 1.5 GHz bandwidth at
   ss_cold, and the offset shrinks only with the square root of the first
   stage's area while that area loads the first pair in direct proportion. The
   design keeps the bandwidth and stays listed in signoff/pending with its best
   figure. The calibration nulls the offset with the rest: the offset before
   calibration in the threshold bench is reported in the README's table, and
   the search's range (nulls from 1 to 53) covers it.

Limiting amplifier bandwidth on the extracted core (open)
   The chain from the slicer input to the converter's input reaches 1.57 GHz
   at ss_cold on the schematic but 1.01 GHz on the first drawn core, against
   at least 1.5 GHz (post_amp, ``signoff sim signoff/photon.toml post_amp
   --corner ss_cold``). Each amplifier node carries only about 7 fF of device
   capacitance, so 3 to 5 fF of wiring per node moved every pole down by 35 to
   40%. Removing every wiring capacitor of the eight amplifier nets from a
   copy of the extracted netlist gave back 1.57 GHz.

   * The first layout, with shared resistor banks and the tails in one column:
     1.01 GHz.
   * A redrawn amplifier, with each stage's loads over its pair, short
     vertical outputs, p and m lines kept apart and the tails moved above
     the signal wiring. The wiring fell to 2.4 to 4.2 fF a net, the per-stage
     poles rose to 1.87, 3.16, 3.49 and 3.20 GHz, and the chain reached
     1.08 GHz. This is the committed layout.
   * A first pair at three times its current (5 um tail strip) with 2.6 kohm
     loads, on the schematic with the first layout's wiring added as
     capacitors: 20.5 dB at 1.32 GHz, for about 70 uA more at tt and a first
     pair well above the 25 uA a side that keeps its input load small. It was
     not adopted.

   The row amplifier_bandwidth stays in signoff/pending with 1.08 GHz. The
   link rows at 12 uA, 1 mA and 2.5 Gb/s are met at every corner on the
   extracted core, so the chain's bandwidth is not what limits the receiver
   at these rates.

Limiting amplifier gain at ff_hot, and below the 26 dB aimed for (open)
   The chain from the slicer input to the converter's input gives 21.0 dB at
   tt and ss_cold and 18.9 dB at ff_hot on the extracted core (post_amp in
   the clean-clone CI run of commit 7fb7cba), against at least 20 dB at every
   corner and 26 dB aimed for. In the CI run of commit e69cf7f, with the
   bias block's shorter units, it is 21.4 dB at tt and ss_cold and 19.3 dB at
   ff_hot: the tail unit copies now sit at 10.0 to 10.5 uA (bias sign-off,
   bias_tail_unit) where they sat nearer 10 uA before. Per stage the gain is 1.97 at ss_cold and 1.59
   at ff_hot. The tails come from the fixed 10 uA reference, so at 85 C the
   pairs' gm/Id falls with kT/q (about 24% from 0 C), and the rppd loads are
   at bcs (the limiting level falls from 0.43 V to 0.34 V). The first pair
   gives most at ff_hot (2.20 against 1.46), so the loss is the three stages'.
   Three changes were tried on the schematic in a scratch copy of the
   receiver (``signoff sim signoff/photon.toml post_amp --corner
   ff_hot,ss_cold,tt --schematic``):

   * Stage loads of 19 um (5.0 kohm) in place of 17 um: 21.3 dB at ff_hot,
     but 1.42 GHz at ss_cold, and every stage's output sits about 25 mV
     lower (half the tail current times the added resistance), more than
     the second stage's tail keeps at the crossing ss_1v14_85c.
   * Stage pairs of 3 um in place of 2 um: 21.9 dB at ff_hot, but 1.19 GHz
     at ss_cold.
   * Stage loads of 18 um (4.75 kohm): 20.1 dB at ff_hot and 22.3 dB at
     ss_cold, but 1.49 GHz at ss_cold on the schematic, and the second
     stage's tail keeps 2.3 mV above saturation at the crossing ss_1v14_85c
     against 13.5 mV now (slicer_levels, ``signoff sim
     benches/crossings/crossings.toml slicer_levels --corner
     ss_1v14_85c,ss_cold --schematic``; 24.5 mV against 35.4 mV at
     ss_cold).

   Earlier tries for the 26 dB aim, at ss_cold: with 4.7 kohm loads the
   receiver bench gave 22.3 dB at 1.54 GHz; in the scratch bench, 80 uA
   stages with 5.3 kohm loads gave 21.7 dB at 1.50 GHz and with 6.6 kohm
   loads 26.6 dB at 1.05 GHz, and a fourth 80 uA stage, with 4.2 kohm loads,
   gave 21.0 dB at 1.64 GHz for 320 uA, over the 0.3 mA budget.

   With a fixed tail current the gain falls with temperature, and any change
   that restores it at ff_hot costs the bandwidth or the tail headroom at the
   slow corner. A tail current that rises with absolute temperature (a
   constant-gm bias for the amplifier's tails) would hold gm times R across
   the corners; it is a change to the bias block and is not built. The row
   amplifier_gain stays in signoff/pending with 19.3 dB at ff_hot. Every link
   row is met at ff_hot on the extracted core, so this gain is not what limits
   the receiver there.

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
   at ss_cold, and the 7 um units of the unit-gain fix below to 24.6 fF at tt,
   22.6 fF at ss_cold and 32.0 fF at ff_hot (dac_dc, code 42 with half set,
   out at 0.6 V). The drawn DAC now has one output cascode a bit (design
   review, R14), and carries 21.6 fF at tt, 20.5 fF at ss_cold and 22.9 fF at
   ff_hot at the receiver's operating point (input_load in the clean-clone
   CI run of commit e69cf7f, all four blocks extracted), against 15 fF.
   The cascodes are 0.13 um long, so their gm is only about ten times their
   output conductance, and a tenth of the capacitance behind each cascode
   reaches out: the units' drains, the switches and the source buses of
   bits 4 and 5, which run over the whole common-centroid array and carry
   about 39 fF of wiring each. Three attempts:

   * Cascodes at 0.65 uA per square (bit 5 6.4 um wide). Under the 1.4 by
     7 um units they had no headroom at ff_hot, where the units alone need
     0.31 V; under units of 2.8 by 3.5 um the DAC carried 25.3 fF at tt on
     the schematic at 0.6 V, 22.3 fF of it through the cascodes.
   * Units of 1.4 by 1.75 um (a saturation voltage near 0.2 V, a quarter of
     the drain area), cascodes at 1.6 uA per square with two fingers on one
     drain, and 1 pF on pc, which alone took about 3 fF off: 11.0 to 12.6 fF
     on the schematic at 0.6 V (dac_dc) and 12.4 to 15.0 fF at the
     receiver's operating point (input_load with the DAC as a schematic),
     then 20.5 to 22.9 fF once the DAC was drawn. Taken.
   * Other cascode sizes, in scratch copies: 1.5 times as wide made no
     difference on the schematic (19.9 fF at ff_hot either way at the
     receiver's operating point, in a copy that also had a narrower sink);
     half as wide took the cascodes to the triode edge at ff_hot (21.7 to
     27.4 fF there, with the same sink); and bits 3 to 5 at two and three
     times the length, with the width to match, in a copy of the drawn DAC's
     extracted netlist, gave 22.7 to 23.8 and 26.5 to 29.8 fF against 20.4
     to 22.7 fF, because their own drains grew faster than the leak fell.

   The row dac_output_load stays in ``signoff/pending`` at 22.9 fF. A
   gain-boosted cascode on bits 4 and 5, or a source bus of those bits with
   less wiring, is the next step. The dummy on rep_in is sized for the
   capacitance as it is, so the two inputs' loads match at tt
   (:doc:`design_review`, D4).

Output cascode settling (open, within the sequence)
   With the cascodes, a bit's cascode node floats while the bit is steered
   to the dump side, so it must charge again when the bit turns on. The
   DAC's step settles to 0.1 uA in 6.5 to 10.8 ns (dac_step with the
   replica stage as its load, 8.7 ns at tt) in place of 0.6 to 1.0 ns, and
   its glitch charge is 16 to 24 fC in place of 5 to 6 fC. rx_cal decides a
   bit about 20 ns after the code changes, and there the current is within
   0.015 uA of its final value at every corner, against steps of 1 uA, so
   the search still decides on a settled current. An earlier version of the
   bench read the error at 40 ns into an ideal 0.6 V source.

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

   With the output cascodes (R14), the units are 1.4 by 1.75 um and the bias
   block copies both the switch and the cascode into its pb and nb branches,
   so the copies' units sit where the DAC's units sit. dac_dc on the
   schematic (out at 0.6 V) gives a unit gain error against the bench's
   reference current of -0.33% at ss_cold, +0.21% at tt and +0.68% at
   ff_hot; against the ideal 10.5 uA the ten-step add reads 0.6 to 0.7%
   higher, because the bench's 10 Mohm across its reference adds that much
   to it. The unit margins at code 63 with half are 57 mV at ss_cold, 83 mV
   at tt and 86 mV at ff_hot (at code 0, 285 to 542 mV), the cascodes keep
   32 to 94 mV, and the largest switch drop is 24 mV at ss_cold. At ff_hot
   pb sits 0.84 V high, so the pb branch's cascode copy runs 112 mV into
   triode; a copy a quarter wider than the DAC's density holds its source
   within 0.01 V of the DAC's there. pb settles to 1 mV in 95 to 107 ns after
   the supply (107 to 221 ns before, dac_startup; the units' gates are a
   quarter of their former area) and pc to 5 mV in 70 to 87 ns. The DAC's
   noise is 0.123 to 0.135 uA rms (0.122 to 0.138 before, dac_noise).

DAC margins at the crossing corners (open)
   The string that sets pc holds the cascodes' sources a fixed drop below
   vdda, so the margins split differently where the resistors do not follow
   the transistors. In ``make crossings`` (dac_dc on the schematic, out at
   0.6 V), the least unit margin at code 63 with half falls to 28.6 mV at
   ss_1v14_0c_bcs and 32.7 mV at ss_1v14_85c, against 57 mV at ss_cold, and
   the least cascode margin is below zero, by 1 to 11 mV, at ss_1v14_85c,
   ff_1v14_85c, sf_1v14_85c and fs_1v14_85c, where the cascodes sit at the
   triode edge. The DAC's step against its reference stays within -0.48% to
   +0.79% at every crossing. A pc that tracks the units' saturation voltage,
   in place of a resistor drop, is the fix; it is not built.

Threshold error follows the null at ss_cold (open, within the limit)
   With the limiting amplifier in the slicer, the worst threshold error after
   calibration at ss_cold rose from 0.84 uA to 1.01 uA over its 20 mismatch
   samples on the extracted core (threshold, clean-clone CI runs before and
   after the amplifier; limit 1.5 uA). The amplifier's offset, about 2.6 uA
   sigma referred to the photocurrent, spreads the nulls wider: codes 34 to
   46 at ss_cold. In that run the error falls by 0.13 uA a code of null at
   ss_cold (correlation -0.76), against 0.05 uA at tt and 0.06 uA at ff_hot,
   so the ten-step add is not the same current at every null. Which part
   changes with the code (the DAC's step at the replica's operating point, or
   the replica's gain as its input current moves) has not been isolated; the
   drawn DAC with its output cascode comes next and will be measured against
   this figure.

   With the drawn DAC and its output cascodes (CI run of commit e69cf7f, all
   four blocks extracted), the worst error is 1.08 uA at ss_cold with nulls
   from 36 to 47, 0.91 uA at tt and 0.86 uA at ff_hot. The dependence on the
   null has not been fitted again in that run.

Testbenches
-----------

Link bench run time
   With a 5 ps step limit one link run took more than ten minutes. A 50 ps
   limit, with the simulator's own step control on the edges, gave the same
   error count in about two minutes. With the limiting amplifier in the core,
   on the 8-core machine of the clean-clone CI run of commit c238d86, a link
   run took 4 to 7 minutes under the full load of the sign-off. The 50 ps
   limit held 27656 time points in a link20 run at tt, most of them in the
   700 ns of calibration before the data, where only the clock moves. Runs of
   the sign-off's decks, copied from that CI run and changed in one setting
   each, run by hand with the kit's .spiceinit (signoff sets the models up
   its own way), gave:

   * Step limit 100 ps, 200 ps and 1 ns: 20179, 16501 and 13512 time points
     in link20 at tt. In link20 and link12 at tt, link2g5 and link1m at
     ss_cold, 100 ps and 1 ns gave the same error count (0), eye, power and
     recovery as each other: eyes 0.969, 0.547, 0.813 and 0.391 UI; 200 ps,
     run in link20 at tt and link2g5 at ss_cold only, gave the same. Against
     the 50 ps limit, link20 and link12 kept their eyes, link2g5 lost two
     steps of 1/64 UI (0.844 to 0.813 UI) and link1m gained one (0.375 to
     0.391 UI); power moved by 0.01% and recovery by less than 1 ps.
   * Step limit 20 ps, as a reference, in link2g5 at ss_cold: 47727 time
     points, eye 0.813 UI, delay 0.916 ns, recovery 209.7 ps, the figures of
     the 100 ps to 1 ns limits.

   The link benches now run with a 1 ns limit. In the CI run of commit
   af17588, every link run kept 0 errors and its calibration code at every
   corner; against the CI run of commit c238d86 (50 ps), 16 of the 18 eyes
   were the same, link12 at ff_hot gained one step (0.563 to 0.578 UI) and
   link1m at tt lost one (0.609 to 0.594 UI), and recovery moved by at most
   2 ps. link2g5 at ss_cold gave 0.844 UI in CI against 0.813 UI by hand, so
   the eye's last step depends on the set-up as much as on the step limit.

Sign-off run time
   The two sign-off runs should take at most 200 CPU minutes, so that a
   2-core machine finishes CI within its 120 minutes. The CI run of commit
   c238d86 took 336.3 CPU minutes on this 8-core machine (threshold about
   207, links 103, each the sum of its runs' wall times), where the same
   decks had taken 155.8 on the machine of the CI run of commit 7fb7cba.
   One threshold sample took 207 s under the sign-off's full load and 128 s
   alone, so the machine runs slower with all cores busy. Three attempts:

   * The threshold bench's clock in two counted bursts and a 5 ns step limit
     (next entry), and the link benches' 1 ns limit (above): the CI run of
     commit af17588 took 254.4 CPU minutes (threshold about 149, links
     about 78) and 35 minutes of wall time. Taken.
   * reltol 1e-3 in place of 1e-4: a third fewer time points, but the
     threshold bench then stopped with "timestep too small" in the
     photodiode's diode at ff_hot (sample 12), the trap that the tool notes
     give for the kit at this setting. Not taken.
   * KLU in place of the default sparse solver: 3% faster in a link run,
     within the noise of the load; trtol 20 in place of 7 in the threshold
     bench: the same 8323 time points and the same figures. Neither taken,
     and the tool notes keep KLU off for .noise.

   The rest is in the devices: 369 compact-model instances (DAC 108, gate
   bias 87, bias 56, core 52, capture flop 34) are evaluated at every
   iteration, and matrix load takes 86% of a threshold run. Each clock edge
   of calibration costs about 35 time points, which the flop's switching
   sets. The figure stays in signoff/pending at 254.4 CPU minutes. A 2-core
   machine of this kind is estimated, from the one sample's ratio of 128 s
   alone to 207 s under full load, at about 157 CPU minutes and 80 minutes
   of wall time; no 2-core run was made.

   The drawn blocks cut it. The extraction of a drawn block lists each
   unit source as a transistor of its own, and layout/merge_fingers.py joins
   the transistors that share all four nets, so every unit of a DAC bit and
   every unit of a bias branch becomes one device of the summed width (the
   kit scales mismatch with the whole area, so the bit keeps its units'
   spread). The DAC simulates 59 transistors in place of 115 and the bias 19
   in place of 60. The clean-clone CI run of commit e69cf7f took 178.5 CPU
   minutes for its five sign-off runs (175 of them in the photon
   configuration) and 32 minutes of wall time, within the 200 allowed. The
   same decks took 203.3 CPU minutes in the CI run of commit 1234735, which
   changed only documents. Dropping the 132 shorted dummies (every
   terminal on one net) from the extracted netlists, commit b85d9cf, gave
   205.4 CPU minutes and moved the mismatch draws, so it was taken back.
   The CI run of commit 3265c18, documents only, gave every figure of the run
   of e69cf7f again and took 218.5 CPU minutes, so the figure for the same
   decks rose from run to run by up to 22%. The item stays in
   signoff/pending at 218.5 CPU minutes. The time is in the calibration's
   clock edges in the threshold bench (about 62%) and the link benches
   (about 28%). Stopping the clock during the link benches' data would save
   about a fifth of their edges, but it would leave the capture flop idle
   while data is received, which the chip does not do, so it was not done.

   Loss-of-signal mode adds two benches at three corners each. A los run
   simulates 3.09 us with the clock running throughout (about 310 cycles
   against about 90 in a link run), and a threshold_los run 4.32 us with two
   clock bursts (139 cycles). In the ``signoff sim`` run of the two benches at
   three corners on commit ca852c1 (six runs on 8 cores), they took 28.0 CPU
   minutes together, about 7 a los run and 2.3 a threshold_los run, which the
   sign-off's full load will stretch. Three attempts at the cost of the
   clock edges, made on a copy of the threshold_los deck at tt run to 2.8 us
   by hand with the kit's .spiceinit:

   * Profile (``perf record``, 67 s): the PSP model's evaluation takes 52% of
     the CPU and the maths library under it 14%, ngspice itself 30%, and the
     Icarus co-simulation (libvvp) 0.07%. The logic's own cost is nothing to
     cut; the time is device evaluation at 3.2 iterations a time point.
   * Time points: 8066 accepted and 2249 rejected. 90 to 100 accepted points
     fall in each clock cycle of calibration, and 75 in each cycle of the
     reset burst, where no code changes, so the clock edges through the
     capture flop set the step even with the code held.
   * A clock with no breakpoints, a behavioural source of the same period and
     100 ps edges in place of the pulse sources (whose corners restart the
     step at every edge): 8605 accepted and 3736 rejected time points, and
     77 s against 68 s (both with other runs on the machine), with the same
     calibration code. Not taken.

   The los record is as short as its windows allow: calibration, one window
   for los to fall, 254 checked bits, and 1.5 us after the light's loss so
   that an assert up to the row's limit still shows. Ending the run once los
   rises would save about 45 of its 310 cycles but would hide an assert
   later than the first window with no change, so it was not done.

   The clean-clone CI run of commit b977a44, with both new benches, took
   146.0 CPU minutes for its five sign-off runs (144.3 in the photon
   configuration) and 23.4 minutes of wall time, within the 200 allowed, so
   the item is off signoff/pending. The earlier runs of 178.5 to 218.5 CPU
   minutes on fewer decks show how far the figure moves with the machine.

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

   With the limiting amplifier, a sample took about 207 s under the full load
   of the CI run of commit c238d86 (128 s alone). The clock source still ran
   all the time behind its gate, and each corner of its pulses set a time
   point and restarted the step small, about 15 points every 5 ns through
   the supply ramp and reset. Two pulse sources with a pulse count, 5 cycles
   at the start and 75 for calibration, give the same clock with no corners
   in between, and a 5 ns step limit (1 ns before) holds the quiet stretches:
   8323 time points against 14793 in tt sample 1, and about 149 s a sample
   under full load in the CI run of commit af17588. Over the 60 samples of
   that run, error and offset moved by at most 0.0002 uA against the CI run
   of commit c238d86, for example 0.44835 to 0.44845 uA in tt sample 1, and
   every calibration code stayed the same.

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

Placement density with loss-of-signal mode
   The window and change counters, the last-sample register and los added 12
   flip-flops, and the synthesised rx_cal grew to 4777 um2 (319 cells). The
   flow stopped in global placement with a density above 1.0, because the
   72 by 72 um core was then 92% full. The core is now 91.2 by 90.7 um inside
   a 127 by 128 um die, and the flow routes with no violation (``python3
   flow/bench.py``: setup slack 4.91 ns, hold slack 0.114 ns).

Raised code wrapped after a late los_en
   The range check at the end of the search allows nulls up to 53 with the
   mode off and up to 51 with it on. With los_en raised after a calibration
   with the mode off, a null of 52 or 53 plus 12 codes wrapped to code 0 or
   1 in six bits, a threshold far below the dark level. The raised code now
   saturates at 63, and the sar bench runs that case (null 52, mode turned on
   and off again after calibration).

PRBS phase of the sar bench
   The bench's bit period became a variable so that one case can run at
   2.5 Gb/s. Declared without a value, it held 0 at time zero, and the PRBS
   process ran through zero delays until the first initial block set it,
   which moved the PRBS phase against the clock. Every case still passed,
   but the light-stop residual changed from 1.63 to 1.07 uA. The variable now
   starts at the bit period, and the bench gives 1.63 uA again.

Servo mode
----------

DC servo first cut (open)
   The sink, its taps and twin (``cells/servo_sink.spice``) and dc_servo
   (``cells/dc_servo.spice``) are first-cut schematics, not yet in the
   receiver. ``signoff sim benches/blocks/blocks.toml servo_sink dc_servo
   --corner tt,ss_cold,ff_hot`` on the schematics of commit 96e33e9 gives a sink of 748 to
   1077 uA at full gate, 5.2 nA off at ff_hot, 3.3 fF on pd, an integrator of
   1.11 to 2.12 uS into 4.0 to 4.8 pF and a supply of 5.3 to 6.4 uA while it
   runs. Against the plan it misses:

   - a systematic offset of 11.0 to 22.5 mV at the integrator's input,
     because the output mirrors' copy changes with servo_gate's voltage
     (about 0.3 to 0.7 uA at the threshold through 33 kohm). A cascoded or
     folded output stage is the next step;
   - 2.13 fF (tt) and 2.58 fF (ff_hot) on each limiter output at 100 MHz
     against 2 fF (under 2 fF at 1 GHz at every corner), and the taps' 90 to
     150 kohm of resistive load, whose effect on the last stage's gain has
     not been simulated;
   - a gear that raises the integrator's current by 4.6 to 5.0 times, not
     8, because the input devices run out of drain room with the input 0.2 V
     above the common mode; it lasts 0.69 to 1.65 us over the corners, with
     22.1 uA (tt) and 23.9 uA (ff_hot) of supply while it is on, against 20;
   - a slew from the held level to 30 uA in the sink of 1.13 us at ff_hot
     and 2.59 us at ss_cold without the gear, against about 1 us, and a
     crossover of 1.09 MHz at ff_hot from the block figures with 33 kohm and
     the sink at 40 uA, against about 1 MHz;
   - about 0.55 uA in the sink at the held level at every corner, which adds
     to the dark threshold of servo mode.

   No mismatch samples, phase margin or droop figure, and no loop through
   rx_core were run. The pending key servo_mode lists the rest.

Loss of signal
--------------

Deassert level with mismatch (open)
   The raised threshold is the data threshold plus two DAC codes, so its
   spread is the data threshold's calibrated error plus twice the spread of
   one code's step at the replica. The plan took the worst calibrated error
   as 0.84 uA, which left the deassert level below 13 uA. The threshold
   bench's worst is now 1.08 uA (ss_cold, sample 17, every block extracted).
   ``make los-samples`` ran threshold_los with 20 mismatch samples at each
   corner on commit ca852c1's benches. The deassert level spans 11.05 to
   12.99 uA at tt, 11.04 to 13.30 uA at ss_cold and 11.12 to 12.95 uA at
   ff_hot, and the step of two codes 1.74 to 2.22 uA at ss_cold. Sample 17
   at ss_cold has a data threshold of 11.09 uA and a deassert level of
   13.30 uA, above the 13.0 uA of the row, which CI holds at the nominal
   calibration of each corner (11.69 to 12.05 uA). In that sample 13 uA
   light does not drop los, so the receiver would stay squelched at the
   level the los bench receives. A finer last step of the search, which
   narrows the calibrated error, is the planned fix; a third hysteresis code
   would raise the deassert level further, and one code would leave
   0.8 dB electrical, so the mode keeps two.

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
