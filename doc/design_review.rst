Fenmix design review findings
=============================

The plan was read against the specification before any design work, by reviewers who had no part in it and worked by hand from the kit's model files. Each finding below has a failing case that was worked through, and the plan was fixed before the circuits were drawn. The last column names the test or run that now covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - At gm/Id of 18 per volt the pair is in moderate inversion, where the square-law IIP3 formula reads 3 dB high, so the every-corner IIP3 falls to about +2.3 dBm.
     - high
     - The budget uses the moderate-inversion coefficient, and gm/Id, Rs and L were set from per-corner 1.9 GHz runs of fenmix_gm with its coils and coupling network.
     - the former transconductor characterisation deck, recorded in the design notes (section Transconductor at 1.9 GHz); the model testbench, which fits the transconductor at every corner; the iip3 row at every corner
   * - R2
     - A 1 pF RF coupling cap into a 0.2 to 0.4 pF gate costs 1.3 to 3.6 dB of gain, so the gain at fast, 85 C, falls to 1.5 dB or less.
     - high
     - The RF coupling caps are about 4 pF and the LO caps about 2 pF, at least ten times the gates they drive. The followers are body-tied in an isolated p-well.
     - conversion_gain row at every corner (twotone testbench)
   * - R3
     - A memoryless transconductor polynomial fitted on fenmix_gm alone misses the coil and the coupling divider, so the model reads 1 to 2 dB high.
     - high
     - The model characterises the transconductor at 1.9 GHz from the pins, through fenmix_cm, fenmix_gm and the coils, as a complex gain with a cubic term.
     - model_gain row at every corner (the model testbench, with the transconductor characterised from the pins through fenmix_cm and the coils in model/core.sp)
   * - R4
     - With EN low the IREF shunt keeps the testbench's 10 uA flowing, and the disabled figure could not see it.
     - high
     - IREF is opened by a series switch in power-down. The testbench reference has a finite compliance to its own rail, and idd_off_ua counts the VDD and IREF pins.
     - supply_disabled row (supply testbench)
   * - R5
     - A timestep error that repeats every 50 ns lands in the IM3 bins, so a true +2 dBm can read between +0.3 and +5 dBm.
     - medium
     - The extraction refuses IM3 within 10 dB of the floor. The testbench repeats the tones 3 dB higher and refuses an IM3 step outside 9 +/- 1 dB. A make target halves reltol and the maximum step.
     - tests/test_tones.py; the twotone post script; ``make twotone-tolerance`` (recorded in the design notes)
   * - R6
     - At fast, 1.98 V, with EN low and the LO running, LO_CM at VSS puts 2.36 V across every quad gate-drain oxide.
     - medium
     - LO_CM is pulled to VDD in power-down and the stack is opened below it.
     - quad_oxide row of signoff/fenmix.toml (supply.vox_quad_v at most 1.98 V, the supply testbench's disabled run, every corner)
   * - R7
     - The first planted fault (a replica pfet on an ungated line) cannot trip, because every line already dies with the reference.
     - medium
     - The planted circuit fault is the buffer headers' gates wired to EN instead of ENB.
     - the fault buffer_header_enable in signoff/fenmix.toml. In this circuit the wrong polarity leaves the sinks off, so it draws no extra current but lifts the IF outputs to 1.5 to 2.0 V, and it is caught by disabled_output rather than supply_disabled
   * - R8
     - A 50 uA replica current must charge the enlarged coupling and gate nets, and the wake-up reaches about 850 ns.
     - medium
     - ICM is about 200 uA, the gate resistors are about 5 kohm, and the mirror lines are driven from 100 uA.
     - wakeup row at every corner
   * - R9
     - At slow the on-switch of the quad reaches Vds = 0.08 V at the LO peak, under its Vdsat, while a quiescent-point check showed 0.26 V of margin.
     - medium
     - The headroom testbench steps every conducting device through the two-tone, now over a whole 50 ns beat (case S1 below).
     - saturation row (headroom testbench at slow)
   * - R10
     - A resistor headroom element fixes the tail's Vds while its Vdsat is highest at fast, so the tail can enter triode at the gain corner.
     - low
     - The headroom element under the replica is a saturated nfet_01v8 with its gate on RF_CM, so TAIL follows the tail's own Vdsat. The headroom testbench was run at fast as well while sizing.
     - a recorded headroom run at fast (design notes); saturation row at slow; conversion_gain at fast
   * - R11
     - Four load units in series leave each head's mismatch in full and give 11 to 12 mV of 3 sigma offset.
     - medium
     - Each load is two units in series by two in parallel, with the head terms in the budget.
     - if_offset row at typical and slow (offset testbench, 30 samples)

Second round: the first circuit and the load-injection revision
---------------------------------------------------------------

After the first circuit met every row on the schematic, its netlists and testbenches were read again with short copies of the two-tone testbench that added capacitance, and the load-injection revision of the plan was read by hand against the kit's model cards. A separate reading of the plan against the specification gave case S1, which was checked by simulation before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R12
     - DP and DN carried 15 fF of wire estimate, while the route across the pair array to the quad is more like 30 to 45 fF. At 45 fF the IIP3 at slow falls from +3.65 to +3.04 dBm and the gain at fast from 2.50 to 2.36 dB.
     - high
     - The quad is drawn directly above the pair, so DP and DN are short symmetric straps. The schematic estimates were raised to 45 fF before the circuit was re-centred, and the extracted core replaces them.
     - iip3 and conversion_gain rows with the extracted core (signoff/fenmix.toml); conversion_gain_extracted (signoff/fenmix_core.toml)
   * - R13
     - SP, SN, DEGP, DEGN and the RF gate nets carried no estimate, and neither did the coil terminals and their routes, which are never extracted. With all of them and R12 the gain at fast falls to about 1.7 dB.
     - high
     - spice/fenmix.spice keeps estimates for good on the routes outside the core (DEGP, DEGN and TAIL to the coils, and the RF and LO gate nets). The coil stays an inductor with its Q 10 loss. A make target sweeps the coil terminal capacitance from 0 to 200 fF.
     - conversion_gain at fast with the extracted core; ``make coil-capacitance`` (recorded in the design notes)
   * - R14
     - The headroom testbench probed devices by schematic name. A missing vector makes ngspice's ``let`` fail and keep the previous device's values, so after extraction the tail would silently read another device's margin. It also looked at one LO period only.
     - high
     - The headroom testbench walks the simulated netlist to every MOSFET, fails on any ngspice error, missing vector or unparsed line, and takes the least margin over a whole 50 ns beat at a 2 ps step.
     - saturation row with the extracted core; tests/test_headroom.py (a missing vector, a truncated or garbled record, an ngspice error in the log, a device deep in the hierarchy, the extracted flat form, an EN gate reached through a renamed port)
   * - R15
     - Within the first blocks no lever bought back both the gain at fast and the IIP3 at slow once realistic parasitics were in.
     - high
     - Two long pfet_01v8 sources inject part of each side's current into OUTP and OUTN, so the load resistance rises at the same drop while DP and DN get no extra capacitance.
     - conversion_gain and iip3 rows at every corner; the attempts recorded in the design notes
   * - R16
     - At ss and -40 C a pfet_01v8 threshold is near 1.18 V. At gm/Id of 8 the injectors' diode leaves its nfet feed 30 to 80 mV of saturation margin, and none at gm/Id of 6.
     - high
     - The injectors and their diode are sized for gm/Id of 12 or more, and the headroom testbench includes them and their feed.
     - saturation row at slow (headroom testbench, every MOSFET)
   * - R17
     - Shrinking the filter caps to keep RL C raises the ripple at twice the LO, and 4 dB more gain raises the buffer's share of IM3, so the IIP3 at slow would fall to about +2.6 dBm.
     - high
     - About 0.7 pF stays on each output. The coil was re-sized from a measured split of the IM3 at the core output and at the IF at slow.
     - iip3 row at slow; the IM3 split recorded in the design notes
   * - R18
     - The offset terms that scale with RL grow 1.4 to 1.6 times and the injectors add about 3 mV, for 11 to 12 mV against 15 mV.
     - medium
     - The quad's W L and the injected share were sized against the 30-sample run.
     - if_offset row at typical and slow (offset testbench, 30 samples)
   * - R19
     - The injectors' drain noise goes straight to the output, about 1 to 1.5 dB of noise figure.
     - low
     - Carried into the noise-figure estimate.
     - noise_figure stretch row (the model testbench), whose contributions list the injectors as a group of their own
   * - R20
     - Injectors of about 900 um2 each, interleaved with the load units, would put n-well edges inside the resistor array.
     - low
     - The injectors are one interdigitated pair with dummies in a shared n-well beside the load array.
     - the drawn core's LVS (signoff/fenmix_core.toml); if_offset with the extracted core
   * - S1
     - At slow, 1.62 V, -40 C, the two -25 dBm tones peak together once every 50 ns beat and swing each output by about 50 mV there, while one LO period (0.56 ns) sees almost no IF swing. A headroom figure taken over one LO period near the beat null can read +20 mV for a switch that has about -30 mV at the beat peak.
     - high
     - The saturation figure is the least Vds - Vdsat over a whole 50 ns beat after settling, at a 2 ps step.
     - saturation row (headroom testbench); tests/test_headroom.py

Third round: the model
----------------------

The model section of the plan was read once more against the specification and the measured figures of the drawn core, by hand from the kit's model files. The drawn core itself was read at the same time as a designer would, with runs of its testbenches outside the locked corners, which gave case S2.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R21
     - A transconductor deck that holds DP and DN with ideal sources and a quad deck without the pair leave the pair's own drain admittance (about 39 fF of Cgd and 38 fF of junction a side) out of both. The model's gain would read about 0.35 dB high and its IIP3 at slow about 1 dB high.
     - high
     - The transconductor and the quad are characterised in one deck (model/core.sp) with the real quad, LO, loads and buffer, 0 V probes between the pair's drains and DP and DN, and the extracted wiring of the core as lumped capacitors, DP and DN on the quad's side of the probes.
     - model_gain row at every corner (model testbench); ``make model-iip3`` (the model's IIP3 beside the iip3 row, recorded in the design notes)
   * - R22
     - A planted fault of one degeneration resistor at a quarter of its length moves the model's gain by only 0.36 to 0.49 dB, because each 5.73 um unit keeps its 68 ohm ends, so it can pass against a nominal error within 0.5 dB.
     - high
     - Both resistors of the fenmix_gm schematic at four times their parallel count (mult 20 for 5), exactly Rs/4 with the ends. The drawn core is left as it is.
     - the fault degeneration_quarter of signoff/fenmix.toml against model_gain; its gain error beside the nominal one at every corner in the design notes
   * - R23
     - The IIP2 mechanisms first listed were products of two mismatches or held down by the tail, so iip2_yield_pct would read 100% for any circuit.
     - medium
     - The model carries the terms first order in one mismatch: the quad's IM2 and DC steering per mV of switch-pair offset, the follower's IM2 per mV of its offset, and the common-mode IM2 current through the load ratio. The coefficients come from 2 mV threshold steps in the block decks.
     - iip2_yield stretch row; tests/test_model.py (a known mismatch gives a known IIP2); ``make iip2-check`` (recorded in the design notes)
   * - R24
     - The model's offset left out the injector ratio, about 3 mV at 3 sigma.
     - low
     - The injector ratio is drawn from separate fenmix_load instances (model/mismatch_load.sp) and enters the offset.
     - the model's offset_3sigma_mv, printed beside the if_offset row by the model testbench
   * - R25
     - .noise heats the source resistors with the corner, so a true 13 dB would read 12.1 dB at 85 C and 13.9 dB at -40 C.
     - low
     - The source resistors of model/core.sp carry temp = 16.85, and fenmix/noise.py refuses a deck in which they do not.
     - noise_figure stretch row at every corner; tests/test_noise.py
   * - S2
     - The specification holds saturation at slow, -40 C only, but at ss, 1.62 V, 85 C the tail of the drawn core kept only 7.5 mV of margin (45.4 mV at -40 C), because its Vdsat rises with temperature while TAIL is held by the replica.
     - medium
     - The tail was widened to 44 fingers of 7.5 um (330 / 0.5 um) with its bias diode scaled to keep the ratio, so every device keeps at least 30 mV at slow and at fast, at -40 and 85 C.
     - headroom runs at both ends of the temperature range at slow and fast (design notes, section Tail over temperature); ``make sweep-temperature``

Fourth round: beyond the specification
--------------------------------------

The revision that takes Fenmix beyond the specification (a quieter load, the remaining leaves drawn, the top level drawn and the two options) was read once more against the specification, the figures of the built design and the kit's files, by hand. The options come in later steps.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R26
     - With gamma of 1 a degenerated injector's noise falls only by 1 + gm R, about 3.2 at fast and 2.4 with gamma of 2/3, and at slow the drop across the resistor, the injector's Vdsat and 75 mV of upward swing over a beat ask for more than the 0.46 V that the load leaves.
     - medium
     - The injectors and their diode are pfet_01v8_lvt with res_high_po source resistors of ten and three 1.41 x 26 um units (about 0.2 V at tt), so PB_LOAD leaves the feed room. The injectors were drawn at 600 / 0.7 um, gm/Id of 15 at slow. The aim is the 14 dB stretch row at every corner with the injectors under 15% of the output noise.
     - noise_figure stretch row at every corner (model testbench: 12.87, 11.53 and 14.02 dB, injectors about 13%); saturation row; ``make sweep-temperature`` at -40, 27 and 85 C, where the injectors keep 16.5 to 27.8 mV at fast, under the aim of 30 mV; conversion_gain at fast (3.23 dB). The three attempts and the IIP3 that the injectors cost are in the design notes, section A quieter load, and the aims not met stand in signoff/pending.
   * - R27
     - The buffer schematic holds two ps2dn diodes from VSS to VDD, which Magic extracts only under the photo layer, so the drawn buffer cannot match.
     - medium
     - The Makefile writes build/lvs/fenmix_buffer.spice, the buffer's netlist without the two diodes, and signoff/fenmix_buffer.toml and signoff/fenmix.toml compare the layout with it. The deep n-well's capacitance comes back as wiring.
     - lvs of signoff/fenmix_buffer.toml
   * - R28
     - With the buffer drawn, the model's buffer deck would step @m.xbuffer.xm1 by its schematic name in a flat extraction of 94 fingers, and ngspice would stop. With the macro drawn, the model's reading of the top level and the testbenches' inclusion of spice/fenmix.spice would break.
     - high
     - The block decks take each drawn bias, cm and buffer block as its schematic netlisted under a name of its own (fenmix_bias_model and the others, generated into wiring.spice), so the follower's threshold step finds its device by model and nets (fenmix.blocks.follower_probes, which also finds every finger of a flat extraction), and the IIP2 testbench shares its threshold step lines. With the macro drawn and listed alone, the model reads the coils and their routes from the testbench fixture and lumps the flat macro's wiring capacitance by net: each capacitor goes to the core deck or to the view of the leaf that holds both of its nets, and one between two blocks is lumped to VSS at each end and counted. The headroom and IIP2 testbenches and the model's comparison run include spice/fenmix.spice and spice/fenmix_core.spice only where $SIGNOFF_NETLIST does not define fenmix or fenmix_core, and the IIP2 testbench finds quad switch M1 under the flat macro's net names.
     - model_gain at every corner of signoff/fenmix.toml with the whole macro extracted; the saturation row with the drawn macro (442 devices judged, as before the macro was drawn); tests/test_blocks.py, tests/test_headroom.py, tests/test_iip2.py and tests/test_modelbench.py (a flat macro, leaf cells, a cross-block capacitor and a netlist that lacks a needed subcircuit)
   * - R29
     - With every leaf extracted, each testbench of signoff/fenmix.toml simulates about 1.55 times as many devices, which puts CI past 120 minutes on a 2-core machine.
     - low
     - The drawn core's row and every leaf's row use the one-tone gain testbench (benches/gain.sp) instead of the two-tone. .ci/run keeps the simulations at once at or under the cores, prints the CPU time of its sign-off runs against 150 core-minutes, warns past 150 and fails past 220. The gain, wake-up, offset and headroom testbenches take the steps and settling times, and the transient decks the KLU solver, that tolerance runs allowed; the two-tone testbench keeps its step, records and settling.
     - the CPU time that .ci/run prints: 83 core-minutes in the last clean-clone CI, on a machine about twice as fast as the one of the 161 to 183 before the last cuts (design notes, sections CPU time, Settling before the records and Clean-clone runs of this tree)
   * - R30
     - Moving the buffer-enable patch into the top-level layout makes it a second layout fault, and probes inside the core void the supply testbench under the drawn macro.
     - medium
     - The patch wires the buffer's enable to EN in spice/fenmix.spice and in layout/fenmix.tcl alike (the buffer's enable line starts from the cm block's EN lane instead of its ENB lane), so LVS still matches and only disabled_output can catch it. DP, DN, LOP_G, LON_G, OUTP and OUTN, every net of the oxide figure, are labelled in the macro's top cell.
     - the buffer_header_enable fault of signoff/fenmix.toml; a patched copy of the tree passed LVS of signoff/fenmix_macro.toml and read if_off_mv 1741.9 at tt against the 100 mV of disabled_output
   * - R31
     - The extracted OUTP carried about 0.75 pF, of which the filter cap was 0.21 pF and the injector drains 0.34 pF, so opening the filter cap alone leaves the wide-IF pole near 430 MHz.
     - medium
     - The LVT injectors are 600 / 0.7 um instead of 900 / 1 um, and OUTP and OUTN now carry about 395 fF each without the filter cap against about 605 fF before (wiring from the extraction, devices from a small-signal count at tt). The wide-IF option is sized later from the extracted node.
     - the extracted OUTP and OUTN capacitance in the design notes, section A quieter load

Fifth round: the linearity back and the macro drawn
---------------------------------------------------

The steps that take the linearity back and draw the macro were read once more against the specification, the measured figures of the circuit with every leaf drawn and the project's own records, by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R32
     - The IIP2 aim cannot be measured in one record. At -15 dBm a tone each sample's IIP2 plus its floor margin is +67.1 to +68.1 dBm, and the spread refuses an IM2 within 10 dB of the floor, so no single record shows more than about +57.6 dBm, and the model's systematic phasor from one -25 dBm record of the core deck would be integration error of its own size.
     - high
     - The systematic IM2 is read from the difference of two runs without mismatch that share their integration error, the extraction as it is and the same extraction with every RF-to-LO coupling capacitor removed (fenmix.coupling.strip), in the whole mixer and in the model's core deck alike. A sample's random part is the sample less the run without mismatch. Each difference carries its floor margin.
     - ``make iip2-spread`` (doc/sweeps/iip2_spread.csv): the whole mixer's systematic IIP2 by difference is +92.51 dBm at tt, 18.0 dB above the difference's floor, and each of the 8 samples' random parts lies 11.6 to 39.0 dB above its own; the model's core deck reads the same difference at -15 dBm a tone, 9.9 to 16.6 dB above its floor, and carries it as a bound where it lies under 10 dB (slow); tests/test_blocks.py and tests/test_sweeps.py (a known difference, a difference under its floor, records on other time points, a truncated record)
   * - R33
     - A budget of 0.2 fF per coupling site lets the sites add up: with both cm sites at 0.2 fF the systematic IIP2 is about +63.8 dBm, and with the top level's routes as well about +57.8 dBm, while every site meets its own budget. DEGP and DEGN, which swing about half as much as RFP, had none.
     - medium
     - One budget for the sum over the extraction: each RF-side net's coupling to LOP less its coupling to LON, and likewise on the gate side, weighted by the impedance that it drives (53 against 44 ohm) and by its swing relative to RFP (DEGP, DEGN and the pair's sources at one half), under 0.5 fF per side referred to the pin side. fenmix_cm was redrawn with its LO units as a checkerboard, so each RF row faces one LOP and one LON unit alike.
     - ``python -m fenmix.coupling`` on the extraction (fenmix_cm -0.032 fF, fenmix_core +0.010 fF per side, against +4.579 fF before; the whole drawn macro -0.058 fF per side); tests/test_coupling.py (a known netlist, the LO nets swapped, a missing net refused); the systematic IIP2 of the whole macro by difference, +81.35 dBm at tt before the LO buffer, and above +93.4 dBm with it, where the difference holds no IM2 clear of its floor (``make iip2-spread``, design notes, section Sweeps on the drawn macro)
   * - R34
     - A median of 8 samples within 3 dB of the model's median is a coin toss, because the model's random IM2 is dominated by the quad term, whose 20 log spreads with a sigma of about 9.6 dB, so the 8-sample median spreads with about 3.4 dB.
     - medium
     - The model is judged on its deterministic parts: its systematic IM2 against the whole mixer's difference run within 1 dB, and its quad IM2 coefficient against the 2 mV step of the IIP2 check within 1 dB. The samples' ranks among the draws are printed for information only.
     - ``make model-iip3`` and the model testbench: the model's IIP3 is +0.21, +0.43 and -0.04 dB from the iip3 row at tt, slow and fast, met; its systematic IIP2 is 4.26 dB under the whole mixer's difference run and its 2 mV step figure 11.7 dB under ``make iip2-check``, both in signoff/pending after three recorded attempts (design notes, section The model's load cubic and the layout's own IM2); the samples' ranks are printed for information only in doc/sweeps/iip2_spread.csv
   * - R35
     - The macro cannot hold the planned placement in 30,000 um2. The leaves add up to 25,880 um2, the planned arrangement abuts to 267.2 x 149.8 um (40,030 um2), and the tightest placement that keeps the neighbours abuts to 221.6 x 135.5 um (30,030 um2) with no gap, strap or route.
     - medium
     - The floorplan was sketched with its channels, gaps and straps (design notes, section The macro drawn): the cm block over the bias block, the core beside them behind a 9 um gate channel, the buffer over the core's right end, a 4 um channel on the left and at the bottom, and metal5 straps over the edges. The coil routes leave the core straight down to its pins, so they add no area. The macro is 234.64 x 144.00 um, 33,788 um2.
     - fenmix.area_um2 of signoff/fenmix_macro.toml (33,788 um2 against the aim of 36,000)

Sixth and seventh rounds: the options
-------------------------------------

The two options, the LO buffer and the wide IF, were read once more against the specification, the built circuit's figures and small ngspice decks of single devices, stages and the direct LO path on the kit's models. The rows below are those of the LO buffer. R38 and R44 belong to the wide-IF mode and stand in section The wide IF.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R36
     - The direct LO caps stay on the gates in buffered mode, and with the LO pins on 50 ohm at zero amplitude they add 11.2 + j9.9 mS to LOP_G at 1.8 GHz, which cuts the buffered swing to about a fifth.
     - high
     - A series nfet_01v8 of 40 / 0.15 um on the pin side of each direct LO cap, its gate driven from LO_CM by a NOR of ENB and LOBUF, opens while LOBUF is high, and the open plates are held at LO_CM. The coupling cap is sized from the gate node's own capacitance. The buffered testbenches keep the fixture's 50 ohm LO sources connected at zero amplitude.
     - an AC run of the LO path: the direct path adds 0.043 + j0.466 mS to LOP_G at tt with the drawn cm block, against 11.2 + j9.9 mS before (design notes, section The direct LO switches); gain_lobuf, 4.28 / 4.78 / 3.40 dB at tt, slow and fast on the whole extracted macro (clean-clone CI run named in the README)
   * - R37
     - Idle drivers wide enough for 1.8 GHz leak past the disabled-current row, and the self-biased stages draw class-A current unless they are cut too.
     - high
     - Every stage of the buffer is fed through a shared header and footer of pfet_01v8 and nfet_01v8 of L 0.35 um, switched by the gates that form BUFEN from EN and LOBUF in the leaf. The disabled testbench runs with LOBUF low and again with LOBUF high.
     - lobuf_supply_disabled at fast on the whole extracted macro: 0.0023 uA with EN low, LOBUF high and the buffered LO running (supply_lobuf); supply_disabled in the direct mode, 0.027 uA
   * - R39
     - Gain and IIP3 hardly move with the LO drive, so a weak or dead buffer passes every buffered row of gain and IIP3.
     - medium
     - The buffered rows bound the LO at the gates: its peak within 25% of the design value and its 10 to 90% edge under 55 ps at every corner, read from the gain testbench with the direct LO at zero amplitude. A planted driver of half strength must trip one of them.
     - lobuf_lo_peak, now at -16, -10 and -4 dBm: 0.792 to 0.794 / 0.754 to 0.766 / 0.798 to 0.799 V at tt, slow and fast on the whole extracted macro with the limiter (clean-clone CI run named in the README), against 0.754 / 0.486 / 0.702 V at -10 dBm for the first drawn buffer; the half-strength driver, entered as the fault lobuf_half_driver, reads 0.625 V at slow and -16 dBm, so lobuf_lo_peak fails on it; lobuf_lo_edge still misses at every corner (108.2 / 154.6 / 86.1 ps) and stays in signoff/pending, out of reach within the supply row (design notes, sections Attempts at the edge and The LO buffer as a limiter)
   * - R40
     - The options' runs take CI past 120 minutes on two cores.
     - medium
     - The model's buffered figures run at tt only, in model_lobuf (model_modes before the model ran by block), which the planted degeneration fault does not rerun. The oxide figure comes from the buffered gain run, the buffered gain rows from the one-tone testbench, and the buffered IIP3 from one two-tone record at slow without the 3 dB step.
     - the count gate of .ci/run (design notes, section The CI count budget) and the CPU time that it prints
   * - R41
     - The headroom testbench leaves out only devices gated by EN or ENB, so the direct LO switches and every idle device of the LO buffer would fail the saturation row in the direct mode.
     - high
     - The testbench also leaves out every device whose gate is on LOBUF or on a net that the enable gates form (every device on such a net has its gate on an enable or a formed net, and no resistor or capacitor of the kit touches it), every device of a block that the run's mode turns off, and in the buffered mode the buffer's limiting inverters and drivers. It prints the count that it judges and each device that it leaves out.
     - tests/test_headroom.py (formed nets, a resistor that keeps a net out, both modes); the saturation row judges the same 442 transistor fingers in the direct mode as before, now as 25 merged instances, at 68.61 mV, and headroom_lobuf judges those and the 12 fingers of the self-biased stages (29 instances) at 67.92 mV at slow; IFW is an enable net too since the wide-IF mode, so the filter switches, the wide sinks and the mode logic are left out, and the direct mode still judges the same 25 instances (68.07 mV at slow in the clean-clone CI run named in the README)
   * - R42
     - No series switch on the gate side of the direct LO cap loses under 2 dB of LO, and a core-oxide switch on the pin side with its gate at VDD sees 1.98 + 0.4 V.
     - high
     - The switch is on the pin side with its gate at LO_CM, so it sees at most 1.46 V at fast, and its size was set from an AC run of the LO path at tt and slow with 0.2 pF standing for the off driver.
     - the direct mode's rows against the macro's figures before the buffer, in the CI run named in the README: two-tone gain 4.20 / 4.90 / 3.20 dB against 4.19 / 4.83 / 3.26 dB, IIP3 +6.97 / +5.93 / +7.60 dBm against +5.89 / +4.69 / +6.76 dBm, noise figure estimate 13.32 / 11.98 / 14.49 dB against 13.22 / 11.92 / 14.33 dB; the sizing table in the design notes, section The direct LO switches, and the buffer's idle pull-downs in section The idle buffer's load on the direct LO, and the two-tone settling
   * - R43
     - Standard stages gain under 1 at 1.8 GHz at slow, and off LVT devices leak twice the disabled-current row at fast.
     - high
     - The stages are nfet_01v8_lvt and pfet_01v8_lvt behind standard headers and footers of L 0.35 um, and no LVT device is left across the supply while the macro is off. The LVT pfet has no model under L 0.35 um, so the stages gain about 1.8 and 2.7 at slow, which is what leaves the edge row unmet.
     - lobuf_conversion_gain at every corner and lobuf_supply_disabled at fast on the whole extracted macro; lobuf_lo_edge and lobuf_lo_peak in signoff/pending, each out of reach within the 7.5 mA of lobuf_supply after the attempts of the design notes, section Attempts at the edge
   * - R45
     - Counted at the design notes' CPU times, the options' runs take an 8-core host past 30 minutes, and a budget set from a measured tree enforces nothing.
     - medium
     - .ci/run gates on the summed accepted transient time points of the sign-off runs (ngspice's rusage), with a budget of 1.6 times the count of the linearity tree measured on a clean clone of it, and keeps printing the CPU time. A missing or unreadable count fails.
     - scripts/ci_count.py and tests/test_ci_count.py; the design notes, section The CI count budget, which also records that the count follows the CPU time within 20% only between corners of one testbench, not between testbenches

The landed LO buffer
--------------------

The landed macro was run with both LO inputs driven at once, and one more fault was found. It is not a finding of the plan's reviewers.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R47
     - With LOBUF high and the buffered LO at -10 dBm, a direct LO left running at 0.8 V peak a side turns on the open series switch at each negative peak of its pin, because its gate sits at VSS and its pin side at 0 V DC. The rectified current drags LOP_G's mean from 1.10 to 0.31 V at fast, the buffered gain falls to -13.6 dB at fast and -78.4 dB at slow, and the quad oxide reaches 2.013 V at fast.
     - high
     - Each direct LO path is series-shunt-series: two nfet_01v8_lvt switches of 40 / 0.15 um in series, gated by DIRECT_ON, with their middle node held at VSS in buffered mode by an nfet_01v8 shunt of 10 / 0.15 um, which an inverter of DIRECT_ON at the LO_CM level gates. The LVT series switches were chosen from extracted runs of the standard-Vt and LVT variants (design notes, section The path held open against a running direct LO), and the direct mode stays within 0.3 dB of its figures before.
     - lobuf_gain_direct_running and lobuf_oxide_direct_running of signoff/fenmix.toml (gain_lobuf with a_lo at 0.8 V) on the whole extracted macro in the clean-clone CI run named in the README: 4.28 / 4.76 / 3.40 dB of buffered gain and 0.834 / 0.875 / 0.796 V of quad oxide at tt, slow and fast; the direct mode's rows in the same run, within 0.3 dB of the figures before (gain 4.15 / 4.86 / 3.13 dB, IIP3 +6.90 / +5.66 / +7.50 dBm, noise figure estimate 13.40 / 12.03 / 14.59 dB); the saturation rows, which judge the same devices as before in each mode (25 and 29 merged instances)

The limiter
-----------

The plan's revision of the LO buffer as a limiter carries one more finding of its reviewers, on the stability row.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R46
     - Both sides of the buffer share its switched rails and their decoupling, so a loop through the rails moves LOP_G and LON_G in phase. A row on LOP_G less LON_G alone reads a full-swing rail oscillation as about 16 mV with a 2% divider mismatch and 1 ps of skew, and passes, and a run that starts from a symmetric operating point may never grow the oscillation.
     - high
     - Three rows judge LOP_G less LON_G, the gates' common mode less its mean and the drivers' switched rail less its mean, each under 20 mV peak over the last 20 ns of a run that steps LOBUF from low to high with the buffered LO at zero amplitude (benches/stability_lobuf.sp, fenmix/stability.py). The same run prints the start-up and the quad oxide while the coupling caps recharge. Each front stage has a header of its own and no footer, the drivers' header has a gate net of its own, and 1.05 pF holds the front headers' shared gate at AC ground, after the testbench found rings through a shared header gate in the design runs and in the first drawing (design notes, section The LO buffer as a limiter).
     - lobuf_stability_diff, lobuf_stability_cm and lobuf_stability_rail of signoff/fenmix.toml on the whole extracted macro in the clean-clone CI run named in the README: 0.001 / 0.004 / 0.001 mV of difference, 0.093 / 1.269 / 0.069 mV of common mode and 0.000 / 0.003 / 0.000 mV on the drivers' rail at tt, slow and fast, with a start-up of 29.5 / 79.3 / 23.0 ns and at most 0.849 V of quad oxide while the coupling caps recharge; the same testbench at -40 and 85 C and 1.62 and 1.98 V at every process corner, at most 1.94 mV of common mode (design notes, section Stability over supply and temperature); the refused seven-stage variant (doc/attempts/lobuf_attempt_18.md) fails the common-mode and rail rows at tt and fast (736 and 569 mV, 102 and 125 mV) while its difference reads 8.4 and 16.5 mV

The wide IF
-----------

The wide-IF mode carries two findings of the sixth and seventh rounds.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R38
     - At a 300 MHz IF each follower drives 4.27 mS against 2.36 mS at 100 MHz, so its IM3 grows with its current swing and the wide IIP3 at slow comes out near +1.6 to +2.7 dBm with today's sinks.
     - high
     - An IM3 split at a 300 MHz IF at slow on edited copies of the drawn macro's extraction (IIP3 at the IF pins and at OUTP less OUTN from one record) read +3.56 dBm with the caps switched out, 2 dB of it lost in the buffer, and showed that more sink current alone made it worse, because the 60 um headers dropped 0.48 V at 1.84 mA. The headers are 120 / 0.35 um in both modes, and IFW switches a second sink of 75 / 0.5 um onto each follower (1.75 mA a follower), which read +5.42 dBm at slow and left 0.67 mA under the wide supply row at tt (design notes, section The wide-IF mode).
     - wide_iip3 at slow and wide_supply at tt of signoff/fenmix.toml on the whole extracted macro in the clean-clone CI run named in the README: +5.46 dBm and 5.84 mA; `make sweep-wide` on the same tree, +6.86 / +5.46 / +7.53 dBm at tt, slow and fast (doc/sweeps/wide_mode.csv)
   * - R44
     - The plan's poles droop 0.71 to 0.77 dB from 100 to 250 MHz and the default mode's extra droop adds about 0.32 dB, so a 1 dB droop row fails a working wide mode, while one stuck switch droops only about 0.3 dB more.
     - high
     - The droop row allows 1.3 dB at tt, and a second row of the same run holds IFP against IFN at 250 MHz within 0.3 dB. The testbench holds the RF at 1.900 GHz and moves the LO from 1.800 to 1.650 GHz, because a first version that moved the RF read 1.31 dB, the RF path's own slope included. The planted fault wide_switch_stuck names the side row.
     - wide_droop and wide_side of signoff/fenmix.toml on the whole extracted macro in the clean-clone CI run named in the README: 0.78 dB and 0.08 dB; the fault wide_switch_stuck reads 0.968 dB of IFP against IFN and a droop of 1.132 dB on the drawn macro (design notes, section The wide-IF mode), and the faults check of the same CI run

The model by block
------------------

The ninth round read the model's code by block, the noise figure and the behavioural view against the specification, the plan, the built tree and a finished clean-clone CI run of it. R48 belongs to the model by block. The round's other findings belong to the steps that follow it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R48
     - Running the model's block decks side by side as they were leaves a corner at about 308 s, because the core deck was one ngspice run of five 140 ns transients (279 s of the testbench's 317 s at tt) and the load, buffer and noise decks took their operating point from its base record, so CI stays near 29 minutes.
     - high
     - Each core record is a deck of its own, and the load, load two-tone, buffer and noise-load decks start as soon as the base record is read. One pool runs every deck of a corner, each in a folder of its own, at most FENMIX_MODEL_JOBS at once, and the pools of one CI run share the slot files that `.ci/run` names in FENMIX_MODEL_SLOTS, so that at most ``nproc`` simulations run at once. A failed deck stops the pool and fails the testbench with its log named. The buffered and wide modes are two testbenches, model_lobuf and model_wide.
     - the clean-clone CI runs of 3b014d8 and of 47b7883, the run named in the README: 1008 s and 985 s in all on 8 cores (2030 s for c96818a on the same guest), and 3164 s for 3b014d8 and 3000 s for the code of 47b7883 on 2 of the cores, with every value of every spec/values.csv and every number of each model.json equal to that of c96818a's run, and every testbench's time points equal but the repeated buffered point that was removed; ``signoff sim signoff/fenmix.toml model`` at tt, slow and fast took 100, 101 and 105 s against 274, 286 and 281 s (design notes, section The model by block, run side by side); tests/test_modelbench.py (the garbled deck tests/cases/model_garbled.sp, a crashed deck, the dependent deck and the shared slots)

The noise re-centred
--------------------

R49, R50, R52 and R53 of the ninth round belong to the noise figure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R49
     - The supply left for the noise is 50 uA, not 0.78 mA. The buffered mode carries the same core, and lobuf_supply read 7.450 mA against its 7.5 mA, so 0.2 mA more tail current for the direct mode fails a met row.
     - high
     - No branch was given more current. The transconductance comes from less degeneration (Rs of five 0.55 um units, 20.8 ohm at tt, and 8.25 nH coils), and the cm block's replica and shift resistors carry the same ICM. The shorter Rs leaves TAIL about 19 mV higher, so the tail draws 16 uA more on its output curve, which both supply rows keep within their limits and the direct mode within the 4.47 mA that this finding allows it.
     - lobuf_supply and supply_enabled in the clean-clone CI runs of 218e5d4 and b9dde12: 7.465 mA and 4.439 mA at tt, 16 uA each over the run of 47b7883, because the tail sits about 19 mV higher on its output curve
   * - R50
     - The first aim of the plan spends the main figure's margin. 13.5 dB at fast needs about 1.8 dB more transconductance, which puts the IIP3 near +3.7 dBm at slow and the wide mode's near +3.5 dBm.
     - high
     - The aims are ordered as the finding asks. The noise figure estimate meets 14 dB at every corner, the IIP3 keeps at least +4.5 dBm at every corner and wide_iip3 at least +4.0 dBm, and 13.5 dB at fast is missed, because the Rs and coil attempts buy about 0.7 dB of noise figure for each 0.75 dB of IIP3 and the 1.08 dB that it needs would leave about +4.4 dBm at slow. The shorter Rs was chosen over the smaller coil, because it costs about 0.64 dB of IIP3 for each dB of gain against 1.07 dB and also removes part of the resistors' own noise.
     - noise_figure, iip3 and wide_iip3 in the clean-clone CI runs of 218e5d4 and b9dde12: 12.42 / 11.00 / 13.68 dB, +6.00 / +4.69 / +6.73 dBm at tt, slow and fast, and +4.42 dBm; the attempts are in the design notes, section The noise re-centred
   * - R52
     - The headroom aim watches ss, 85 C alone, while the noise levers can cost headroom at ff, 85 C.
     - low
     - The headroom testbench was run at ss and ff, 1.62 and 1.98 V, -40 and 85 C before and after, on the whole extracted macro. With the shorter Rs alone three ff points fell by 0.26 to 0.52 mV, where the pair limits, so the shift resistor of the cm block was lengthened from 3.2 to 3.3 um (LO_CM about 4 mV higher), and the replica's head resistor follows the shorter Rs units. Every point is now higher than before, 45.96 mV at ff, 1.62 V, 85 C the least (43.54 mV before), and 55.05 mV at ss, 1.62 V, 85 C (39.57 mV).
     - headroom design runs at the eight points, recorded in the design notes, section The noise re-centred; the saturation row at slow in the clean-clone CI runs of 218e5d4 and b9dde12: 82.35 mV against 68.07 mV
   * - R53
     - The half-strength driver fault is caught by 5.1 mV, and a lighter quad raises the faulted peak past the band.
     - low
     - The quad and its gate capacitance are unchanged, so the LO buffer's coupling caps keep their 230 fF. The fault was run again by the faults check.
     - the faults check of the clean-clone CI runs of 218e5d4 and b9dde12, lobuf_half_driver: caught at 0.6247 V at slow and -16 dBm against the band's 0.63 V, as before

The behavioural view
--------------------

R51 and R54 of the ninth round belong to the behavioural view.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R51
     - A view whose commutation is a smooth function of the LO is linear in the signal, so with the transconductor's own cubic its IIP3 reads about 4.9 dB high at tt, about 4.0 dB in the buffered mode and 4.9 dB in the wide mode.
     - high
     - The view's transconductor is a tanh, and its saturation current is fitted for each mode and corner so that the view's IM3 at -25 dBm on the worse side, through the view's own IF response, gives the model's whole IIP3. On the re-centred circuit the transconductor's own cubic would have read the IIP3 4.5 dB high at tt, 3.8 dB in the buffered mode and 4.5 dB in the wide mode (3.6 to 5.7 dB over the three corners), by the model's IM3 of each block.
     - view_iip3 in `signoff run signoff/fenmix_view.toml` of the clean-clone CI runs of 4e288f6 and 876535a: +5.989 dBm on the view against +6.002 dBm on the extracted macro at tt, with the IM3 rising 8.91 and 8.98 dB for the 3 dB step to -22 dBm; tests/test_view_parameters.py (the saturation current back from its IM3, and the known runs giving the model's IIP3 through the view's equations)
   * - R54
     - The view's parameters have no source: model.json holds no pin impedances, no follower output impedance, no supply current and no disabled state, and the modes' records exist at tt only. Judging every mode at every corner in CI would not fit the count budget.
     - high
     - `make view-parameters` runs the model testbench in every mode, the supply testbench of every mode, the gain testbench at three LO levels, the buffered gain testbench and the pin testbench view_ports at tt, slow and fast, and view/parameters.py writes one card a corner into view/fenmix_view.lib, which says that it is generated and names its run. CI judges the view's gain at every corner, its IIP3 and its wide gain at 300 MHz at tt and its disabled outputs at every corner, with the view's step set by a tolerance run (8 ps for the gain decks, 4 ps for the two-tone), and a planted fault of the two IF modes' load poles swapped.
     - the view's rows in `signoff run signoff/fenmix_view.toml` of the clean-clone CI runs of 4e288f6 and 876535a (gain +0.055, +0.072 and +0.041 dB at tt, slow and fast, wide gain -0.001 dB, the fault caught at -1.17 dB) and the count gate of `.ci/run`, 5,592,146 time points against 5,850,062, 312,663 of them the view's configuration's; tests/test_view_parameters.py (a known record gives known parameters, and a missing or garbled figure fails); the tolerance run in the design notes, section The behavioural view
