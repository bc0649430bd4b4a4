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
     - ``make char-gm_rf`` (recorded in the design notes); the iip3 row at every corner
   * - R2
     - A 1 pF RF coupling cap into a 0.2 to 0.4 pF gate costs 1.3 to 3.6 dB of gain, so the gain at fast, 85 C, falls to 1.5 dB or less.
     - high
     - The RF coupling caps are about 4 pF and the LO caps about 2 pF, at least ten times the gates they drive. The followers are body-tied in an isolated p-well.
     - conversion_gain row at every corner (twotone testbench)
   * - R3
     - A memoryless transconductor polynomial fitted on fenmix_gm alone misses the coil and the coupling divider, so the model reads 1 to 2 dB high.
     - high
     - The model characterises the transconductor at 1.9 GHz from the pins, through fenmix_cm, fenmix_gm and the coils, as a complex gain with a cubic term.
     - model_gain row at every corner (the model testbench, not built yet, listed in signoff/pending)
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
     - supply testbench, disabled run, at every corner; the goal on supply.vox_quad_v of 1.98 V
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
     - The headroom testbench steps every conducting device through one LO period with the two-tone applied.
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
