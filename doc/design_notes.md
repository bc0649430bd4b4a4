# Fenmix design notes

These notes keep what was run while the circuit was sized, the core was drawn and the model was built, what was seen, and each design failure with its cause and fix. The first sections size the first circuit, the section on load current injection re-centres it on the floorplan's wire loads, and the sections on the drawn core give the extracted figures. Every figure comes from the schematic (xschem leaf netlists with the hand-written upper levels and their wire-load estimates) unless it says that it comes from the extracted core.

## Transconductor at 1.9 GHz

The pair, its degeneration and the coil were sized with the transconductor's block characterisation deck, which the project carried while the first circuit was sized and ran at tt, slow and fast with a corner header of its own. The characterisation decks are gone: the model testbench now characterises every block at the corner it is judged at, through sign-off's own header (the architecture, section "Model"). The deck drove fenmix_cm and fenmix_gm with their two coils (L with a series loss of omega L / 10) from 50 ohm per side, held DP and DN at 0.58 V with ideal sources as a quad-like load, biased through fenmix_bias from a 10 uA testbench reference, and read the differential drain current. Small-signal figures came from an AC run at 1.9 GHz, and IIP3 from a two-tone transient (1.900 and 1.920 GHz, -25 dBm each at the pins) with the IM3 of the drain current at 1.880 and 1.940 GHz. Every figure of the first table below and of the sections on bias and on the quad, loads and buffer comes from those decks on the first circuit, before the load current injection and before the tail was widened.

| Corner | gm/Id (1/V) | DC degeneration, Rs + coil loss (ohm) | abs(1 + gm Zs) | Gm from the pins (mS) | Coupling divider (dB) | IM3 of the drain current (dBc) | IM3 above the floor (dB) | IIP3 at the pins (dBm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 17.7 | 47.2 | 2.22 | 6.79 | -0.23 | -67.2 | 69.7 | +8.61 |
| slow | 20.9 | 51.6 | 2.46 | 6.77 | -0.20 | -67.7 | 63.6 | +8.83 |
| fast | 15.5 | 42.5 | 2.04 | 6.84 | -0.27 | -66.6 | 78.3 | +8.31 |

These were the first circuit's sizes (pair 150 um, Rs of five 5.73 x 2.2 um units in parallel, 6.5 nH coils), run with the kit's ngspice start-up file as sign-off runs. The pair and Rs are unchanged since, and the coils are now 8.75 nH. The transconductor alone has 5 dB more IIP3 than the whole mixer (see below), so the quad and the buffer set the mixer's linearity, not the pair.

The sizes were chosen from a sweep of pair width, Rs and L at slow and fast, made with scratch copies of the same deck. The sweep ran before the headroom element of the replica stack was changed (see the failures below), so its TAIL was 25 to 60 mV higher than in the final cells. It also ran without the kit's ngspice start-up file (see the failures below), so only its differences are used, not its absolute values.

| Pair W (um) | Rs (ohm) | L (nH) | Gm at fast (mS) | IIP3 fast / slow (dBm) |
| --- | --- | --- | --- | --- |
| 60 | 40 | 4.5 | 6.70 | 7.36 / 8.12 |
| 60 | 40 | 3.5 | 7.03 | 6.70 / 7.35 |
| 60 | 25 | 4.5 | 7.43 | 6.32 / 6.53 |
| 60 | 30 | 3.5 | 7.61 | 5.88 / 6.13 |
| 80 | 40 | 4.5 | 7.09 | 7.05 / 7.73 |
| 80 | 30 | 4.5 | 7.64 | 6.26 / 6.57 |
| 100 | 40 | 4.5 | 7.35 | 6.91 / 7.53 |
| 100 | 30 | 4.5 | 7.94 | 6.08 / 6.34 |
| 80 | 30 | 5.5 | 7.16 | 7.21 / 7.64 |
| 100 | 35 | 4.5 | 7.64 | 6.51 / 6.95 |
| 120 | 40 | 4.5 | 7.54 | 6.86 / 7.43 |
| 100 | 40 | 4.0 | 7.56 | 6.47 / 7.04 |
| 150 | 40 | 4.5 | 7.75 | 6.88 / 7.38 |
| 120 | 35 | 4.5 | 7.84 | 6.44 / 6.84 |

The 60 um pair of the plan's first cut gives too little Gm at fast for the gain row. A 150 um pair (30 fingers of 5 um) with Rs of 40 ohm and 4.5 nH keeps the transconductor IIP3 near +7 dBm at both corners with the most Gm at fast. At that size the pair sits at gm/Id of 15.5 to 21.8 per volt over the corners, above the plan's 12 to 16.

### Coil and the IIP3 row

The coil was set in the whole mixer, because the quad and the buffer add most of its IM3. Each attempt below is one run of the two-tone testbench (`signoff sim signoff/fenmix.toml twotone`, or the same deck from a scratch copy where it says so) on the schematic.

| Attempt | Change | Gain at fast (dB) | IIP3 at slow (dBm) | Result |
| --- | --- | --- | --- | --- |
| 1 | 4.5 nH, no load filter, p-well diodes out (scratch copy, plain start-up) | 3.58 | +2.29 | IIP3 row missed |
| 2 | 4.5 nH with the 0.5 pF load filter caps (scratch copy at tt only, plain start-up) | | +3.94 at tt against +3.41 without the caps | buffer IM3 reduced |
| 3 | 6 nH with the filter caps (sign-off run) | 2.76 | +3.31 | both rows met, 0.31 dB of IIP3 margin |
| 4 | 6.5 nH (scratch copy with the kit start-up) | 2.50 | +3.65 | both rows met, margins balanced |
| 5 | 7 nH (scratch copy with the kit start-up) | 2.23 | +3.98 | gain margin too thin |

The design keeps 6.5 nH, which leaves about 0.5 dB of gain at fast and 0.65 dB of IIP3 at slow. Both margins are thin, and the drawn core's parasitics will cost gain.

## Bias and common modes

The bias characterisation deck of the first circuit ran fenmix_bias, fenmix_cm and fenmix_gm with their coils, drains held at 0.58 V, from the 10 uA testbench reference, then again with EN low, then through an EN edge of 1 ns. Its tail was 44 fingers of 5 um, so the tail Vdsat, TAIL and the saturation margins below no longer describe the widened tail (44 fingers of 7.5 um).

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Tail current (mA) | 1.90 | 1.81 | 1.97 |
| ICM (uA) | 189 | 178 | 197 |
| RF_CM (V) | 0.953 | 0.998 | 0.912 |
| LO_CM (V) | 1.145 | 1.197 | 1.089 |
| LO_CM - RF_CM (V) | 0.192 | 0.199 | 0.177 |
| TAIL (V) | 0.215 | 0.187 | 0.244 |
| Tail Vdsat (V) | 0.165 | 0.129 | 0.196 |
| Least saturation margin in these three cells (mV) | 50 | 58 | 48 |
| Disabled current, VDD, IREF and drains (uA) | 2.5e-5 | 2.8e-5 | 4.0e-4 |
| Tail current within 2% after EN (ns) | 101 | 128 | 76 |
| RF gates within 5 mV after EN (ns) | 151 | 186 | 118 |

With the kit's start-up file the mirror gives 5% less tail current than the plain mode did (2.00 mA at tt), because it bins the multi-finger devices by finger width.

The headroom element under the replica is a saturated nfet_01v8 (4/0.15) whose gate is on RF_CM, so TAIL follows the tail's own Vdsat and its margin stays near 60 mV at every corner (the design review's R10).

## Quad, loads and buffer

Six characterisation decks of the first circuit (quad conversion, quad headroom, buffer gain, buffer off, load resistance and core conversion) exercised these cells with stand-ins for the others: ideal 1 mA sources with an RF current on top in place of the pair, LO through 2 pF and 5 kohm to an ideal LO_CM of 1.3 V, and 2-finger diodes for NB_TAIL and NB_BUF. The loads and filter caps have changed since (see the section on load current injection).

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| DP at LO crossover (V) | 0.567 | 0.500 | 0.632 |
| OUTP, OUTN (V) | 1.336 | 1.107 | 1.571 |
| IFP, IFN (V) | 0.610 | 0.330 | 0.886 |
| Load resistance (ohm) | 464 | 513 | 409 |
| RF current to differential IF at 100 MHz (ohm) | 237 | 264 | 207 |
| Switching efficiency against (2/pi) RL | 0.934 | 0.932 | 0.932 |
| LO divider into the quad gates (dB) | -0.72 | -0.63 | -0.83 |
| Buffer gain into 2 pF and 1 kohm (dB) | -1.29 | -1.24 | -1.37 |
| Follower gm (mS) | 15.4 | 17.0 | 14.2 |
| Least Vds - Vdsat with a two-tone, switch / follower / sink (mV) | 279 / 870 / 391 | 140 / 916 / 141 | 430 / 785 / 644 |
| Disabled supply current of these cells (uA) | 0.015 | 0.068 | 2.9e-6 |
| Whole core with the real fenmix_gm and ideal common modes, pins to IF (dB) | 4.01 | 4.94 | 2.81 |

The buffer loses 1.2 to 1.4 dB against the plan's 1.0 dB. It is limited by the follower gm against the 2 mS per side of the load, and a wider follower gains only about 0.1 dB. The quad's gates add about 155 fF to each LO net, which costs 0.6 to 0.8 dB of LO amplitude.

## Whole mixer, first circuit

The sign-off testbenches run the whole mixer, every block as transistors. One `signoff run signoff/fenmix.toml` on the first circuit (6.5 nH coils, no injection, the first wire-load estimates) gave:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Conversion gain (dB) | 3.62 | 4.49 | 2.50 |
| IIP3 (dBm) | +4.90 | +3.65 | +5.77 |
| Each tone at the pins (dBm) | -25.19 | -25.17 | -25.22 |
| IM3 rise for the 3 dB step (dB) | 9.17 | 9.14 | 9.19 |
| IM3 above the off-grid floor (dB) | 22.2 | 23.8 | 21.5 |
| IIP3 from the step run (dBm) | +4.81 | +3.58 | +5.67 |
| Enabled supply current (mA) | 4.31 | 4.04 | 4.52 |
| Disabled supply current, VDD and IREF pins (uA) | 0.079 | 0.232 | 0.190 |
| IF outputs with EN low (mV) | 0.10 | 0.12 | 0.16 |
| Worst quad oxide voltage with EN low and the LO running (V) | 0.50 | 0.65 | 0.44 |
| Wake-up (ns) | 57.5 | 76.5 | 41.5 |
| IF offset, mean and sigma over 30 samples (mV) | 0.77, 2.2 | 0.80, 2.4 | |
| IF offset, \|mean\| + 3 sigma (mV) | 7.4 | 8.05 | |
| Least Vds - Vdsat over one LO period (mV) | | 50.2 (tail) | 37.5 (tail) |

The headroom figure at fast comes from `signoff sim signoff/fenmix.toml headroom --corner fast`, run while sizing (the design review's R10). At slow the tightest devices are the tail (50 mV), the replica's headroom nfet (75 mV) and the pair (120 mV). At fast they are the tail (37 mV), the pair (70 mV) and the headroom nfet (87 mV).

## Load current injection

The sections above size the first circuit, whose wire-load estimates were low. The circuit now carries the floorplan's estimates and two pfet current sources that inject part of each side's DC current at OUTP and OUTN (the architecture, section "Revision after the first circuit: load current injection"). Every figure in this section comes from the schematic with those estimates.

### Wire-load estimates

| Net | Estimate | Where it is |
| --- | --- | --- |
| DP, DN | 45 fF each | fenmix_core |
| DEGP, DEGN | 60 fF each, 30 fF of the pair source (SP, SN) lumped with 30 fF of the Rs to coil-pin strap | fenmix_core |
| OUTP, OUTN | 40 fF each, the quad drains routed past the injectors to the buffer | fenmix_core |
| TAIL | 30 fF | fenmix_core |
| LOP_G, LON_G inside the core | 20 fF each | fenmix_core |
| PB_LOAD | 20 fF | fenmix_core |
| DEGP, DEGN and TAIL routes to the coils | 20 fF each | the testbench fixture, kept for good |
| RFP_G, RFN_G, LOP_G, LON_G from fenmix_cm to the core edge | 15 fF each | fenmix, until the top level is drawn and extracted |

SP and SN lie inside fenmix_gm, so their estimate is carried on DEGP and DEGN. The 40 ohm of Rs between them is small against the 2.8 kohm of 30 fF at 1.9 GHz. With these estimates and no other change, the first circuit gives 2.02 dB of gain at fast and +3.52 dBm of IIP3 at slow.

### Injectors and their bias

| Device | Cell | Type | W / L (um) | Fingers | Role |
| --- | --- | --- | --- | --- | --- |
| M1, M2 | fenmix_load | pfet_01v8 | 900 / 1 | 60 | injectors, source and body at VDD, drain on OUTP and OUTN |
| R1 to R8 | fenmix_load | res_high_po | 5.73 / 11.3 | | load units, two in series by two in parallel a side (was L = 6.9) |
| RD1, RD2 | fenmix_load | res_high_po | 5.73 / 11.3 | | end dummies (was L = 6.9) |
| C1, C2 | fenmix_load | cap_mim_m3_1 | 10 / 10 | | filter caps, 0.21 pF (was 15.7 / 15.7, 0.5 pF) |
| M16 | fenmix_bias | nfet_01v8 | 20 / 1 | 10 | feed off NREF, ten reference units, 100 uA |
| M17 | fenmix_bias | pfet_01v8 | 270 / 1 | 18 | injector diode, 18 of the injectors' 15 um fingers |
| M18 | fenmix_bias | pfet_01v8 | 1 / 0.15 | 1 | pulls PB_LOAD to VDD while EN is low |

The injectors mirror 3.33 times the diode current. The load and bias characterisation decks of that time gave, on the circuit with injection and before the tail was widened:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Injected current a side, 1 mA stand-in (mA) | 0.326 | 0.325 | 0.325 |
| Share of each side's current in the whole mixer (%) | 34 | 35 | 33 |
| Injector and diode gm/Id (1/V) | 14.2 | 17.2 | 12.5 |
| PB_LOAD (V) | 0.711 | 0.415 | 0.994 |
| Feed M16, Vds - Vdsat (mV) | 531 | 266 | 790 |
| Load resistance (ohm) | 713 | 788 | 629 |
| Small-signal load at 100 MHz, injector included (ohm) | 669 | 729 | 596 |

The load resistance is 1.54 times the first circuit's, and the drop at slow stays at 0.46 V in the whole mixer. An injector adds about 0.34 pF of drain capacitance, so the filter caps were cut to 0.21 pF. The load cell then puts 0.55 pF on each output (an AC run at tt). With the quad drains, the follower gate and the wire the node carries an estimated 0.7 pF in all, as in the first circuit. The ripple at twice the LO therefore stays where it was (the design review's R17).

The injector gate line carries about 10 pF of gate (cgg of the injectors and the diode at tt and slow). The diode is fed with 100 uA and set at a third of an injector, so the line slews in about 120 ns at slow. A 40 uA feed into a diode of an eighth of an injector would have needed about 300 ns. The IF amplitude hardly depends on the injected current, so the wake-up figure did not move.

### IM3 split at slow

A scratch copy of the two-tone deck wrote v(xdut.outp) - v(xdut.outn) beside the IF and was read with fenmix.tones (base record only). The buffer's IIP3 referred to the pins is worked out from the other two by assuming that the two IM3 terms add in phase.

| Coil | Gain to the core output (dB) | IIP3 at the core output (dBm) | IIP3 at the IF (dBm) | Buffer, referred to the pins (dBm) | Core share of the IF IM3 |
| --- | --- | --- | --- | --- | --- |
| 6.5 nH | 8.40 | +3.81 | +3.03 | +10.9 | 84% |
| 8.5 nH | 6.98 | +5.34 | +4.55 | +12.3 | 83% |
| 8.75 nH | 6.80 | +5.53 | +4.74 | +12.5 | 83% |

The core output sets most of the IM3 even with the larger IF swing, so the coil is the right lever. The LO drive trades the other way. With the LO source 2 dB higher, the same scratch deck at tt gives 5.52 dB and +5.30 dBm against 4.74 dB and +5.95 dBm, so you should not raise the LO swing at the quad gates to buy gain. Each added nH of coil buys about 0.75 dB of IIP3 at slow for about 0.65 dB of gain at fast.

### Coil attempts

Each attempt was run at tt, slow and fast with `signoff sim signoff/fenmix.toml twotone --corner CORNER --out build/work/circuit/aN_CORNER`, with l_deg set in spice/fenmix.spice.

| Attempt | Change | Gain at fast (dB) | IIP3 at slow (dBm) | Gain / IIP3 at tt | Result |
| --- | --- | --- | --- | --- | --- |
| 0 | first circuit with the raised estimates, 6.5 nH | 2.02 | +3.52 | 3.13 / +4.70 | both rows met, neither by 1 dB |
| 1 | injection, 6.5 nH | 5.23 | +3.03 | 6.27 / +4.26 | IIP3 row met by 0.03 dB only |
| 2 | injection, 8.5 nH | 3.93 | +4.55 | 4.92 / +5.77 | both rows met by more than 1 dB |
| 3 | injection, 9 nH | 3.61 | +4.92 | 4.57 / +6.13 | both met, gain margin the thinner |
| 4 | injection, 8.75 nH | 3.77 | +4.74 | 4.74 / +5.95 | kept, 1.77 dB and 1.74 dB of margin |

### Whole mixer with injection

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Conversion gain (dB) | 4.74 | 5.45 | 3.77 |
| IIP3 (dBm) | +5.95 | +4.74 | +6.80 |
| Each tone at the pins (dBm) | -25.19 | -25.16 | -25.22 |
| IM3 rise for the 3 dB step (dB) | 9.18 | 9.12 | 9.21 |
| IM3 above the off-grid floor (dB) | 18.7 | 20.0 | 18.2 |
| Enabled supply current (mA) | 4.41 | 4.14 | 4.62 |
| Disabled supply current, VDD and IREF pins (uA) | 0.081 | 0.254 | 0.212 |
| IF outputs with EN low (mV) | 0.10 | 0.12 | 0.14 |
| Worst quad oxide voltage with EN low (V) | 0.50 | 0.65 | 0.44 |
| Wake-up (ns) | 61.5 | 77.5 | 42.5 |
| IF offset, mean and sigma over 30 samples (mV) | 0.12, 1.84 | 0.06, 2.09 | |
| IF offset, \|mean\| + 3 sigma (mV) | 5.63 | 6.34 | |
| Least Vds - Vdsat (mV) | | 48.0 (tail) | 35.3 (tail) |

Each figure comes from one `signoff sim signoff/fenmix.toml BENCH --corner CORNER` (offset with `--samples 30`). At slow the injectors keep 284 mV of saturation margin, their feed 266 mV and the quad 272 mV, and the tail (48 mV) is still the tightest device. The offset is lower than the first circuit's, although the load resistance rose. The longer load units match better, the injectors are large, and the quad was left at 10.8 um2 per switch because the 30-sample run leaves 8.7 mV of margin at slow.

## Drawn core

layout/fenmix_core.tcl draws fenmix_core from the kit's device generators (`make layout`, about 6 s). Every size is a parameter at the top of the script, in the schematic's own totals, and the script splits each device into its matched parts. It writes build/layout/fenmix_core.gds, and it exits with an error if two routed nets come closer than the metal spacing. The core is 120.0 um wide and 116.5 um tall.

```
  top    PB_LOAD pin
         injectors, two rows of pfet quarters in one n-well   D N P P N D / D P N N P D
         VDD bus
         load units  D P N P N N P N P D        filter caps  C_OUTP C_OUTN
         OUTN and OUTP buses                    OUTP, OUTN pins on the right edge
         LON_G and LOP_G lines                  LO pins on the left edge
         quad, common centroid                  D 1 2 3 4 4 3 2 1 D
         pair, ABBA halves of 15 fingers        D A B B A D
         RFP_G and RFN_G lines                  RF pins on the left edge
         SP and SN buses (metal 4, 5 um wide)
         Rs of the P side (5 units)   tail (44 fingers)   Rs of the N side (5 units)
         TAIL bus
  bottom VSS bus, DEGP, NB_TAIL, TAIL and DEGN pins
```

![fenmix_core layout, drawn by layout/fenmix_core.tcl and pictured by scripts/layout_png.py](fenmix_core_layout.png)

The quad sits directly above the pair, so DP and DN are short mirrored straps in metal 3, and the two DP halves are joined in metal 4. Every device has a substrate or well tie ring to its rail, and VSS is the only substrate net.

`signoff run signoff/fenmix_core.toml --only drc,lvs,pex` passes: no error in the kit's KLayout deck or in Magic's full rules, and LVS matches the 23 devices and 13 ports of the schematic (build/lvs/fenmix_core.spice, the three leaf netlists under spice/fenmix_core.spice). The extraction is capacitance only. It holds 288 MOSFETs (every finger a device, dummies included), 20 resistors, 2 MIM caps and 94 wiring capacitors, with 1297 fF of wiring capacitance in all (fenmix_core.wiring_fF).

| Net | Extracted (fF) | Schematic estimate (fF) | Largest parts (fF) |
| --- | --- | --- | --- |
| DP, DN | 53.4, 51.8 | 45 | SP or SN 19 to 21, OUTP and OUTN 8 to 10 each, VSS 5 to 7 |
| SP, SN | 62.5, 61.0 | 30, lumped on DEGP and DEGN | |
| DEGP, DEGN | 25.0 each | 30 | VSS 22.5 |
| OUTP, OUTN | 209, 211 | 40 | VDD 74, PB_LOAD 50 to 54, the other output 33, VSS 27 |
| TAIL | 66.2 | 30 | VSS 52, NB_TAIL 14 |
| RF and LO gate nets | 26 to 27 each | 20 on the LO nets | |
| PB_LOAD | 330 | 20 | |

DP and DN land above the 45 fF estimate. Most of it is the coupling between adjacent fingers inside the pair and the quad, so narrowing the straps moved DP by 1 fF only. OUTP and OUTN carry about 170 fF more than estimated, most of it in the injector array, whose drain fingers lie between its gate and VDD metal. That capacitance is in parallel with the 0.55 pF of the load cell, so the node has about 0.75 pF in all. It lowers the IF pole and the ripple at twice the LO alike.

The degeneration path was checked with a scratch RC extraction, which sign-off does not use. The drawn routing from the pair's source fingers to the Rs heads and on to the DEGP pin is 0.64 ohm (0.82 ohm from the transistor source terminals). With the heads' own li and poly it is 1.85 ohm, and with the kit's contact values in Magic 2.8 ohm, against the 40 ohm of Rs. The tail's drains reach the TAIL pin through 0.46 ohm of routing (1.06 ohm with contacts). None of this comes back in the C-only extraction, so the extracted figures below read Rs about 2 to 3 ohm low.

The planted layout fault (tests/faults/quad_strap.patch) straps the drains of one half of quad switch M3 to OUTN instead of OUTP. The faults check of `signoff run signoff/fenmix_core.toml` plants it in a copy, rebuilds the layout with `make layout`, and LVS fails there (seven LVT devices against six, OUTN with an extra drain, DP and DN unmatched).

## Whole mixer with the extracted core

In signoff/fenmix.toml fenmix_core takes the place of its three children, with its layout, so every row is judged with the extracted core and fenmix_bias, fenmix_cm and fenmix_buffer stay schematics. The wire-load estimates inside fenmix_core are gone, and the estimates in spice/fenmix.spice for the nets outside the core stay. In the table, "schematic" is one `signoff run signoff/fenmix.toml` on the circuit of the section above, before the core was drawn, and "extracted" is one `signoff run signoff/fenmix.toml` with the drawn core (run alongside `signoff run signoff/fenmix_core.toml`, whose conversion_gain_extracted row read the same 4.14, 4.73 and 3.27 dB).

| Figure | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
| --- | --- | --- | --- | --- | --- | --- |
| Conversion gain (dB) | 4.74 | 4.14 | 5.45 | 4.73 | 3.77 | 3.27 |
| IIP3 (dBm) | +5.95 | +5.96 | +4.74 | +4.75 | +6.80 | +6.89 |
| IIP3 from the step run (dBm) | | +5.87 | | +4.68 | | +6.81 |
| IM3 rise for the 3 dB step (dB) | 9.18 | 9.16 | 9.12 | 9.13 | 9.21 | 9.16 |
| IM3 above the off-grid floor (dB) | 18.7 | 19.7 | 20.0 | 19.5 | 18.2 | 19.3 |
| Each tone at the pins (dBm) | -25.19 | -25.19 | -25.16 | -25.17 | -25.22 | -25.22 |
| IF offset, \|mean\| + 3 sigma of 30 samples (mV) | 5.63 | 7.32 | 6.34 | 7.78 | | |
| IF offset, mean and sigma (mV) | 0.12, 1.84 | -0.33, 2.33 | 0.06, 2.09 | -0.37, 2.47 | | |
| Least Vds - Vdsat over one beat (mV) | | | 48.0 | 45.4 | 35.3 | 33.7 |
| Enabled supply current (mA) | 4.41 | 4.40 | 4.14 | 4.10 | 4.62 | 4.62 |
| Disabled supply current, VDD and IREF pins (uA) | 0.081 | 0.256 | 0.254 | 0.453 | 0.212 | 0.225 |
| IF outputs with EN low (mV) | 0.10 | 0.13 | 0.12 | 0.16 | 0.14 | 0.15 |
| Worst quad oxide voltage with EN low (V) | 0.50 | 0.55 | 0.65 | 0.68 | 0.44 | 0.45 |
| Wake-up (ns) | 61.5 | 61.5 | 77.5 | 81.5 | 42.5 | 43.5 |

The rows hold the supply currents at tt (enabled) and fast (disabled) only, and the offset at tt and slow. The other figures of those benches are printed by the same runs. The headroom figures at fast come from `signoff sim signoff/fenmix.toml headroom --corner fast`, run while sizing.

The extraction costs 0.5 to 0.7 dB of gain, and the IIP3 moves by less than 0.1 dB. The extracted core carries about 170 fF more than the estimate on each output and about 8 fF more on each of DP and DN, and these runs do not separate their shares of the loss. The margins with the extracted core are 1.27 dB on the gain at fast and 1.75 dB on the IIP3 at slow, so the 1 dB aim holds. The tightest device at slow is a finger of the tail (45.4 mV), as on the schematic. The offset rises by about 1.5 mV, and its sigma by about a quarter. The extracted devices are finger by finger, and each finger draws its own mismatch where the schematic draws one for each device. That and the layout's own asymmetry are the two differences, and these runs do not separate them. The disabled current at slow and tt rises by about 0.2 uA with the extracted junctions, still well under the 1 uA that the row holds at fast.

### With the widened tail

The tail was widened afterwards (section Tail over temperature) and the core redrawn. One `signoff run signoff/fenmix.toml`, run alongside `signoff run signoff/fenmix_core.toml`, on this tree gave, with the drawn core extracted and fenmix_bias, fenmix_cm and fenmix_buffer as schematics:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Conversion gain (dB) | 4.141 | 4.724 | 3.285 |
| IIP3 (dBm) | +6.118 | +4.892 | +7.081 |
| IIP3 from the step run (dBm) | +6.041 | +4.825 | +7.010 |
| IM3 rise for the 3 dB step (dB) | 9.14 | 9.12 | 9.14 |
| IM3 above the off-grid floor (dB) | 21.0 | 20.5 | 20.3 |
| IF offset, \|mean\| + 3 sigma of 30 samples (mV) | 6.84 | 7.37 | |
| IF offset, mean and sigma (mV) | 0.13, 2.24 | 0.05, 2.44 | |
| Least Vds - Vdsat over one beat (mV) | | 66.05 | |
| Enabled supply current (mA) | 4.41 | 4.10 | 4.65 |
| Disabled supply current, VDD and IREF pins (uA) | 0.261 | 0.453 | 0.265 |
| IF outputs with EN low (mV) | 0.13 | 0.16 | 0.15 |
| IF common mode while enabled (V) | 0.629 | 0.399 | 0.871 |
| Worst quad oxide voltage with EN low (V) | 0.55 | 0.68 | 0.46 |
| Wake-up (ns) | 57.5 | 77.5 | 42.5 |

conversion_gain_extracted of signoff/fenmix_core.toml read the same 4.141, 4.724 and 3.285 dB. The core is 120.0 x 118.1 um (14,174 um2) with 1325 fF of wiring capacitance. Against the core before the tail was widened the gain moves by 0.02 dB at most, the IIP3 rises by 0.14 to 0.19 dB, and the saturation margin at slow rises from 45.4 to 66.1 mV. The gain at fast clears its row by 1.29 dB and the IIP3 at slow by 1.89 dB. Both configurations gave SIGNOFF PASS, with the planted faults caught (disabled_output for buffer_header_enable at 1.46 to 1.96 V, model_gain for degeneration_quarter, LVS for quad_strap).

## Headroom testbench

The headroom testbench is a command bench (fenmix/headroom.py). It reads the cell netlists that sign-off hands it in $SIGNOFF_NETLIST and the fixture, with the top level spice/fenmix.spice and the core spice/fenmix_core.spice only where that netlist does not define fenmix or fenmix_core, and walks the hierarchy from xdut down to every MOSFET, so a device of the extracted core is found under its flat name. Each gate net is resolved to the top level. A device whose gate is on the mixer's EN or ENB is a power-down switch and is left out, and so is a device whose drain and source are one net (a shorted dummy), which carries no current. The log lists each device left out with its reason. One deck saves vds, vdsat and id of every other device and runs the two-tone stimulus from 40 to 90 ns at a 2 ps maximum step, which is one whole 50 ns beat after settling. A device is judged while it carries more than a tenth of its own peak current, and the figure is the least \|Vds\| - \|Vdsat\| over all devices. The script fails on any ngspice error, on a missing vector or an unparsed line, on a record that does not span the beat at 2 ps, and on a judged device that carries no current. $SIGNOFF_NETLIST holds only the cells that the bench's cell key names, so that key lists the same cells as [library].

With the extracted core at slow it judges 288 devices and leaves out 31 (14 power-down switches and 17 shorted dummies of the core). Its record of 288 x 3 vectors over 25,000 time points is about 350 MB, written into the run folder under build/.

The bench of the first circuit looked at one LO period at 40 ns. A scratch copy of it on the first circuit at slow, run with `signoff sim signoff/fenmix.toml headroom --corner slow` over 40 to 90 ns, took each device's least margin in three windows:

| Device | One LO period at 40 ns (mV) | One LO period at the beat null, 75 ns (mV) | Whole beat (mV) |
| --- | --- | --- | --- |
| quad switches | 312 to 335 | 322 to 326 | 278 to 279 |
| pair | 120 to 123 | 134 | 109 |
| buffer sinks | 241 to 252 | 248 to 251 | 208 to 209 |
| followers | 928 to 948 | 941 to 944 | 875 |
| tail | 50.2 | 49.6 | 49.5 |

So one LO period overstated the margin of every device that carries the signal by up to 57 mV, as the case of a single period at the beat null predicts. The tail, which sets the figure, carries no IF swing, so the row read 50.2 mV against 49.5 mV over the beat.

## Coil terminal capacitance

The coils are outside the macro, so the capacitance at their terminals belongs to your floorplan. The testbench fixture (benches/fixture.spice) holds the coils, their 20 fF route estimates and a capacitor of c_coil from each of DEGP and DEGN to ground. It defines `.param c_coil=0`, so a testbench or `signoff sim --at c_coil=VALUE` sets it. The runs below were made while the coils and c_coil (then an instance parameter) were still part of spice/fenmix.spice.

`make coil-capacitance` runs `signoff sim signoff/fenmix.toml twotone --corner slow,fast --at c_coil=0,1e-13,2e-13`, with the drawn core extracted and fenmix_bias, fenmix_cm and fenmix_buffer as schematics, and writes doc/sweeps/coil_capacitance.csv. Its run on the circuit of this tree (the tail of 44 fingers of 7.5 um) gave:

| Added capacitance per side (fF) | Gain at slow (dB) | IIP3 at slow (dBm) | Gain at fast (dB) | IIP3 at fast (dBm) |
| --- | --- | --- | --- | --- |
| 0 | 4.72 | +4.89 | 3.29 | +7.08 |
| 100 | 3.77 | +5.99 | 2.39 | +8.08 |
| 200 | 2.53 | +7.33 | 1.22 | +9.27 |

The capacitance resonates with the coil and raises the degeneration at 1.9 GHz (by about a third at 200 fF), so it trades gain for IIP3. At 200 fF per side the gain at fast falls to 1.22 dB, under the 2 dB row, which the run reports as missed. Keep the added capacitance at each coil terminal under 100 fF, where the gain at fast is still 2.39 dB. Every record passed the floor and 3 dB step checks (IM3 16.0 to 20.5 dB above the floor, steps of 9.12 to 9.28 dB).

Before this tree the target ran a script of its own, since removed, that wrote self-contained copies of the two-tone deck with a corner header of its own and the kit's start-up file. Its run with the extracted core before the tail was widened (44 fingers of 5 um) gave:

| Added capacitance per side (fF) | Gain at slow (dB) | IIP3 at slow (dBm) | Gain at fast (dB) | IIP3 at fast (dBm) |
| --- | --- | --- | --- | --- |
| 0 | 4.73 | +4.75 | 3.27 | +6.89 |
| 100 | 3.78 | +5.86 | 2.38 | +7.88 |
| 200 | 2.54 | +7.22 | 1.22 | +9.08 |

The wider tail moves the gain by 0.02 dB at most and raises the IIP3 by 0.11 to 0.20 dB. An earlier run of that script on the schematic netlists gave 3.77, 2.87 and 1.70 dB at fast.

## The coils in the testbench fixture

The top level is to be drawn as one hard macro, and a drawn macro holds no ideal element. The two coils with their Q 10 series loss, the 20 fF routes from DEGP, DEGN and TAIL out to the coils and the coil terminal capacitance c_coil were therefore moved from spice/fenmix.spice into benches/fixture.spice, and DEGP, DEGN and TAIL became ports of fenmix (`fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL`). The four 15 fF gate-feed estimates stay in spice/fenmix.spice until the drawn macro is extracted. The model reads l_deg, r_coil and the coil routes from the fixture and the gate feeds from the top level, and it refuses a missing .param or route as before.

The headroom and IIP2 testbenches and the model's comparison run include spice/fenmix.spice and spice/fenmix_core.spice only where $SIGNOFF_NETLIST does not define fenmix or fenmix_core, because a drawn macro comes into that netlist flat and would otherwise be defined twice. They refuse a netlist that lacks a subcircuit which an included level needs. The probes by hierarchy (xdut.xcore.dp in the IIP2 testbench and the supply testbench) are unchanged, since the flat net names are set by the layout.

Each run below used every leaf extracted, one `signoff sim signoff/fenmix.toml BENCH --corner CORNER` with its own folder, at most two at once.

| Testbench | Corner | Before the move | After the move |
| --- | --- | --- | --- |
| gain | tt | gain_db 4.266, pin_dbm -25.224 | the same, with a record identical to every digit |
| supply | tt | idd_on_ma 4.4262, idd_off_ua 0.24947, if_off_mv 0.14928, vox_quad_v 0.55089, if_cm_v 0.62864 | the same |
| model | tt | not run | gain_error_db 0.1638, nf_ssb_db 13.173, model_iip3_dbm 6.1293, iip2_systematic_dbm 88.256 |
| headroom | slow | not run | sat_margin_mv 67.96, 442 devices judged and 68 left out |

The model and headroom figures equal those of the last clean-clone CI run under Results in the README (0.16 dB, 13.17 dB and 67.96 mV).

## Simulation accuracy of the two-tone testbench

The IM3 at the limit lies near -57 dBc, so the testbench needs numerical errors well under a microvolt in the IM3 bins. The two-tone deck was run from scratch copies in several forms before the settings were fixed. Each line is one run at tt of the whole mixer at the time (4.5 nH, before the load filter caps), both records. These runs were made without the kit's ngspice start-up file, which the failures below explain. The comparison between settings holds, and the settings were checked again with the start-up file by the tolerance run below and by sign-off itself.

| Settings | Well diodes | IF IM3 at 80 / 140 MHz (uV) | Off-grid floor, largest (uV) | IM3 step (dB) |
| --- | --- | --- | --- | --- |
| trap, reltol 1e-3, 10 ps | yes | 51 / 32 | 24 | 6.7 / 10.3 |
| trap, reltol 1e-3, 2 ps | yes | 95 / 94 | 12 | 7.4 / 7.9 |
| trap, reltol 1e-3, 1 ps | yes | 79 / 51 | 7.6 | 6.8 / 8.6 |
| trap, reltol 2e-4, 2 ps | yes | 93 / 93 | 12 | 7.5 / 8.1 |
| gear, reltol 1e-3, 2 ps | yes | 60 / 25 | 9.6 | 7.9 / 14.2 |
| trap, chgtol 1e-18, 2 ps | yes | 93 / 95 | 10 | 7.6 / 8.0 |
| trap, reltol 1e-3, 2 ps | no | 60.1 / 60.8 | 3.3 | 9.2 / 9.2 |
| trap, reltol 1e-3, 1 ps | no | 60.1 / 60.8 | 3.3 | 9.2 / 9.1 |
| trap, reltol 1e-3, 2 ps, pw2dn with rs = 0 (a local model copy) | yes | 60.2 / 60.9 | 3.3 | 9.2 / 9.2 |

At the same time the core output (OUTP - OUTN) read 55 to 60 uV of IM3 with a step of 8.7 to 9.2 dB in every run, so the error sat in the buffer. Removing the p-well diodes, or only their series resistance in a local copy of the kit model, made 1 ps and 2 ps agree to 0.1 uV. The testbench therefore runs trap at reltol 1e-3 with a 2 ps maximum step. At reltol 1e-4 and a 10 ps step the runs either stopped with 'timestep too small' at the first time point or had not reached 3 ns after 10 minutes. The floor that the extraction compares IM3 with is the largest off-grid bin below 500 MHz, because every bin on the 20 MHz grid holds some product of the tones and the LO. An error that repeats every 50 ns lands on the grid and is not seen by that floor, so the 3 dB step check and the tolerance run below are what catch it.

`make twotone-tolerance` runs the two-tone testbench at tt twice through sign-off, as it is (`signoff sim signoff/fenmix.toml twotone --corner tt`) and with `--at tran_reltol=5e-4 --at tran_step=1e-12`, and compares the IM3 of the base records. The deck holds `.param tran_reltol=1e-3 tran_step=2p`, hands both to its control block with .csparam, sets `option reltol` and the step and maximum step of both transients from them, and prints what it ran with. The halved run's log reads `twotone: reltol 0.0005, maximum step 1E-12 s` and its records were read at a 1.00 ps step, twice the points of the nominal run, so it did run halved. It writes doc/sweeps/tolerance.csv.

The first four lines below come from the script that the target ran before, since removed, which wrote self-contained copies of the deck with a corner header of its own: the first circuit on the schematic, and the extracted core before the tail was widened. The last two lines are the run through sign-off on the circuit of this tree, with the extracted core.

| Circuit | Run | reltol | Maximum step | IM3 at 80 MHz (dBV) | IM3 at 140 MHz (dBV) | IIP3 (dBm) |
| --- | --- | --- | --- | --- | --- | --- |
| first circuit, schematic | as in the testbench | 1e-3 | 2 ps | -88.66 | -88.75 | +4.90 |
| first circuit, schematic | halved | 5e-4 | 1 ps | -88.66 | -88.74 | +4.90 |
| extracted core, tail of 5 um fingers | as in the testbench | 1e-3 | 2 ps | -90.02 | -90.38 | +5.96 |
| extracted core, tail of 5 um fingers | halved | 5e-4 | 1 ps | -89.67 | -90.04 | +5.79 |
| extracted core, this tree | as in the testbench | 1e-3 | 2 ps | -90.33 | -90.69 | +6.12 |
| extracted core, this tree | halved | 5e-4 | 1 ps | -89.99 | -90.36 | +5.95 |

On the schematic IM3 moved by 0.008 dB at most. With the extracted core it moves by 0.35 dB (0.348 dB on this tree), still under the 0.5 dB that the target allows, and the IIP3 at tt reads 0.17 dB lower with the tighter settings. So the extracted IIP3 figures carry about 0.2 dB of integration error, against 1.89 dB of margin at slow. The two runs went together on two cores and took 670 s of wall time, the halved one the longer (about 11 minutes against 7), so the target stays outside CI.

## Tail over temperature

The specification holds saturation at slow, 1.62 V, -40 C only, but the tail of the drawn core kept only 7.5 mV of margin at ss, 1.62 V, 85 C (45.4 mV at -40 C), because its Vdsat rises with temperature while TAIL is held by the replica's headroom nfet. The design keeps every device at least 30 mV from triode over the whole temperature range at slow and at fast. Each attempt below was judged with `signoff sim signoff/fenmix.toml headroom --corner CORNER --at temp=T`, first with `--schematic` (the core's schematic without wire loads) and then with the drawn core extracted.

| Attempt | Change | slow, -40 C (mV) | slow, 85 C (mV) | fast, -40 C (mV) | fast, 85 C (mV) | Result |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | the drawn core as it was, 44 fingers of 5 um (extracted) | 45.4 | 7.5 | | 33.7 | 85 C at slow missed |
| 1 | 44 fingers of 7.5 um (330 / 0.5 um), bias diode 15 / 0.5 um in 2 fingers, so the ratio stays 22 (schematic) | 68.8 | 40.4 | 83.9 | 58.7 | met |
| 1 | the same, core redrawn (extracted) | 66.1 | 37.8 | 83.3 | 63.7 | met, kept |

The wider fingers keep the tail's finger count, so the core's width is unchanged and it grows by 1.6 um in height (120.0 x 118.1 um, 14,174 um2). With the extracted core the tightest device is a tail finger at all four points. On the schematic it was the tail except at fast, 85 C, where a pair device was tightest. The 30-mV aim is met at the first attempt.

## Degeneration path resistance

The C-only extraction leaves out the series resistance of each degeneration path, which a scratch RC extraction put at about 2.8 ohm with the Rs heads and contacts (the section on the drawn core). Neither the model nor the extracted core sees it. `make degeneration-resistance` runs the two-tone testbench at slow and fast on this tree and on a copy of it with 2.8 ohm more in each coil's series loss, which is in series with Rs. The recorded run below edited the loss in spice/fenmix.spice, and the target now edits it in benches/fixture.spice. The run took 466 s of wall time with four ngspice runs at once.

| Corner | Added per path (ohm) | Gain (dB) | IIP3 (dBm) |
| --- | --- | --- | --- |
| fast | 0 | 3.285 | +7.081 |
| fast | 2.8 | 3.153 | +7.152 |
| slow | 0 | 4.724 | +4.892 |
| slow | 2.8 | 4.596 | +4.985 |

The missing resistance costs 0.13 dB of gain at fast and adds 0.09 dB of IIP3 at slow, so the extracted figures read the gain about 0.13 dB high at its worst corner. Both rows keep more than 1 dB of margin with it.

## Model

The model predicts the drawn mixer from its schematic leaves (the architecture, section "Model"). It is the command bench `model` of signoff/fenmix.toml (fenmix/modelbench.py), which runs once for each corner through sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every parameter comes from block simulations at the corner it is judged at. The bench runs the block decks of model/ and fits their parameters (fenmix/blocks.py for the transconductor, the quad, the load and the buffer, fenmix/spread.py for the mismatch sigmas and the noise densities), writes them to blocks.json in its run folder, evaluates the equations of fenmix/model.py, and compares the model's gain with one run of the whole mixer with the extracted core (model/compare.sp, one tone at -25 dBm, 40 ns of settling and 20 ns of record). It writes model.json beside them for the datasheet.

### Block decks

| Deck | Blocks | What it gives |
| --- | --- | --- |
| model/core.sp | fenmix_bias, fenmix_cm with the two tones and the LO from 50 ohm, fenmix_gm with its coils and route estimates, fenmix_quad, fenmix_load, fenmix_buffer with its IF load, 0 V probes at the pair's drains and at the quad's outputs | y1, y3 and the IM2 of the probed drain current, c1, c3 and the IM2 and DC steering of the quad output current (with a 2 mV threshold step on switch M1), the share of the LO period in which both switches of a pair conduct |
| model/load.sp | fenmix_bias, fenmix_load, fenmix_buffer with its IF load, DC sinks of the quad's current | z_diff and z_cm at 20 MHz, 100 MHz and 1.8 GHz, the resistor and injector currents |
| model/buffer.sp | fenmix_bias, fenmix_buffer with its IF load, driven at OUTP and OUTN with the core's DC level and IF amplitude | a1 at 20 MHz, 100 MHz, 120 MHz and 1.8 GHz, a3, the IM2 and DC per mV of follower offset (a 2 mV step on the P follower) |
| model/mismatch_*.sp | 60 separate instances of fenmix_gm, fenmix_quad (two a unit, 120 switch pairs), fenmix_load and fenmix_buffer, mismatch on with seed 11 in a copy of the header | the sigmas of the pair current and y2 imbalance, each switch pair's offset, the load and injector ratios, the follower offset |
| model/noise_*.sp | model/core.sp with the LO frozen at the crossover, model/load.sp, source resistors at 290 K | drain current noise at 1.900 and 1.700 GHz, the quad's noise at the crossover, the load, injector and buffer noise at the IF output |

The extracted wiring of fenmix_core comes into model/core.sp and model/load.sp as 75 lumped capacitors, generated from $SIGNOFF_NETLIST into wiring.spice in the run folder. The 19 capacitors with an end on the load's inner link nets are left out. DP and DN capacitance sits on the quad's side of the drain probes, and a coupling from DP or DN to a net of the transconductor (the pair sources and RF gates) on the pair's side, so that the probed current is what reaches the quad. OUTP and OUTN capacitance sits on the load's side of the quad's output probes, so that z_diff holds it and c1 does not. SP and SN lie inside fenmix_gm, so the deck uses a copy of the fenmix_gm cards of $SIGNOFF_NETLIST with SP and SN brought out as ports, which a change of the schematic still reaches. The drain IM3 lies only 12.5 to 13.5 dB above the numerical floor at -25 dBm, so y3 and c3 are fitted from the -25 dBm run and a run 10 dB higher (-15 dBm a tone, both source EMFs doubled on the first drawn core), each weighted by its floor-limited uncertainty.

### Parameters

From one `signoff sim signoff/fenmix.toml model --corner tt,slow,fast` on the first drawn core, before the quieter load and the drawn leaves (schematic leaves with the extracted wiring; the present figures are in section The model's load cubic and the layout's own IM2):

| Parameter | tt | slow | fast |
| --- | --- | --- | --- |
| abs(y1) (mS) | 5.145 | 5.095 | 5.204 |
| abs(c1) | 0.583 | 0.587 | 0.578 |
| abs(z_diff) at 100 MHz (ohm) | 660.5 | 714.5 | 593.6 |
| abs(a1) at 100 MHz | 0.861 | 0.866 | 0.856 |
| y3 (A/V^3) | -6.31e-4 + 1.51e-3 j | -7.97e-4 + 1.49e-3 j | -5.48e-4 + 1.63e-3 j |
| c3 (1/A^2) | 1.75e4 - 9.09e3 j | 2.30e4 - 1.32e4 j | 1.34e4 - 6.49e3 j |
| Quad IM2 per mV (A/V^2) / DC per mV (A) | -9.34e-7 / -8.87e-7 | -1.24e-6 / -8.49e-7 | -7.37e-7 / -9.04e-7 |
| Follower IM2 per mV (1/V) / DC per mV | 1.05e-4 / -8.51e-4 | 1.53e-4 / -8.57e-4 | 9.27e-5 / -8.45e-4 |
| Pair drain current a side (mA) / crossover share | 0.956 / 0.0996 | 0.900 / 0.0806 | 0.999 / 0.119 |
| Load resistance a side (ohm) / injector current (mA) | 712.8 / 0.323 | 788.0 / 0.317 | 628.8 / 0.326 |
| Pair current imbalance, sigma | 1.306% | 1.430% | 1.215% |
| Pair y2 imbalance, sigma | 1.663% | 1.684% | 1.743% |
| Switch-pair offset, sigma (mV) | 2.186 | 2.225 | 2.116 |
| Load ratio, sigma | 0.240% | 0.241% | 0.239% |
| Injector ratio, sigma | 0.374% | 0.454% | 0.330% |
| Follower offset, sigma (mV) | 0.726 | 0.737 | 0.724 |

### Figures

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Model gain, one tone at the comparison run's input (dB) | 4.64 | 5.34 | 3.68 |
| Transistor gain, extracted core, one tone (dB) | 4.47 | 5.13 | 3.54 |
| gain_error_db, the model_gain row (dB) | 0.17 | 0.21 | 0.14 |
| gain_error_db with the planted fault degeneration_quarter (dB) | 0.98 | 1.01 | 0.93 |
| Model IIP3 (dBm) | +6.45 | +5.19 | +7.46 |
| Model P1dB, one tone (dBm) | -0.58 | -1.64 | -0.05 |
| Noise figure, single sideband, an estimate from block .noise densities (dB) | 14.10 | 13.14 | 14.96 |
| IIP2 at 10% / 50% of the 1000 draws (dBm) | +61.8 / +69.4 | +59.0 / +66.5 | +64.4 / +71.9 |
| iip2_yield_pct, draws with IIP2 of at least +40 dBm (%) | 100 | 100 | 100 |
| IIP2 with 2 mV on switch M1 alone (dBm) | +70.5 | +67.7 | +72.8 |
| IF offset, \|mean\| + 3 sigma of the 1000 draws (mV) | 6.68 | 7.35 | 5.86 |
| LO-to-IF feedthrough, median of the draws (mV) | 0.36 | 0.36 | 0.35 |
| ngspice CPU time of the whole testbench (s) | 223 | 232 | 227 |

The model reads 0.14 to 0.21 dB above the transistors, inside the 0.5 dB of the row and close to the error budget of the architecture, whose largest term (0.16 dB) is the lumped extracted capacitance against the extracted core. The buffer deck's clean drive gives a1 0.054 dB above the buffer's gain inside the core deck. Driving the buffer deck with the core's own OUTP and OUTN waveforms reproduces the lower gain, so the difference comes from what else the core puts on those nodes. The common-mode ripple at twice the LO accounts for 0.011 dB of it, and these runs do not separate the rest. With the planted fault the model's gain rises by 0.79 to 0.81 dB, while the transistors' does not move, so the row fails at every corner. The plan expected about 1.2 dB from a hand estimate of abs(1 + gm Zs), and these runs do not separate why the rise is smaller. With a nominal error of at most 0.21 dB the fault still leaves at least 0.43 dB of margin over the row's 0.5 dB. The fault figures come from the same testbench on a copy of this tree with the fault's patch applied and the leaf netlists rebuilt, run at the three corners, and the faults check of `signoff run signoff/fenmix.toml` read the same 0.93 to 1.01 dB.

The IIP2 coefficients were checked against the whole mixer with the extracted core and the same 2 mV step (section IIP2 testbench): the model reads 3.0 dB low at tt. The model's IIP3 reads 0.30 to 0.38 dB above the iip3 row (`make model-iip3`, doc/sweeps/model_iip3.csv). The model's offset of 6.7 mV at tt and 7.4 mV at slow stands beside the if_offset row's 30-sample figures with the extracted core (see the section on the whole mixer). The noise figure misses the 14 dB stretch row at tt and at fast. The injectors give 35% of the output noise at tt (41% at slow, 31% at fast), the transconductor's own noise in the image band 14%, the quad at the crossover 13% and the loads 12%. A lower noise figure needs less injected current or degenerated injectors, which costs gain or headroom, so the row stays unmet and printed.

One testbench run at tt took 98 s of wall time alone, and the three corners together took 3 minutes 20 s beside other runs, with the comparison run beside the block decks.

## Datasheet sweeps

The tables of this section were made on the circuit before the quieter load, with the core alone drawn. `make sweep-temperature`, `make sweep-power`, `make coil-capacitance`, `make twotone-tolerance`, `make if-response`, `make iip2-check` and `make iip2-spread` were made again on the quieter load with every leaf drawn (section Sweeps on the quieter load), and every sweep was made again on the re-centred injectors (section Sweeps on the re-centred injectors).

The datasheet's curves over LO drive, temperature, input power and coil terminal capacitance come from make targets that run the sign-off testbenches through `signoff sim signoff/fenmix.toml BENCH --corner CORNERS --at NAME=VALUES`. Sign-off extracts the drawn core for each run, and fenmix_bias, fenmix_cm and fenmix_buffer are schematics, as in every row. It writes each --at value as a .param after the deck's own, so the value wins, and it sets temp and vdd in its own header, so that header is the only corner header in the project. Each target writes a small CSV into doc/sweeps whose first line names the target and the wall time and whose next lines give the commands, and it prints the table. A point without figures (a refused record, an ngspice error) stays in the CSV with its reason, and the target then exits non-zero. A row that a point misses, such as the gain at 200 fF, is a result and not a failure. SWEEP_JOBS (default 4) bounds the ngspice runs at once, and SWEEP_DIR (default build/sweeps) holds the run folders.

| Target | Testbench, corners and points | File |
| --- | --- | --- |
| `make sweep-lo` | twotone at tt and slow, a_lo of 0.2524, 0.3177, 0.4, 0.5036 and 0.6340 V (-4 to +4 dB of the 0.4 V source) | doc/sweeps/lo_drive.csv |
| `make sweep-temperature` | twotone and headroom at tt, slow and fast, each at its own supply, at -40, 27 and 85 C | doc/sweeps/temperature.csv |
| `make sweep-power` | twotone_point at tt, a_rf of 7.17, 12.75, 22.67 and 40.32 mV (-30 to -15 dBm a tone) | doc/sweeps/input_power.csv |
| `make coil-capacitance` | twotone at slow and fast, c_coil of 0, 100 and 200 fF | doc/sweeps/coil_capacitance.csv |
| `make twotone-tolerance` | twotone at tt, as it is and with reltol and the maximum step halved | doc/sweeps/tolerance.csv |
| `make model-iip3` | no run: the iip3 row and the model's model_iip3_dbm at every corner, from the last `signoff run signoff/fenmix.toml` | doc/sweeps/model_iip3.csv |
| `make iip2-check` | twotone_iip2 at tt with the extracted core, and the model bench at tt | doc/sweeps/iip2_check.csv |

The testbench twotone_point is the two-tone testbench's base record alone, with the tone EMF set by a_rf and no 3 dB step check, because the mixer compresses at the highest points and the step check there would judge the compression, not the integration. Its post script keeps the floor check. Its point at -25 dBm reads the same gain and IIP3 as the base record of the two-tone testbench at tt, to the printed digit.

Every parameter that the targets set was checked by a run in which its figure moves: a_lo and temp in the tables below, a_rf in pin_dbm (-30.19 to -15.19 dBm), c_coil in the gain (section Coil terminal capacitance), and tran_reltol and tran_step in the log and the record step of the tolerance run. a_rf reaches the sources through `.param a_rf1={a_rf} a_rf2={a_rf}` at the top level of the deck, which ngspice evaluates with the last .param of a_rf.

The runs below were made on the circuit of this tree with SWEEP_DIR=build/work/sheet/sweeps, on a machine shared with other runs, one target at a time except where the table says so. Each run folder is SWEEP_DIR/FILE/RUN, for example build/work/sheet/sweeps/lo_drive/lo and build/work/sheet/sweeps/tolerance/halved, with FILE the CSV's name.

| Target | Command | ngspice runs at once | Wall time (s) |
| --- | --- | --- | --- |
| `make sweep-lo` | `signoff sim signoff/fenmix.toml twotone --corner tt,slow --at a_lo=0.252383,0.317731,0.4,0.50357,0.633957` | 4 | 1383 |
| `make sweep-temperature` | `signoff sim signoff/fenmix.toml twotone headroom --corner tt,slow,fast --at temp=-40,27,85` | 4 | 1535 |
| `make sweep-power` | `signoff sim signoff/fenmix.toml twotone_point --corner tt --at a_rf=0.00716985,0.01275,0.0226731,0.040319` | 2, beside the coil sweep | 428 |
| `make coil-capacitance` | `signoff sim signoff/fenmix.toml twotone --corner slow,fast --at c_coil=0,1e-13,2e-13` | 2, beside the power sweep and then the tolerance run | 1254 |
| `make twotone-tolerance` | the two commands of the tolerance run, at once | 2, beside the coil sweep | 672 |

No point of any sweep failed, and no record was refused.

The datasheet's IF common mode comes from the supply testbench, which prints if_cm_v, the mean of v(ifp) and v(ifn) over the enabled window from 10 to 30 ns. `signoff sim signoff/fenmix.toml supply --corner tt` read 0.629 V with the extracted core, beside 4.41 mA of enabled supply current.

### LO drive

| LO source against 0.4 V (dB) | Gain at tt (dB) | IIP3 at tt (dBm) | Gain at slow (dB) | IIP3 at slow (dBm) |
| --- | --- | --- | --- | --- |
| -4 | 3.90 | +7.65 | 4.62 | +6.56 |
| -2 | 4.07 | +6.91 | 4.71 | +5.61 |
| 0 | 4.14 | +6.12 | 4.72 | +4.89 |
| +2 | 4.15 | +6.06 | 4.69 | +5.43 |
| +4 | 4.15 | +6.78 | 4.67 | +5.51 |

The gain is within 0.06 dB of its largest from 0 dB up, and 0.25 dB (tt) or 0.11 dB (slow) lower at -4 dB, so the switches are fully steered at the design's 0.4 V. The IIP3 is lowest at 0 to +2 dB, the design's own drive, and rises on both sides: by 0.6 to 0.7 dB at +4 dB for no gain, and by 1.5 to 1.7 dB at -4 dB for 0.1 to 0.25 dB of gain. Every record passed the step check (8.72 to 9.24 dB) and the floor check (14.2 to 33.3 dB above the floor). The figures at 0 dB equal those of the temperature sweep at tt and slow at their own temperatures, to the printed digit.

### Temperature and headroom

| Corner | Supply (V) | Temperature (C) | Gain (dB) | IIP3 (dBm) | Least Vds - Vdsat (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.8 | -40 | 4.42 | +5.12 | 77.95 |
| tt | 1.8 | 27 | 4.14 | +6.12 | 62.43 |
| tt | 1.8 | 85 | 3.89 | +6.81 | 47.87 |
| slow | 1.62 | -40 | 4.72 | +4.89 | 66.05 |
| slow | 1.62 | 27 | 4.40 | +5.80 | 51.27 |
| slow | 1.62 | 85 | 4.08 | +6.32 | 37.80 |
| fast | 1.98 | -40 | 3.71 | +5.25 | 83.31 |
| fast | 1.98 | 27 | 3.48 | +6.42 | 75.57 |
| fast | 1.98 | 85 | 3.29 | +7.08 | 63.65 |

At every point the tightest device is a finger of the tail (xdut.xcore.x199 or xdut.xcore.x1 of the extracted core, nfet_01v8, 7.5 / 0.5 um). The widened tail keeps 37.8 mV at slow and 85 C, the tightest point of the range, against 7.5 mV with 5 um fingers, and 66.1 mV at slow and -40 C, where the saturation row judges it. The gain falls by 0.42 to 0.65 dB from -40 to 85 C at each corner, and the IIP3 rises by 1.4 to 1.8 dB. The lowest IIP3 of the range is +4.89 dBm at slow and -40 C, and the lowest gain 3.29 dB at fast and 85 C, both the specification's own corners. Every headroom run judged 288 devices and left out 31 (power-down switches and shorted dummies), as in the section on the headroom testbench.

### Input power

| Nominal power a tone (dBm) | Source EMF a side (mV) | Power at the pins (dBm) | Gain (dB) | IIP3 (dBm) | IM3 above the floor (dB) |
| --- | --- | --- | --- | --- | --- |
| -30 | 7.17 | -30.19 | 4.15 | +6.38 | 10.6 |
| -25 | 12.75 | -25.19 | 4.14 | +6.12 | 21.0 |
| -20 | 22.67 | -20.19 | 4.11 | +6.03 | 30.6 |
| -15 | 40.32 | -15.19 | 4.02 | +6.10 | 40.2 |

The gain falls by 0.13 dB from -30 to -15 dBm. At -30 dBm the IM3 lies only 10.6 dB above the floor, just inside the check, so that point's IIP3 carries the most numerical error.

### IIP2 testbench

twotone_iip2 is a command bench (fenmix/iip2.py). It walks the netlist that sign-off simulates as the headroom testbench does, finds quad switch M1 (gate on LOP_G, between DP and OUTP), which is one device in the schematic core and 12 fingers in the extracted core, and runs the whole mixer twice, with the threshold of every part of M1 raised by 2 mV (added to the kit's own delvto) and without the step. The IM2 at 20 MHz that the step adds (the step record less the plain one) gives the IIP2, with the floor of the off-grid bins of that difference. The tones are 10 dB above the two-tone testbench's, because at -25 dBm the added IM2 lies too near that floor.

The first form of this testbench was a deck that named the schematic switch and so ran only with `signoff sim --schematic`. Its two checks at tt, both with the schematic core:

| Tones at the pins (dBm) | IM2 that the step adds (uV) | Floor of the difference (uV) | IIP2 (dBm) | Result |
| --- | --- | --- | --- | --- |
| -25.19 | 0.122 | 0.058 | +86.41 | refused, 6.4 dB above the floor |
| -15.19 | 1.19 | 0.024 | +86.47 | 34.0 dB above the floor |

The IM2 that the step adds sits far below the IM2 of the record itself at -25 dBm (0.61 uV with the step and 0.54 uV without it, under the 3 uV floor of the record's own off-grid bins), so the difference is needed. IM2 rises 2 dB for each dB of drive while the floor of the difference did not rise, so the testbench drives -15 dBm a tone, where the IIP2 of a second-order product is the same (the two runs agree to 0.07 dB). A 10 mV step at -25 dBm raised that floor as much as the IM2 (5.6 dB above it), so a larger step does not help. The step also puts 1.05 mV of DC offset on the IF, which the model's DC steering of 0.89 uA per mV at tt reproduces through the load and buffer (1.09 mV).

Against the model's +70.5 dBm the schematic core read 16 dB higher. A scratch copy of the deck that stepped the 12 fingers of M1 in the extracted core by name read +73.47 dBm at tt (IM2 of 4.56 uV added at -15.19 dBm, 43.8 dB above the floor), so the drawn core lowers this IIP2 by 13 dB. Two scratch runs of the model's block decks at tt put part of that on the wiring capacitance: without the extracted wiring the quad's IM2 per mV fell from 9.34e-7 to 4.57e-7 A/V^2 (6.2 dB), and the same at -15 dBm read 5.09e-7, so the coefficient is not a numerical floor. The remaining 10 dB between the schematic block deck and the schematic whole mixer, which agree on the DC steering, are not separated by these runs. The check is therefore made against the extracted core, which the model is meant to predict, and the command bench replaced the deck.

`make iip2-check` runs `signoff sim signoff/fenmix.toml twotone_iip2 --corner tt` and `signoff sim signoff/fenmix.toml model --corner tt` and writes doc/sweeps/iip2_check.csv. Its run on the first drawn core took 474 s of wall time (the present run is in section The quad's IM2 against the 2 mV step):

| Corner | Transistors, extracted core, 2 mV on the 12 fingers of M1 (dBm) | Model, iip2_step_dbm (dBm) | Model - transistors (dB) |
| --- | --- | --- | --- |
| tt | +73.47 | +70.48 | -2.99 |

The model reads the IIP2 of a switch offset 3.0 dB below the drawn mixer, so its IIP2 draws are slightly pessimistic and its iip2_yield_pct is a lower bound.

## Sweeps on the quieter load

Every sweep below ran with every leaf extracted, through `signoff sim` as the section above describes, and all but `make iip2-spread` ran before the cm block was redrawn for symmetry. The redraw moved the whole mixer's gain and IIP3 by 0.01 dB at most (the conversion_gain and iip3 rows of the CI run against the same points of the temperature sweep).

| Target | Result | Wall time |
| --- | --- | --- |
| `make sweep-temperature` | gain 4.51, 4.22, 3.97 dB at tt, 4.90, 4.57, 4.26 dB at slow, 3.69, 3.44, 3.23 dB at fast (-40, 27, 85 C); IIP3 +4.17 to +5.34 dBm, least +3.83 dBm at slow and -40 C; headroom in the section Headroom, gain and capacitance | 3579 s |
| `make sweep-power` | gain 4.24, 4.22, 4.18, 4.03 dB and IIP3 +4.91, +4.75, +4.70, +4.63 dBm at -30, -25, -20 and -15 dBm a tone, tt | 642 s |
| `make coil-capacitance` | with 0, 100 and 200 fF more at each coil terminal: gain 4.90, 3.95, 2.71 dB at slow and 3.23, 2.32, 1.15 dB at fast; IIP3 +3.83, +4.87, +6.12 dBm at slow | 2237 s |
| `make twotone-tolerance` | IM3 moves 0.40 dB with reltol and the maximum step halved, IIP3 +4.75 against +4.59 dBm | 1574 s |
| `make if-response` | section IF response | 1446 s |
| `make iip2-check` | +68.42 dBm with 2 mV on switch M1 against +69.68 dBm from the model; the step adds 8.1 uV of IM2 to 127.9 uV without it | 1003 s |
| `make iip2-spread` | section IIP2 over mismatch samples | 1890 s |

With 100 fF more at each coil terminal the gain at fast falls to 2.32 dB, still over the 2 dB row, and with 200 fF to 1.15 dB, under it. The IM3 move of the tolerance run stays under its 0.5 dB limit, but it is close to it, so read every transistor IIP3 as carrying about 0.4 dB of integration error.

## A quieter load

The load's injectors gave 31 to 41% of the output noise in the model's estimate, because each put its whole drain noise current straight onto OUTP or OUTN. Each injector now has a res_high_po source resistor, and the injectors and their diode moved to pfet_01v8_lvt, whose threshold (about 0.72 V at ss and -40 C) leaves the diode's nfet feed room once the diode carries the same drop. The diode's resistor is made of the same units, three against the injectors' ten, so the 3.33 mirror ratio is set by resistors and devices alike. In power-down PB_LOAD is pulled to VDD and the loads hold OUTP and OUTN at VDD, so the LVT devices sit at a Vds of zero.

| Device | Cell | Type | W / L (um) | Fingers or units | Role |
| --- | --- | --- | --- | --- | --- |
| M1, M2 | fenmix_load | pfet_01v8_lvt | 600 / 0.7 | 60 | injectors, sources on INJP and INJN |
| RI1, RI2 | fenmix_load | res_high_po | 1.41 / 26 | ten in parallel | source degeneration, about 630 ohm and 0.2 V at tt |
| M17 | fenmix_bias | pfet_01v8_lvt | 180 / 0.7 | 18 | injector diode, source on PB_S |
| R1 | fenmix_bias | res_high_po | 1.41 / 26 | three in parallel | the diode's degeneration |

A scratch deck of one injector and its diode (the kit's corner files, the drain held at VDD - 0.45 V, PB_LOAD decoupled, because the diode's own noise is common to both sides and cancels at the differential output) gave:

| Injector | Corner | Current (mA) | gm/Id (1/V) | Drain noise (pA/rtHz) | Device output resistance (kohm) |
| --- | --- | --- | --- | --- | --- |
| pfet_01v8 900 / 1, no resistor (before) | tt / fast | 0.325 / 0.326 | 14.2 / 12.5 | 8.12 / 8.35 | 52.8 / 51.1 |
| pfet_01v8_lvt 400 / 0.35 with 627 ohm | tt / fast | 0.313 / 0.336 | 12.8 / 11.0 | 4.23 / 4.77 | 1.83 / 1.81 |
| pfet_01v8_lvt 600 / 0.7 with 627 ohm (kept) | tt / slow / fast | 0.321 / 0.316 / 0.326 | 12.7 / 15.9 / 11.0 | 4.34 / 3.77 / 4.87 | 4.0 / 3.7 / 4.2 |

PB_LOAD sits at 1.00 V at tt and 0.60 V at slow with the LVT diode. Degeneration halves the noise current, a cut of 3.1 to 3.5 times in power, close to the estimate of the architecture (section A quieter load) for gamma near 1. The LVT device has a far lower output resistance than the long pfet_01v8, so its length trades gain against drain capacitance.

### Noise attempts

| Attempt | Injector | Model at fast: noise figure, injectors' share, gain | Kept |
| --- | --- | --- | --- |
| 1 | 400 / 0.35 um, ten 1.41 x 26 um units | 14.01 dB, 12.8%, 3.13 dB (0.55 dB below the circuit before, because the degenerated injector's output resistance of about 7 kohm sits across the 629 ohm load) | no |
| 2 | 600 / 0.7 um, ten 1.41 x 26 um units | 13.98 dB, 13.2%, 3.44 dB | yes |
| 3 | 600 / 0.7 um, ten 1.41 x 29 um units | 13.99 dB, 12.5%, 3.44 dB against 3.50 dB for attempt 2 in the same testbench | no |

Attempts 1 and 2 ran the model testbench (`signoff sim signoff/fenmix.toml model --corner fast`) with the new load schematic beside the core as it was drawn before, and with the drawn bias, cm and buffer blocks as their flat extractions. Attempt 3 ran the same testbench on a scratch copy of the tree with the resistor units 3 um longer, with the model as it now stands (schematic views of the drawn leaves, section Leaves drawn). On the kept circuit with every leaf drawn the model testbench reads 12.87 dB at tt and 14.01 dB at fast with the schematic views, and 12.86, 11.53 and 13.98 dB at tt, slow and fast with the flat extractions, the injectors giving 13.3 to 13.5% of the output noise at every corner. The 0.01 to 0.03 dB that the attempts move the figure is far below what an estimate from block .noise densities resolves, so the stretch row stands in signoff/pending at 14.01 dB. Attempt 3 was not kept, because its 23 mV of extra drop takes the injector's headroom at slow and 85 C from 55.4 to 31.6 mV (headroom testbench on the schematic), against the aim of 30 mV, and lowers the gain at fast by 0.06 dB, for 0.03 dB of noise figure.

### Linearity

The degenerated LVT injectors cost IIP3. With every leaf drawn the iip3 row reads +3.84 dBm at slow, against +4.89 dBm for the circuit before and the aim of +4.6 dBm, though it still clears the specification's +3 dBm. A two-tone at slow on the schematic (`signoff sim signoff/fenmix.toml twotone --schematic --corner slow` on scratch copies of the tree) separates the injector's share:

| Injector and its resistor units | Gain (dB) | IIP3 (dBm) |
| --- | --- | --- |
| 600 / 0.7 um, 1.41 x 26 um (kept) | 6.21 | +3.91 |
| 400 / 0.35 um, 1.41 x 26 um | 5.97 | +4.72 |
| 860 / 1 um, 1.41 x 26 um | 6.12 | +3.19 |
| 600 / 0.7 um, 1.41 x 19 um (0.15 V of drop) | 6.23 | +4.66 |

The extraction of every leaf costs about 0.08 dB against the schematic at slow. A wider injector loses IIP3 and a shorter one or a smaller drop wins it back, so the IM3 comes from the injector's drain current and its drain junction, which the IF swing modulates at the small Vds that degeneration leaves. Each variant that reaches +4.6 dBm on the schematic gives up another aim: the 400 / 0.35 um injector loses 0.24 dB of gain at slow and read 14.01 dB of noise figure and 3.13 dB of model gain at fast (attempt 1 above), and 0.15 V of drop puts back about a quarter of the injectors' noise. The model's load is linear, so it does not see this IM3: its IIP3 reads +6.60, +5.29 and +7.68 dBm at tt, slow and fast against the iip3 row's +4.76, +3.84 and +5.33 dBm (1.45 to 2.35 dB high, where it read 0.30 to 0.38 dB high before). The kept circuit misses the IIP3 aim with +3.84 dBm at slow, and the next step of the design, which opens the load again for the wide-IF option, is where a shorter injector and the IF pole can be traded together.

### Headroom, gain and capacitance

| Aim | Figure | Source |
| --- | --- | --- |
| noise_figure at most 14 dB at every corner, injectors under 15% | 12.87, 11.53 and 14.02 dB at tt, slow and fast, injectors 13.3 to 13.6%, missed at fast | model, one `.ci/run` on a clean clone of this tree |
| conversion_gain at least 3.0 dB at fast | 3.23 dB, met | extracted, one `.ci/run` on a clean clone of this tree |
| iip3 at least +4.6 dBm at slow | +3.84 dBm, missed | extracted, one `.ci/run` on a clean clone of this tree |
| saturation over a whole beat at least 30 mV at -40, 27 and 85 C | 59.0, 53.4 and 40.1 mV at slow, 48.8, 44.4 and 40.4 mV at tt, 27.8, 22.3 and 16.5 mV at fast, the injectors the tightest at tt and fast, missed at fast | extracted, `make sweep-temperature`, run before the cm block's symmetric redraw |
| OUTP and OUTN without the filter cap under 0.45 pF | about 395 and 393 fF, met | extracted core, wiring from build/extracted/fenmix_core.spice and the devices' small-signal capacitance at tt |

The injectors are the tightest devices at tt and fast, and at fast their margin falls under the aim. The headroom testbench at fast and 85 C on the schematic (`signoff sim signoff/fenmix.toml headroom --schematic --corner fast --at temp=85` on scratch copies of the tree) compares the same variants as the linearity runs above:

| Injector and its resistor units | Least margin at fast, 85 C, schematic (mV) |
| --- | --- |
| 600 / 0.7 um, 1.41 x 26 um (kept; 16.5 mV with every leaf extracted) | 3.5 |
| 400 / 0.35 um, 1.41 x 26 um | 7.6 |
| 600 / 0.7 um, 1.41 x 19 um (0.15 V of drop) | 46.6 |

The resistor's drop is the lever: with 0.15 V the injector keeps 46.6 mV at fast and 85 C and the IIP3 at slow rises to +4.66 dBm on the schematic, while about a quarter more injector noise comes back. The noise figure is a stretch row estimated from block .noise densities, whereas the IIP3 is the headline, so a drop near 0.15 V is the change to make first when the load is opened again. It was not made here, because every leaf's configuration, the sweeps and the model comparison would have to be run again.

The OUTP figure is 138 fF of wiring, 192 fF of injector drain (about 65 fF of junction and 128 fF of overlap and intrinsic), 53 fF of quad drains and 12 fF of load resistor bodies. The same count gives about 605 fF for the core as drawn before.

## Leaves drawn

Every leaf is now drawn by a Magic script of its own from the kit's device generators, and each script opens its cell through the shared procedures of layout/devices.tcl. Each leaf has a configuration of kind analog (signoff/NAME.toml) that compares its layout with its schematic and judges conversion_gain_extracted from the one-tone gain testbench (benches/gain.sp, 1.920 GHz at -25 dBm at the pins, an IF of 120 MHz, 40 ns of settling and 25 ns of record) on the whole mixer with that leaf alone extracted. signoff/fenmix_core.toml moved from the two-tone testbench to the same one-tone testbench. The figures below come from one `.ci/run` on a clean clone of this tree.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Gain at tt / slow / fast (dB) |
| --- | --- | --- | --- | --- |
| fenmix_bias | 50.3 x 41.4 | 2,082 | 314 | 5.40 / 6.21 / 4.28 |
| fenmix_cm | 101.6 x 94.0 | 9,554 | 937 | 5.37 / 6.23 / 4.21 |
| fenmix_core | 120.0 x 108.4 | 13,007 | 1,082 | 4.23 / 4.97 / 3.18 |
| fenmix_buffer | 45.6 x 27.1 | 1,239 | 368 | 5.36 / 6.20 / 4.21 |

A leaf's gain figure is higher than the core's because its configuration keeps the other three leaves as schematics, and the core's schematic carries no wiring. Against its schematic (`signoff sim --schematic` of the gain testbench), the drawn bias block moved the gain by +0.02 dB at tt and +0.07 dB at fast, and the buffer and the first cm drawing by under 0.01 dB at every corner on the circuit before the quieter load. The four leaves add up to about 25,880 um2 before the top-level straps. The figures of the drawn cm block are those of its symmetric redraw (section IIP2 over mismatch samples).

The bias block holds the reference and its two x10 mirrors in one row of 2 / 1 um fingers, the mirrors placed symmetrically about the reference finger with one dummy at each end. The pfet mirror is one interdigitated row of 40 fingers of 5 / 0.5 um whose drain order reads the same from both ends, so that each of the four devices is centred on the row. Each diode has the finger width and length of the device it mirrors into (the tail's 7.5 / 0.5 um, the sinks' 5 / 0.5 um, the injectors' 10 / 0.7 um), in the generators' own orientation, and the injector diode's three degeneration units stand between two dummy units.

The coupling and common-mode block is a 4 x 4 grid of MIM units mirrored about its horizontal centre line: the RF caps in the outer rows, the LO caps and the two decoupling caps in the inner rows, and the devices in the two spare slots beside the centre line at the edge that faces the core. The LO gate lines drop to metal1 under the decoupling caps' bottom plates, the supply and control lanes run the full height of the cell, and VSS metal4 lines shield the decoupling caps' top plates from the RF caps', so that each P net and its N mirror couple to every other net alike. The bottom plates (metal3) of the coupling caps face the RF and LO pins on the left edge, and the gate resistors stand at the core edge next to the gate pins. The replica has the pair's 5 / 0.15 um fingers with two-finger dummies. About 650 fF of its 937 fF of wiring is metal4 over metal3 under the MIM top plates, which the kit's Magic rules count as wiring beside the MIM device, so the figure reads high.

The buffer's followers each sit in an isolated p-well in a deep n-well of their own, mirrored about the centre line, with the pfet headers between the two wells. The sinks are one 40-finger row of 5 / 0.5 um whose drain stripes alternate between IFP and IFN, with two-finger dummies at the ends. OUTP and OUTN come in on the top edge and IFP and IFN leave on the bottom edge. The two ps2dn diodes of the schematic leave the netlist that LVS compares (build/lvs/fenmix_buffer.spice), and the deep n-well's capacitance comes back as wiring (88 fF from VDD to VSS, about 26 fF from each follower's p-well to VDD).

The core's injector rows were redrawn for the LVT injectors: two rows of four 15-finger parts a side (D P N N P D above D N P P N D) in one n-well, and one array of 22 res_high_po units of 1.41 x 26 um (D, five times ABBA, D) beside it outside the n-well. Each output now leaves the injectors through one metal3 drop instead of four, which cut the OUTP to OUTN coupling from 30 to 21 fF. The core is 9.7 um shorter than before. The planted quad-strap fault was moved to the new line numbers of the script and LVS still catches it.

The model simulates the drawn bias, cm and buffer blocks as their schematics with the wiring capacitors of their extractions between the same named nets (fenmix_bias_model, fenmix_cm_model and fenmix_buffer_model in the generated wiring.spice). With the flat extractions themselves in the block decks, one model testbench run took about 1,300 s of ngspice CPU time at each corner, against about 410 s with the schematic views. Every wiring capacitor of the three extractions lies between nets that the schematics name, so no wiring is left out. The per-finger junctions of the extraction are not in the views.

## IF response

`make if-response` holds one tone at 1.900 GHz, -25 dBm at the pins, and moves the LO (1.880, 1.800 and 1.600 GHz) for IFs of 20, 100 and 300 MHz, with a 50 ns record each (the gain testbench with f_rf2, f_lo and t_record set from the command line), at tt and fast with every leaf extracted. The model's line is its small-signal gain with the load impedance times the buffer gain taken from the block AC records at each IF, relative to 100 MHz, because the transconductor works at the fixed RF and the quad's switching gain is taken as flat over the LO range. The run of doc/sweeps/if_response.csv was made before the cm block was redrawn for symmetry (next section).

| Corner | IF (MHz) | Extracted (dB) | Model (dB) |
| --- | --- | --- | --- |
| tt | 20 | 4.79 | 4.95 |
| tt | 100 | 4.46 | 4.63 |
| tt | 300 | 2.07 | 2.33 |
| fast | 20 | 3.65 | 3.74 |
| fast | 100 | 3.42 | 3.50 |
| fast | 300 | 1.55 | 1.64 |

The model reads 0.09 to 0.26 dB high at every point, and the drop from 100 to 300 MHz agrees within 0.1 dB (2.39 against 2.30 dB at tt, 1.86 against 1.86 dB at fast). From the model's line the gain is 1 dB below its 100 MHz value at 205 MHz (tt) and 227 MHz (fast), and 3 dB below at 344 and 382 MHz.

## IIP2 over mismatch samples

`make iip2-spread` runs the whole mixer with every leaf extracted at tt, two tones of -15 dBm (where a sample's IM2 clears the numerical floor), for 8 fixed-seed mismatch samples (`signoff sim ... --samples 8 --seed 12`), beside the model testbench at tt, and places each sample among the model's 1000 draws.

With the cm block as first drawn, the 8 samples read +42.4 to +45.7 dBm, median +44.05 dBm, against the model's median of +68.65 dBm, 24.6 dB apart, and every sample lay below every one of the model's draws. Their LO feedthrough (0.14 to 0.65 mV, median 0.50 mV) lay at 21 to 72% of the model's draws, 1.23 times the model's median. The samples spread over only 3.3 dB, where an IM2 first order in random mismatch spreads far wider, so a systematic IM2 had to dominate. These runs located it:

| Run, at tt with two tones of -15 dBm and no mismatch | IM2 | Source |
| --- | --- | --- |
| `make iip2-check`, every leaf extracted, plain record | 128 uV at the IF (about +45 dBm) | doc/sweeps/iip2_check.csv of that run |
| fenmix_core alone extracted, the rest schematic | under the floor (6.5 dB below it) | scratch configuration with the twotone_spread bench |
| fenmix_bias alone extracted | under the floor (15.0 dB below it) | the same |
| fenmix_buffer alone extracted | under the floor (4.4 dB below it) | the same |
| fenmix_cm alone extracted | +44.66 dBm | the same |
| the extracted cm netlist in place of its schematic | +44.66 dBm | scratch copy, `--schematic` |
| the extracted cm devices without their wiring capacitors | under the floor | the same |
| the cm schematic with every wiring capacitor of its extraction | +44.63 dBm | the same |
| the cm schematic with only LOP_G to RF_CM (8.9 fF), or only LON_G to LO_CM (8.2 fF) | under the floor | the same |

So the systematic IM2 came from the cm block's wiring, and from no single coupling. Its extraction was not mirror-symmetric: LOP_G coupled 8.9 fF to RF_CM and LON_G 8.2 fF to LO_CM with no mirror partner, RFN carried 2.4, 1.9, 1.9 and 2.9 fF to EN, ENB, ICM and VDD where RFP carried none, and RFN and RFP differed by 2.6 fF to VSS. A likely path, which these runs do not separate, is the RF reaching the common-mode and control nets from one side only and each common-mode net reaching one LO gate only, so that a low-frequency product of the two tones drives the LO gates differentially and steers the quad's DC current. The model carries only terms first order in random mismatch, so it cannot see a systematic IM2 of the layout.

fenmix_cm was then redrawn so that for each mirror pair (RFP and RFN, RFP_G and RFN_G, LOP and LON, LOP_G and LON_G) and every other net the two couplings agree within 0.5 fF or 5% (largest residue 0.37 against 0.25 fF, LOP_G and LON_G to RF_CM). The samples did not move: the 8 samples read +42.5 to +45.8 dBm, median +44.01 dBm, against the model's +68.94 dBm, 24.9 dB apart (doc/sweeps/iip2_spread.csv). So the asymmetry was not the mechanism. A last scratch run found it: the cm schematic with only its four same-polarity couplings from the RF nets to the LO nets (RFP to LOP and RFN to LON, 2.33 fF each, on the pin side, and RFP_G to LOP_G and RFN_G to LON_G, 1.63 fF each, on the gate side), which the symmetric drawing keeps, reads +45.30 dBm with no mismatch. The RF that reaches the LO gates in phase with the RF at the quad's drains mixes with it in the switches, so the IM2 at 20 MHz is differential at the output. This is a coupling of the block's own floorplan, in which the LO caps and lines sit beside the RF caps and lines, not a mismatch, so it needs a shield between the RF and LO halves of the block, more distance, or an equal cross coupling (RFP to LON as strong as RFP to LOP) that makes the leak common to both LO gates. Neither was drawn in this step. The model carries only mismatch terms, although its core deck holds the cm block's wiring and so the same systematic IM2 in its base run, so the IM2 of that run is what the model must add to every draw. Both stand in signoff/pending. Every sample still clears the +40 dBm of the iip2_yield stretch row, by 2.4 dB at the least.

The old IIP2 testbench on the schematic, which the design notes of the model left 10 dB apart from the schematic block deck, was run once more on this circuit (`signoff sim signoff/fenmix.toml twotone_iip2 --schematic --corner tt`). It reads +63.7 dBm with the 2 mV step on switch M1, against +68.4 dBm on the extracted leaves and +69.7 dBm from the model (`make iip2-check`, before the cm redraw). The model's block decks cannot run on the schematic alone, because they need the extracted wiring, so the old gap was not measured again, and its cause is not known.

## RF and LO isolation in the cm block

The four LO coupling units of fenmix_cm now form a checkerboard, LOP over LON in the first column and LON over LOP in the second, and each unit is the mirror image of its neighbour in the row. Each RF row therefore faces one LOP and one LON unit of the same shape, so its leak reaches both LO gates alike as a common mode, which the quad rejects. The two LOP bottom plates are joined in metal2 under their own plates and the two LON plates likewise, with LON passing under the LOP vertical in metal1 at the centre. LON_G joins its top plates in metal4 through the corner gap, and LOP_G bridges over it in metal5. The upper drop and R4 now carry LON_G and the lower drop and R3 carry LOP_G, so the gate pins on the core edge read LON_G above LOP_G, in the order of the core's own LO lines. The LO pins on the pin edge keep their places.

Of the three cures the checkerboard costs no area. A VSS shield needs metal3 between the facing bottom plates, and Magic keeps unrelated metal3 1.34 um from a MIM, so each of the two RF-to-LO row gaps would grow from 1.2 to 2.58 um (2.76 um more height, about 280 um2). More distance would need gaps of 8 um, the side halo beyond which Magic extracts no coupling (13.6 um more height).

The couplings come from `signoff extract signoff/fenmix_cm.toml fenmix_cm` and `.venv/bin/python -m fenmix.coupling build/extracted/fenmix_cm.spice --cell fenmix_cm`, and the size, wiring and gain from `signoff run -j 2 signoff/fenmix_cm.toml`, each on the drawing before and after on the same machine (extracted, C only).

| Figure | Before | After |
| --- | --- | --- |
| RFP to LOP and RFN to LON, pin side (fF) | 2.330 | 1.137 |
| RFP to LON and RFN to LOP, pin side (fF) | | 1.137 |
| RFP_G to LOP_G and RFN_G to LON_G (fF) | 1.629 | 0.801 |
| RFP_G to LON_G and RFN_G to LOP_G (fF) | | 0.828 |
| Each RF net to the other plate of an LO cap (RFP_G to LOP and the like, fF) | 0.130, same polarity only | 0.065, both polarities |
| Summed differential coupling, per side (fF) | +4.579 | -0.032 |
| Size (um) | 101.6 x 94.0 | 101.6 x 94.0 |
| Area (um2) | 9,554 | 9,554 |
| Wiring capacitance (fF) | 936.7 | 949.3 |
| conversion_gain_extracted at tt, slow and fast (dB) | 5.371, 6.225, 4.210 | 5.369, 6.224, 4.206 |

The pin side now cancels exactly. The -0.032 fF that is left comes from the route of the upper and lower LO gates beyond the caps (the straps, drops and gate resistors), which gives 0.027 fF from RFP_G to LON_G and from RFN_G to LOP_G. In the earlier drawing the same route carried the gate of the same polarity.

| Net | To VSS before (fF) | To VSS after (fF) |
| --- | --- | --- |
| RFP, RFN | 42.39, 42.32 | 42.43, 42.36 |
| LOP, LON | 17.93, 17.93 | 21.06, 21.22 |
| RFP_G, RFN_G | 9.34, 9.43 | 9.34, 9.43 |
| LOP_G, LON_G | 11.73, 11.71 | 12.46, 12.14 |

No shield was drawn, so the only ground capacitance added is that of the metal2 joins under the LO bottom plates (about 3.2 fF on LOP and LON) and of the gate crossing (0.4 to 0.7 fF on LOP_G and LON_G). The LO nets now couple more to each other, because LOP and LON units sit side by side. LOP to LON rose from 2.33 to 5.88 fF and LOP_G to LON_G from 1.60 to 5.03 fF. Every P net still couples to every other net within 0.5 fF or 5% of its N mirror. The largest residues come from the gate crossing (LOP_G and LON_G to VSS 12.46 and 12.14 fF, LOP_G to LON 0.69 fF against LON_G to LOP 0.58 fF).

The whole mixer's IIP2 (`make iip2-spread`) has not been run on this drawing, so the iip2_spread row in signoff/pending still gives the figure of the earlier one.

### LO at the RF pins

The same RF-to-LO couplings carry the LO back to the RF pins and on towards the LNA. The two-tone post script prints it as lo_at_rf_dbm, the differential RF-pin voltage at exactly 1.800 GHz in the base record, as power across 100 ohm, and the twotone_spread bench prints it with each mismatch sample. With the cm block as drawn before the checkerboard, one run at tt with every leaf extracted (`signoff sim signoff/fenmix.toml twotone --corner tt`) read -48.26 dBm in both records, about 47 dB under the -1.0 dBm that the LO sources (0.4 V peak per side from 50 ohm) can deliver. The run's other figures equal the iip3 and conversion_gain rows at tt (4.221 dB, +4.76 dBm). That run was not made at slow or fast. With the checkerboard and the re-centred injectors, the sign-off runs of one `.ci/run` on a clean clone read -97.11, -97.02 and -97.14 dBm at tt, slow and fast, so the balanced couplings take the LO at the RF pins down by about 49 dB. No row bounds it.

## The injectors re-centred for IIP3

The degenerated injectors took the iip3 row at slow from +4.89 to +3.84 dBm. Two-tone runs of the schematic at slow (`signoff sim` of a scratch copy of signoff/fenmix.toml with `--schematic --corner slow`, each with one change in the core's or the bias block's netlist) place the IM3 in the injector's output conductance:

| Change to the injectors, schematic at slow | Gain (dB) | IIP3 (dBm) |
| --- | --- | --- |
| none (600 / 0.7 um over ten 1.41 x 26 um units) | 6.21 | +3.91 |
| each injector an ideal 0.343 mA source | 6.79 | +5.02 |
| ideal sources with 15.6 kohm from each output to VDD | 6.41 | +5.13 |
| ideal sources with 7.5 kohm from each output to VDD | 6.01 | +5.23 |
| junction areas and perimeters of both injectors zero | 6.29 | +3.84 |
| PB_LOAD held by 1 uF to VDD | 6.21 | +3.89 |

The drain junction does not make it and neither does the IF swing on PB_LOAD. A linear resistor in place of the injector's output resistance gives the IIP3 back even where it lowers the gain, so it is the nonlinearity of that conductance, not its loading, that costs the IM3. In an op run of the load testbench below, the injector kept only 0.125, 0.184 and 0.064 V of Vsd above Vdsat at tt, slow and fast.

A scratch load testbench (fenmix_load with fenmix_bias, fenmix_cm with quiet pins, fenmix_quad with its side currents at DC so that both switches are half on, fenmix_buffer into its 2 pF and 1 kohm, and 41 uA a side of differential test current at 100 and 120 MHz, about 35 to 40 mV a tone across OUTP and OUTN) reads the load's own IM3 at -78, -85 and -74 dBc at tt, slow and fast. It reads the same at 1 MHz, and sum-frequency currents at 3.7 GHz as strong as the IF ones change nothing. That is 15 to 25 dB under the mixer's IM3 at -25 dBm, so the injector's IM3 needs the quad's commutated current on the output, which test currents at the IF alone do not give. These runs do not separate how.

The fix is more Vsd, taken from the source drop. The drop was chosen in three attempts (schematic two-tone, the diode's units changed with the injectors' so the ratio holds):

| Attempt | Injector, diode and units | Drop at tt | Slow: gain, IIP3 | tt: gain, IIP3 | Fast: gain, IIP3 |
| --- | --- | --- | --- | --- | --- |
| before | 600 / 0.7, 180 / 0.7, 1.41 x 26 um | 0.21 V | 6.21 dB, +3.91 dBm | 5.36 dB, +4.56 dBm | 4.20 dB, +4.87 dBm |
| 1 | 600 / 0.7, 180 / 0.7, 1.41 x 17.6 um | about 0.15 V | 6.23 dB, +4.75 dBm | 5.41 dB, +5.74 dBm | not run |
| 2 (kept) | 600 / 0.7, 180 / 0.7, 1.41 x 12.1 um | 0.106 V | 6.20 dB, +4.97 dBm | 5.39 dB, +6.15 dBm | 4.31 dB, +6.59 dBm |
| 3 | 400 / 0.35, 120 / 0.35, 1.41 x 17.6 um | about 0.15 V | 5.88 dB, +5.02 dBm | 5.02 dB, +6.24 dBm | not run |

Attempt 1 gives too little margin once the extraction takes its share, and attempt 3 costs 0.33 dB of gain, which at fast would leave the conversion_gain aim of 3.0 dB. Attempt 2 leaves 0.237, 0.284 and 0.182 V of Vsd above Vdsat at tt, slow and fast (an op run of the schematic mixer with the LO at rest). The injectors' ten units and the diode's three are now separate instances (xschem arrays RI1[9:0], RI2[9:0] and R1[2:0]), so each draws its own mismatch in the offset testbench. The shorter units leave the core 120.0 x 108.1 um, and the bias block keeps its size with its degeneration 2.2 um lower, so that its lower heads clear the pfet mirror's band. Both pass DRC and LVS.

With every leaf extracted (`signoff sim signoff/fenmix.toml twotone --corner X`, the cm block redrawn as in the section RF and LO isolation in the cm block):

| Figure, extracted | tt | slow | fast | Aim |
| --- | --- | --- | --- | --- |
| iip3 before | +4.76 dBm | +3.84 dBm | +5.33 dBm | |
| iip3 now | +5.92 dBm | +4.66 dBm | +6.69 dBm | +5.5 at tt, +4.6 at slow, met |
| conversion_gain before | 4.22 dB | 4.90 dB | 3.23 dB | |
| conversion_gain now | 4.26 dB | 4.90 dB | 3.32 dB | 3.0 at fast, met |

The extraction costs 0.31 dB of IIP3 at slow against the schematic, where it cost 0.07 dB before. The same run with the cm block as it was drawn before reads +4.64 dBm at slow, so the redraw of the cm block moved the IIP3 by 0.02 dB only. The model testbench at fast (`signoff sim signoff/fenmix.toml model --corner fast`) reads 14.28 dB of noise figure against 14.02 dB before, because the injectors are degenerated by half as much.

### The systematic IM2 after the checkerboard

`make iip2-spread` (build/sweeps/iip2_spread, SWEEP_JOBS=5, 2105 s of wall time) ran the whole mixer at tt, two tones of -15 dBm, every leaf extracted, without mismatch, once as extracted and once with the 16 RF-to-LO capacitors of fenmix_cm and the 8 of fenmix_core removed (fenmix.coupling.strip). Each record alone lies under the floor: the post script refused both, as it should, with the IM2 near the floor of the empty IF bins. Their difference shares the integration error and reads 0.511 uV at 20 MHz, 18.0 dB above its own floor, which is a systematic IIP2 of +92.51 dBm against the aim of +62 dBm. A run of the previous session on the same circuit read the same +92.5 dBm, so the figure is deterministic. The LO at the RF pins reads -96.96 dBm in the same record. Section The model's load cubic and the layout's own IM2 has the model's side and the samples.

## The model's load cubic and the layout's own IM2

The model of section Model had a linear load and IM2 terms of first order in mismatch. It now carries three more terms, each fitted at the corner it is judged at:

- The load's cubic, v = Z_L(f) i + z3 |i|^2 i at the IF, from a two-tone of its own (model/load_twotone.sp): fenmix_load with fenmix_bias, the buffer on OUTP and OUTN into its IF load, the quad's sources held at the core's drain level, and two differential IF currents at 100 and 120 MHz at the quad's IF current of the -25 dBm two-tone (fenmix.blocks.fit_load_cubic).
- The layout's systematic IM2 at the IF: two runs of the core deck without mismatch at -15 dBm a tone, the level of the difference runs of make iip2-spread, one as extracted and one with the 24 RF-to-LO coupling capacitors of the wiring removed. The phasor of their difference at 20 MHz, over V2 conj(V1), is added to every draw (fenmix.blocks.fit_systematic). At -25 dBm the balanced cm block left it 6.8 dB under the floor of its difference, which stopped one CI run (section Design failures).
- The IM2 that an output offset turns differential: a run with 1 uA of differential DC current into OUTP and OUTN, per volt of its offset, applied to each draw's output offset through the load's small-signal resistance |Z_L(20 MHz)| (fenmix.blocks.fit_offset_im2).

Every fit term must lie 10 dB above the floor of its record or the fit is refused, except the layout's systematic IM2. A balanced layout leaves that term near the floor of any difference at some corner, so the record keeps its margin, the model marks it as a bound where the margin is under 10 dB (fenmix.model.Mixer.systematic_resolved), the testbench prints a note, and make iip2-spread does not judge the model's systematic figure against the whole mixer from such a record. At slow it lies 9.9 dB above its floor, so there it is a bound.

### Figures

From `signoff sim signoff/fenmix.toml model --corner tt,slow,fast -j 3 --out build/sweeps/model` on this tree (block decks with the schematic leaves and the extracted wiring, comparison run with every leaf extracted). The iip3 row is the extracted two-tone of the clean-clone `.ci/run` of the circuit (README, section Results), which the model change does not touch.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Model IIP3 (dBm) | +6.13 | +5.08 | +6.66 |
| iip3 row, extracted (dBm) | +5.92 | +4.66 | +6.69 |
| Model less row (dB), aim within 0.5 dB | +0.21 | +0.43 | -0.04 |
| Model IIP3 with the linear load, before (dBm) | +6.55 | +5.27 | +7.59 |
| Core deck's own IIP3 at the IF, transistors at -25 dBm (dBm) | +6.11 | +4.97 | +6.70 |
| Load z3 (mV/mA^3, phase) | 11.5, -15.1 deg | 9.3, -5.9 deg | 15.9, -14.5 deg |
| IM3 at 80 MHz by block alone, transconductor / quad / load / buffer (dBc) | -73.4 / -65.2 / -80.2 / -80.8 | -73.0 / -63.1 / -82.8 / -76.5 | -73.1 / -67.3 / -76.2 / -83.7 |
| gain_error_db, the model_gain row (dB, at most 0.5) | 0.166 | 0.255 | 0.087 |
| Noise figure estimate (dB) | 13.17 | 11.87 | 14.28 |
| Systematic IIP2 of the core deck's difference (dBm), its floor margin | +88.26, 14.1 dB | +87.46, 9.9 dB (a bound) | +90.74, 16.6 dB |
| IIP2 with 2 mV on switch M1 alone (dBm), and the quad's current alone | +90.06, +70.56 | +87.82, +67.92 | +76.78, +72.37 |
| IIP2 at 10% / 50% of the 1000 draws (dBm) | +65.2 / +72.4 | +63.4 / +70.8 | +62.9 / +70.2 |
| iip2_yield_pct (%) | 100 | 100 | 100 |
| IF offset, \|mean\| + 3 sigma (mV) | 6.74 | 7.26 | 5.99 |
| ngspice CPU time of the testbench (s) | 381 | 374 | 374 |

The model's IIP3 now lies within 0.43 dB of the iip3 row at every corner, against 0.61 to 0.90 dB with the linear load, so that aim is met. The load's own IM3 is 9 to 20 dB under the quad's, and the load cubic moved the model's IIP3 by 0.2 to 0.9 dB through its phase against the quad's term. The cubic terms are fitted from the -25 dBm run and the -15 dBm run that also serves the layout's IM2, where the whole mixer's IIP3 reads 0.07 dB under its -25 dBm figure (`make sweep-power`). A first cut fitted them from a run at -19 dBm instead, one more transient, and read +6.15, +5.02 and +6.72 dBm. The quad's cubic c3 is fitted from the drain current to the quad's output current with the load in place, so it holds the injector's IM3 that needs the commutated current (section The injectors re-centred for IIP3). Of the testbench's CPU time, the comparison run takes about 170 s at the gain testbench's 4 ps step with KLU (section CPU time, The model testbench's own runs) and the core deck's five transients about 190 s.

### The systematic IM2 against the whole mixer

The whole mixer's difference reads +92.51 dBm (section The systematic IM2 after the checkerboard), the model +88.26 dBm at tt, 4.26 dB low, so the aim of 1 dB is missed. The model's figure is the conservative side: it predicts more IM2 than the drawn mixer gives. Three attempts, each read at tt with the -15 dBm pair of the core deck (scratch decks run with the kit's start-up file of a sign-off run):

| Attempt | Leaves in the core deck | IM2 of the difference (uV) | Floor margin (dB) | Systematic IIP2 (dBm) | Less the whole mixer (dB) |
| --- | --- | --- | --- | --- | --- |
| -25 dBm a tone (the change taken back) | schematic views with the extracted wiring | under the floor | 6.8 | refused | |
| 1 (kept) | schematic views with the extracted wiring | 0.863 | 14.1 | +88.26 | -4.26 |
| 2 | fenmix_cm as extracted | 0.803 | 11.6 | +88.89 | -3.62 |
| 3 | fenmix_cm, fenmix_bias and fenmix_buffer as extracted | 0.778 | 39.6 | about +89.2, scaled from attempt 1 by the IM2 | about -3.3 |

The leaves' views explain at most 0.9 dB. The remaining 3.3 dB lies in what only the whole mixer has: the core's own devices as extracted, one a finger, and the load's inner links that the lumped wiring leaves out, or the top level's route estimates. These runs do not separate which. Attempt 2 costs about 2 core-minutes a corner for 0.6 dB, so the views stay. With all three leaves extracted the floor of the difference falls by 25 dB, so the views' own numerical noise sets the floor of attempt 1, which is why slow lies under 10 dB; which view makes it was not separated. The row model_systematic_im2_aim stays in signoff/pending with the best figure of -3.3 dB.

### The quad's IM2 against the 2 mV step

`make iip2-check` (`signoff sim signoff/fenmix.toml twotone_iip2 --corner tt -j 1`, 1439 s, every leaf extracted, -15.23 dBm a tone, its records read again beside the model record of build/sweeps/model) finds that the 2 mV step on switch M1 adds only 0.175 uV of IM2 at the IF, 14.9 dB above the floor of the difference, an IIP2 of +101.80 dBm. The quad's output current alone would put it near +70.6 dBm. The core deck shows the same: its step changes the quad's output current by 26.8 dB over the floor, while its IF changes 27.0 dB less than that current gives through the load and buffer, 4.5 dB under the floor at -25 dBm. The offset run explains it: the step's DC offset at OUTP and OUTN (1.22 mV) turns the load's common-mode IM2 differential at 0.61 dB more than the quad's own IM2 and 176 deg from it, so the two nearly cancel. In the whole mixer they cancel by about 31 dB.

| Attempt at the model's step figure, tt | Model iip2_step_dbm | Less the whole mixer (dB) |
| --- | --- | --- |
| 1 (kept): the output offset's IM2 through \|Z_L(20 MHz)\| (681.5 ohm) | +90.05 | -11.74 |
| 2: the same through r_side, the DC resistance a side (712.8 ohm) | +88.26 | -13.54 |
| 3: the quad's current alone, without the offset's IM2 | +70.56 | -31.24 |

A residual 31 dB under either of two separately fitted terms cannot be predicted within 1 dB: a 0.1 dB error in either term's size moves it by about 10 dB. The aim of 1 dB is therefore out of reach as the IIP2 check measures it, and the row model_quad_im2_aim stays in signoff/pending with its best figure of -11.7 dB. The model's step figure stays the conservative side. The same near-cancellation makes the model's random IM2 of the switch offsets pessimistic where it is dominated by the quad term.

### The samples

The 8 mismatch samples of seed 12 (same run, every leaf extracted, -15 dBm a tone) are read as the sample less the run without mismatch, which shares the integration error. Their random IIP2 reads +59.4 to +88.4 dBm, median +73.2 dBm, each 11.6 to 39.0 dB above the floor of its difference. The model's random draws have their median at +72.6 dBm at tt. The ranks of the samples among the model's draws are in doc/sweeps/iip2_spread.csv for information only, because a median of 8 samples spreads with a sigma of about 3.4 dB. Each sample alone lies within 12 dB of, or under, the floor of its own record, so its whole IIP2 there is a bound. The lowest random part, +59.4 dBm, stands 19 dB above the iip2_yield limit of +40 dBm.

### Why the IIP3 is lowest at the nominal LO drive

`make sweep-lo` on this circuit (doc/sweeps/lo_drive.csv, extracted) reads +6.00, +5.32, +4.66, +5.13 and +5.28 dBm at slow for -4, -2, 0, +2 and +4 dB of LO source. The model at the same drives (`signoff sim signoff/fenmix.toml model --corner slow --at a_lo=0.252383,0.317731,0.50357,0.633957 -j 4` and the nominal run at slow, both with the first cut of the cubic fit from a -19 dBm run and the four off-nominal runs with the cm block as extracted, which moves no IM3 term) follows it. With the present fit the model reads +5.08 dBm at the nominal drive:

| LO source (dB) | -4 | -2 | 0 | +2 | +4 |
| --- | --- | --- | --- | --- | --- |
| IIP3, transistors, extracted (dBm) | +6.00 | +5.32 | +4.66 | +5.13 | +5.28 |
| IIP3, model (dBm) | +6.94 | +5.91 | +5.02 | +5.02 | +5.44 |
| Quad IM3 alone (dBc, phase) | -68.3, -103 deg | -65.0, -103 deg | -62.6, -105 deg | -63.5, -115 deg | -67.7, -178 deg |
| Transconductor IM3 alone (dBc, phase) | -75.0, +177 deg | -74.4, +178 deg | -73.5, +179 deg | -72.4, +180 deg | -70.8, +177 deg |
| abs(c3) (1/A^2), phase | 1.32e4, -19 deg | 1.97e4, -21 deg | 2.61e4, -27 deg | 2.39e4, -44 deg | 1.52e4, -116 deg |
| abs(y3) (A/V^3) | 1.41e-3 | 1.51e-3 | 1.67e-3 | 1.88e-3 | 2.24e-3 |
| Pair drain level DP (V) | 0.517 | 0.551 | 0.595 | 0.652 | 0.726 |
| Share of the LO period with both switches on | 0.141 | 0.108 | 0.082 | 0.060 | 0.042 |

The quad's IM3 sets the sum, and the quad's cubic is largest at the nominal drive. Below it, more LO makes c3 grow; above it, c3 falls and turns in phase by about 90 deg, while the transconductor's y3 grows steadily with the LO because the pair's drains follow the LO peaks up and its Vds shrinks. The sum is therefore largest, and the IIP3 lowest, near the nominal drive, and the model places the minimum between 0 and +2 dB, where the transistors place it at 0 dB. What makes c3 peak there was not separated by a run. Two terms of the quad are a likely pair: the crossover, whose share falls with more drive, and the switches' own Vds, which shrinks as DP rises towards OUTP. The nominal drive is the specification's LO of 0.8 V peak from 50 ohm a side, so it stays. The datasheet's LO drive curve shows what 2 dB less gives: 0.66 dB more IIP3 at slow for 0.08 dB less gain at tt.

## Sweeps on the re-centred injectors

Every sweep below ran on this circuit with every leaf extracted, through `signoff sim` as the section Datasheet sweeps describes, with SWEEP_DIR=build/sweeps and other runs beside it. Its CSV in doc/sweeps names its commands.

| Target | Result | Wall time |
| --- | --- | --- |
| `make sweep-temperature` | gain 4.52, 4.26, 4.03 dB at tt, 4.90, 4.59, 4.31 dB at slow, 3.73, 3.51, 3.32 dB at fast (-40, 27, 85 C); IIP3 +5.09 to +6.69 dBm, least +4.66 dBm at slow and -40 C; saturation margin over a beat at least 40.1 mV (slow, 85 C); run again with the headroom testbench at 20 ns of settling and 4 ps (section Settling before the records), alone on the machine of the last clean-clone CI with SWEEP_JOBS=8: every gain and IIP3 equal to the printed digit, the margin at least 39.98 mV (slow, 85 C), each point within 0.53 mV of the run before | 8058 s, and 1287 s for the second run |
| `make sweep-lo` | section Why the IIP3 is lowest at the nominal LO drive | 5776 s |
| `make degeneration-resistance` | with 2.8 ohm more in each degeneration path, gain at fast 3.19 against 3.32 dB and IIP3 at slow +4.75 against +4.66 dBm | 4230 s |
| `make sweep-power` | gain 4.27, 4.26, 4.22, 4.12 dB and IIP3 +6.15, +5.92, +5.89, +5.85 dBm at -30, -25, -20 and -15 dBm a tone, tt | 1796 s |
| `make if-response` | 1 dB IF bandwidth 212 MHz at tt and 239 MHz at fast (model); transistors 4.78, 4.48, 2.22 dB at 20, 100 and 300 MHz at tt against the model's 4.93, 4.65, 2.48 dB | 1863 s |
| `make twotone-tolerance` | IM3 moves 0.32 dB with reltol and the maximum step halved, IIP3 +5.77 against +5.92 dBm | 2747 s |
| `make coil-capacitance` | with 0, 100 and 200 fF more at each coil terminal: gain 4.90, 3.94, 2.70 dB at slow and 3.32, 2.42, 1.24 dB at fast; IIP3 +4.66, +5.70, +6.97 dBm at slow | 1480 s |
| `make iip2-check` | section The quad's IM2 against the 2 mV step | 1439 s |
| `make iip2-spread` | sections The systematic IM2 after the checkerboard and The samples | 2105 s |

No point of any sweep failed. With 100 fF more at each coil terminal the gain at fast falls to 2.42 dB, over the 2 dB row, and with 200 fF to 1.24 dB, under it. The IM3 move of the tolerance run stays under its 0.5 dB limit, so read every transistor IIP3 as carrying about 0.3 dB of integration error, against 1.66 dB of margin at slow. The sweep-lo, sweep-temperature and degeneration-resistance runs were made before the model's new terms, on the same circuit and netlists, and their testbenches have changed since only by the solver option, which keeps their printed figures (section CPU time).

## The macro drawn

### Floorplan

The macro places the four drawn leaves in two columns with no router, by one Magic script (layout/fenmix.tcl). The cm block stands over the bias block on the left, the core on the right with the IF buffer over its right end, flipped so that the followers' gates face the core and the IF leaves on the top edge. A 9 um gate channel between the columns carries the gate routes from the cm block to the core. The RF side is the bottom edge, where the coil pins leave the core straight down, and the LO pins stay on the cm block's own left edge.

```
 y=144  +--VDD metal5 strap along the top edge--------------------------------+ VSS
        |  ENB (metal2 in the 1.6 um gap over the cm block)        IFP  IFN   | metal5
        | +-----------------------------+ g |               +------------+  | strap
  LOP --| | fenmix_cm 101.6 x 94.0      | a |  NB_BUF,      | buffer     |  | along
        | |  RF caps top and bottom,    | t |  PB_LOAD      | (flipped)  |  | the
  LON --| |  LO caps in the middle      | e |  over the     +--^------^--+  | right
  VDD   | |  lanes VSS VDD ICM ENB EN ->| c | +--core top---------+----|--+ | edge
  metal5| +-----------------------------+ h | | fenmix_core          OUTP OUTN| |
  strap |   free corner  | gap, control   a | | 120.0 x 108.1   metal5 over | |
  on    |   RFP RFN      +----------------+ n | |                  the core   | |
  the   |   IREF EN      | fenmix_bias    | n | |                             | |
  left  |   lines up     | 50.3 x 41.4    | e | |                             | |
  edge  |                +----------------+ l | +-----DEGP----TAIL----DEGN----+ |
 y=0    +--VSS metal5 strap along the bottom edge, bottom channel (NB_TAIL)----+
           RFP  RFN      IREF EN                 DEGP   TAIL   DEGN
        x=0                                                                 x=234.6
```

| Part | Size | Why |
| --- | --- | --- |
| left channel | 4.0 um | RFP and RFN down to the bottom edge on metal2, under the LO pin stubs (metal3) and the VDD strap (metal5) |
| bottom channel | 4.0 um | the coil pins straight down, NB_TAIL along the bottom on metal1, the bias pins IREF and EN |
| gap between the bias and the cm block | 3.0 um | the control lines to the cm block's lanes on metal1, the VDD and VSS ties of its lanes, PB_LOAD and NB_TAIL out of the bias top |
| gate channel | 9.0 um | eight metal3 tracks at 0.8 um pitch: PB_LOAD, NB_BUF, a VSS shield, LOP_G, LON_G, a VSS shield, RFN_G, RFP_G |
| gap between the core and the buffer | 3.0 um | the OUTP and OUTN stacks from metal5 down to the buffer's gate pins |
| gap over the cm block | 1.59 um | ENB to the buffer on metal2; no metal3 may go there, within the MIM spacing of the top row |
| supply straps | 3.0 um (VDD), 7.0 and 5.0 um (VSS) | metal5 over the edges; the core's VDD plane takes three metal5 drops from the top strap |

The macro is 234.64 x 144.00 um, 33,788 um2 (fenmix.area_um2 of `signoff run signoff/fenmix_macro.toml --only drc,lvs`, against an aim of at most 36,000 um2). The leaves take 25,880 um2 of it. The free corner under the cm block's left half (about 51 x 41 um) holds the RF pin routes and the control lines, and is the price of keeping the bias block next to the tail and under the cm block's lanes.

The gate routes leave the cm block on metal4 (RF) and metal5 (LO), run down metal3 tracks and enter the core on metal2. The tracks are ordered so that every crossing is shared: the RFN_G stub from the cm block crosses both LO tracks, each LO stub at the core crosses both RF tracks, and RFP_G's stubs cross no LO track. The RF pin route of RFP passes under both LO pin stubs alike, and RFN passes none. The core's output lines (metal4, the whole core wide) are picked up over the core on metal5 at the x of the buffer's gates, so OUTP and OUTN take runs of nearly one length (59 and 57 um) and each crosses the other's line once.

### First runs on the whole extracted macro

With the macro listed alone in signoff/fenmix.toml, every testbench simulates its flat extraction. Sign-off drops the decks' own includes of the top level and the leaves, and it maps a probe by hierarchy such as v(xdut.xcore.dp) onto the flat net xcore_dp. The runs below were made while the design was being worked on, each with `signoff sim signoff/fenmix.toml BENCH --corner CORNER --out build/sim/NAME`, beside other runs.

| Testbench and corner | Before the macro was drawn (every leaf extracted, route estimates between the blocks) | Whole macro extracted |
| --- | --- | --- |
| gain, tt: gain_db | 4.266 dB | 4.206 dB |
| twotone, slow: gain_db, iip3_dbm | 4.90 dB, +4.66 dBm | 4.831 dB, +4.693 dBm |
| headroom, slow: sat_margin_mv | 67.96 mV (442 devices judged) | 67.92 mV (442 devices judged, 68 left out) |
| supply, tt: idd_on_ma, idd_off_ua, if_off_mv, vox_quad_v | 4.4262 mA, 0.2495 uA, 0.149 mV, 0.551 V | 4.4262 mA, 0.2507 uA, 0.146 mV, 0.551 V |

The drawn routes cost 0.06 dB of gain at tt against the estimates, and the IIP3 at slow is 0.03 dB higher. The summed differential RF-to-LO coupling of the whole macro's extraction is -0.058 fF per side referred to the pin side (`python -m fenmix.coupling NETLIST --cell fenmix` on the tt netlist), against -0.032 fF of the cm block alone, so the channel's shields and shared crossings add about -0.03 fF.

The buffer-enable fault was tried by hand on a copy of the tree with tests/faults/buffer_header_enable.patch applied and `make build/lvs/fenmix.spice build/layout/fenmix.gds` run: `signoff run signoff/fenmix_macro.toml --only drc,lvs` passed on the copy, and the supply testbench at tt read if_off_mv 1741.9 against the 100 mV of disabled_output, with every probe of the oxide figure found.

### The macro's figures against the tree before

These paragraphs stood in the README's results section while the macro was the newest landing.

The rows above come from the sign-off runs of one `.ci/run` on a clean clone of commit 33ee019 with an empty HOME on 8 cores, which gave SIGNOFF PASS on all six configurations and took 2134 s in all, 1957 s of it in the sign-off runs with 9,164 s of CPU time (152 core-minutes, against the budget of 150). Three more clean-clone runs of the same testbenches on the same machine gave the same row figures in 1911 s with 135 core-minutes, 2162 s with 169 and, on the last commit that touches code (5f11e95), 2307 s with 164, so CI misses its aim of 30 minutes on 8 cores on this machine, and the CPU aim in three of the four runs; both are listed in signoff/pending. The supply testbench of the tree before the macro was drawn and of the macro took 44 and 45 s side by side on that machine, so the rise from the 76 core-minutes of the last run before comes from the machine (doc/design_notes.md, section Sign-off time with the macro). The datasheet is made from the sign-off runs of the 33ee019 run.

Against the tree before the macro was drawn (every leaf extracted from its own layout, with route estimates between the blocks and to the coils), the drawn routes moved the gain by -0.07, -0.07 and -0.06 dB and the IIP3 by -0.03, +0.03 and +0.07 dB at tt, slow and fast, within the 0.2 dB that the macro was allowed. The IF offset reads 5.99 and 6.31 mV against 8.31 and 8.74 mV before (mean -0.13 mV and sigma 1.95 mV over the 30 samples at tt); these runs do not show why it fell, and the model's own 3 sigma from its block mismatch decks reads 6.76 and 7.28 mV. The summed differential RF-to-LO coupling of the whole macro's extraction is -0.058 fF per side referred to the pin side (`python -m fenmix.coupling` on the simulated netlist, `--cell fenmix`), against the budget of 0.5 fF. The layout's own IIP2, read from the difference of two runs without mismatch with and without the macro's 20 RF-to-LO coupling capacitors, is +81.35 dBm at tt, 22.7 dB above the floor of the difference, against the aim of +62 dBm, and the LO at the RF pins reads -88.6 dBm across 100 ohm (`make iip2-spread`). With 2 mV on one quad switch the whole macro reads an IIP2 of +96.77 dBm (`make iip2-check`). These figures and their runs are in doc/design_notes.md, section The macro drawn.

The injectors' source drop of about 0.1 V gives the IIP3 its margin, and every device kept at least 39.98 mV of saturation margin over a beat from -40 to 85 C at every corner (`make sweep-temperature`, recorded before the macro was drawn, least at slow and 85 C). The IIP3 is lowest at the nominal LO drive: at slow it read +5.32 and +5.13 dBm with 2 dB less and more LO (`make sweep-lo`, recorded before the macro was drawn), because the quad's own cubic is largest there. The cm block's LO units form a checkerboard, so each RF row faces one LOP and one LON unit alike. These figures and their runs are in doc/design_notes.md, sections The injectors re-centred for IIP3, RF and LO isolation in the cm block and Why the IIP3 is lowest at the nominal LO drive.

### Sign-off time with the macro

Each run below is one `.ci/run` on a clean clone with an empty HOME, CI=true, 8 cores and nothing else running. Each passed every test and gave SIGNOFF PASS on all six configurations, with the same row figures. Run 4 is of the last commit that touches code or tests; the commits after it change documents only.

| Run | Commit | Cores of the mixer's configuration, slots of the queue | In all | Sign-off runs | CPU time of the sign-off runs |
| --- | --- | --- | --- | --- | --- |
| 1 | 905f83d | 5, 2 | 1911 s | 1774 s | 8,154 s (135 core-minutes) |
| 2 | b590327 | 6, 1 | 2162 s | 2006 s | 10,142 s (169 core-minutes) |
| 3 | 33ee019 | 5, 2 | 2134 s | 1957 s | 9,164 s (152 core-minutes) |
| 4 | 5f11e95 | 5, 2 | 2307 s | 2136 s | 9,882 s (164 core-minutes) |

| Part | Run 1 | Run 2 | Run 3 |
| --- | --- | --- | --- |
| twotone of signoff/fenmix.toml, each corner | 1242 to 1270 s | 1572 to 1612 s | 1389 to 1419 s |
| model, each corner | 213 to 228 s | 329 to 363 s | |
| spec check of signoff/fenmix.toml | 1278 s | 1625 s | 1429 s |
| faults check of signoff/fenmix.toml, both faults at once | 494 s | 380 s | 527 s |
| queue of the macro and the leaves | 530 s | 914 s | 460 s |

The two-tone record is the longest single run, and the faults check starts only after the spec check, so the wall time is about one two-tone run, the three model reruns of the degeneration fault and the set-up. With one slot for the queue and six cores for the mixer's configuration (run 2) every ngspice run took about a quarter longer than in run 1, and the faults check, which could then run the three model reruns at once, saved 114 s of it. Runs 3 and 4, with the allocation of run 1 again, read 152 and 164 core-minutes, so the same allocation moved by up to 21% between runs on this machine, and the allocation of run 2 cannot be judged from one run. `.ci/run` keeps the allocation of runs 1 and 3. The wall time missed the aim of 30 minutes on 8 cores in all four runs (best 1911 s), and the CPU time the aim of 150 core-minutes in runs 2, 3 and 4 (best 135 core-minutes), with the same testbenches as before the macro was drawn. Both aims stay in signoff/pending. On a 2-core machine these CPU figures would give about 70 to 90 minutes of sign-off, within the 120 minutes of CI there. This is an estimate, and no run on 2 cores was made.

The CPU figure is higher than the 76 core-minutes of the last clean-clone run of the tree before the macro was drawn, but the netlists are not slower. The supply testbench at tt of that tree (77f1bc1, every leaf extracted) and of the macro, run side by side on this machine, took 44 and 45 s, and both simulated netlists hold 579 MOSFETs. So the rise comes from the machine, whose speed the CPU figure follows (section Clean-clone runs of this tree), and not from the drawn macro.

### The layout's own IIP2 of the macro

`make iip2-spread` (SWEEP_JOBS=5, 2231 s of wall time, beside `make iip2-check`) stripped the 20 RF-to-LO coupling capacitors of the flat macro and ran the two runs without mismatch and 8 fixed-seed mismatch samples at -15 dBm a tone. `make iip2-check` ran beside it (1338 s).

| Figure, tt, whole macro extracted | Before the macro was drawn | Whole macro |
| --- | --- | --- |
| systematic IIP2, as extracted less without the couplings | +92.51 dBm | +81.35 dBm, 22.7 dB above the floor of the difference |
| the model's systematic IIP2 | +88.26 dBm (4.26 dB low) | +83.06 dBm (1.72 dB high) |
| LO at the RF pins, differential | -97.1 dBm | -88.6 dBm |
| IIP2 with 2 mV on switch M1, transistors | +101.80 dBm | +96.77 dBm, 21.5 dB above its floor |
| the same, model | +90.05 dBm (11.74 dB low) | +91.36 dBm (5.41 dB low) |
| random part of the samples that cleared the floor | +59.4 to +88.4 dBm | +59.75 to +76.86 dBm (five of eight) |

The systematic IIP2 keeps 19 dB over the aim of +62 dBm, although it is 11 dB under the figure of the tree before the macro was drawn. The coupling sum of the whole macro, -0.058 fF per side, is close to the -0.032 fF of the cm block and +0.010 fF of the core of that tree, so the drop does not follow the weighted sum of the RF-to-LO capacitors alone, and these runs do not show which of the macro's routes carries the rest. The LO at the RF pins rose by 8.5 dB in the same way. Three of the eight samples were refused, their IM2 against the base record lying 7.0 to 8.8 dB above the floor of the empty IF bins, under the 10 dB that a reading needs; they stay in doc/sweeps/iip2_spread.csv as failed rows. The model's systematic IM2 now reads on the optimistic side, 1.72 dB over the aim of 1 dB, and the row model_systematic_im2_aim stays in signoff/pending. The step figure of the model came 6.3 dB closer to the transistors, and model_quad_im2_aim stays out of reach for the reason given in section The quad's IM2 against the 2 mV step.

### How the model reads the macro

With the macro listed alone, $SIGNOFF_NETLIST holds fenmix flat, with no fenmix_core and no extracted leaf in it, so the model testbench splits the flat macro's wiring among its block decks by net (fenmix.blocks.macro_wiring). The instance cards of spice/fenmix.spice tell which top-level net lies on which port of which leaf, and the flat macro names each leaf's inner nets after its instance (xcore_dp, xcm_lo_cm, xbias_pg). A capacitor whose two nets lie in one block goes to that block. The core's share goes into fenmix_core_wiring and fenmix_load_wiring with the node names the decks used before (xcore_xgm_sp is SP, and a DP or DN end that couples to the transconductor sits on the pair's side of the drain probe). The shares of fenmix_bias, fenmix_cm and fenmix_buffer go into their schematic views, with the inner nets named as the schematic names them. Where both nets lie in several blocks (RFP_G to LOP_G lies in fenmix_cm and in the core), the core takes the capacitor, because the core deck holds every block. A capacitor between nets of two blocks is held whole by no view, so each end is lumped to VSS in the block that holds it, and the testbench prints their number and capacitance. The capacitors on the load's inner links (net_...) are left out as before, and their total is printed too. A net that no block holds stops the testbench.

The gate feeds between fenmix_cm and the core are drawn, so the core deck no longer takes the four 15 fF route estimates, and their capacitance comes with the wiring. The coils, their loss and their 20 fF routes still come from benches/fixture.spice. The RF-to-LO coupling sum (`python -m fenmix.coupling NETLIST --cell fenmix`) and the core deck's run without the couplings read the flat macro, with the pair sources (xcore_xgm_sp, xcore_xgm_sn) at half the swing. The tt netlist holds 20 such capacitors, -0.058 fF per side referred to the pin side, against the budget of 0.5 fF. All 20 lie whole in one block (12 in fenmix_cm, 8 in the core), so the uncoupled run removes every one of them.

| Share of the 288 wiring capacitors of the tt netlist (2,984 fF) | Capacitors | Capacitance (fF) |
| --- | --- | --- |
| fenmix_core_wiring | 108 | 1,522.0 |
| fenmix_cm_model | 88 | 880.2 |
| fenmix_bias_model | 62 | 320.1 |
| fenmix_buffer_model | 28 | 241.7 |
| between two blocks, lumped to VSS at each end | 17 | 4.79 |
| on the load's inner links, left out | 19 | 24.96 |

Each block's figure counts the lumped ends that it holds. The largest capacitor lumped across blocks is 2.60 fF from RFN to PB_LOAD, and the next 0.89 fF from RFP to NB_BUF. The slow and fast runs split their netlists the same way.

The figures below come from `signoff sim signoff/fenmix.toml model --corner CORNER --out build/sim/model_CORNER` at tt, slow and fast (two at once), with the comparison run on the whole extracted macro. The figures before come from section The model's load cubic and the layout's own IM2, where the comparison run had every leaf extracted under the schematic top level with its route estimates.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| gain_error_db, the model_gain row (dB, at most 0.5) | 0.162 | 0.252 | 0.083 |
| gain_error_db before (dB) | 0.166 | 0.255 | 0.087 |
| Model gain, one tone at the comparison run's input (dB) | 4.585 | 5.367 | 3.526 |
| Transistor gain, whole extracted macro, one tone (dB) | 4.423 | 5.115 | 3.443 |
| Model IIP3 (dBm), before | +6.19, +6.13 | +5.13, +5.08 | +6.72, +6.66 |
| Model P1dB, one tone (dBm) | -1.50 | -2.26 | -1.47 |
| Noise figure estimate (dB), before | 13.22, 13.17 | 11.92, 11.87 | 14.33, 14.28 |
| Systematic IIP2 of the core deck's difference (dBm), its floor margin | +83.06, 11.4 dB | +81.49, 26.4 dB | +83.38, 14.2 dB |
| The same before (dBm) | +88.26 | +87.46 | +90.74 |
| IIP2 with 2 mV on switch M1 alone (dBm), and the quad's current alone | +91.36, +70.45 | +86.01, +67.80 | +77.48, +72.10 |
| IIP2 at 10% / 50% of the 1000 draws (dBm) | +65.0 / +72.4 | +63.4 / +70.7 | +63.1 / +70.2 |
| iip2_yield_pct (%) | 100 | 100 | 100 |
| IF offset, \|mean\| + 3 sigma (mV) | 6.76 | 7.28 | 6.00 |
| LO-to-IF feedthrough, median of the draws (mV) | 0.40 | 0.39 | 0.40 |
| Load z3 (mV/mA^3, phase) | 11.4, -15.6 deg | 9.3, -6.5 deg | 15.8, -15.1 deg |
| ngspice CPU time of the testbench (s) | 353 | 343 | 334 |

The model gain stays within 0.004 dB of its error before at every corner, and model_gain passes with at least 0.24 dB to spare. The noise figure still misses the 14 dB stretch row at fast. The layout's systematic IM2 in the core deck reads 5.2 to 7.4 dB more than before, and these runs do not separate how much of that comes from the drawn routes between the blocks and how much from the new split of the wiring. The whole mixer's difference on the drawn macro (`make iip2-spread`) was not run, so the model's systematic IIP2 is not yet judged against it. Its extraction and scratch configurations were written without its runs (the functions extractions and invocations of scripts/iip2_spread.py), and sign-off accepted the macro without its 20 couplings (268 wiring capacitors, 0.000 fF per side) in `signoff sim build/sweeps/iip2_spread_dry/uncoupled.toml supply --corner tt`, where every supply row was met. The twotone_iip2 command of `make iip2-check` does not run on the macro yet, because fenmix/iip2.py looks for switch M1 between OUTP and xcore.dp, which the flat macro names xcore_dp.

The planted fault degeneration_quarter still fails model_gain. On a copy of this tree with tests/faults/degeneration_quarter.patch applied and `make netlists` run, `signoff sim signoff/fenmix.toml model --corner tt` read a gain error of 0.969 dB (model 5.392 dB against the unchanged 4.423 dB of the transistors), against 0.98 dB on the first drawn core.

## The LO buffer

This section describes the first drawn buffer, a linear amplifier, and the runs and attempts made on it. The buffer is now a limiter (section The LO buffer as a limiter).

With LOBUF and EN high, fenmix_lobuf takes the LO on LOBP and LOBN across an on-chip termination of 102 ohm (res_high_po 5.73 x 0.52 um, 90 to 114 ohm over the corners), about 71 mV peak a side from -10 dBm, and drives LOP_G and LON_G through a MIM coupling cap a side. Each side is a chain of three LVT inverters: an AC-coupled self-biased inverter (295 fF input cap, 21 kohm res_high_po feedback), a limiting inverter with a feedback resistor of its own, and a driver. Each chain inverts, so the LOBP chain drives LON_G and LOP_G follows LOBP, as on the direct path. The first two stages share one header and footer and the drivers another, all pfet_01v8 and nfet_01v8 of L 0.35 um, switched by BUFENB and BUFEN, which a NAND of EN and LOBUF and an inverter form in the leaf from the same standard devices. With LOBUF or EN low the buffer draws no current, an nfet_01v8 of 2 / 4 um on each driver output holds it and its coupling cap at VSS, and an nfet_01v8 of 1 / 0.5 um holds each driver's input at VSS, so that the idle drivers stay off while the direct LO swings their outputs (section The idle buffer's load on the direct LO, and the two-tone settling). The sizes and the reason for each are beside the devices in xschem/fenmix_lobuf.sch.

| Block | Size, each side | Reason |
| --- | --- | --- |
| first stage | nfet_01v8_lvt 2 x 2 / 0.15 um, pfet_01v8_lvt 4 x 4 / 0.35 um | pfet four times the nfet for equal pull-up and pull-down; the LVT pfet has no model under L 0.35 um |
| limiting stage, driver | nfet_01v8_lvt 4 x 2 / 0.15 um, pfet_01v8_lvt 8 x 4 / 0.35 um | the same unit cell, so that they share the first stage's threshold |
| coupling cap | MIM 11.5 x 11.5 um, 271 fF | about the gate node's own capacitance |
| headers, shared | pfet_01v8 48 x 4 / 0.35 um (stages), 32 x 4 / 0.35 um (drivers) | an off pfet_01v8_lvt 10 / 0.35 um leaks about 2 uA at fast |

The design value of the gate LO is 0.84 V peak of LOP_G less LON_G, read as half its peak-to-peak over a record, from the leaf's schematic in the schematic mixer with 30 fF from each gate to VSS and 13.5 fF across for the wiring. The row lobuf_lo_peak holds it within 25%, 0.63 to 1.05 V.

The leaf is drawn by layout/fenmix_lobuf.tcl, 45.91 x 38.04 um (1,746 um2, 440 fF of wiring), one side drawn as a subcell and placed again mirrored about the centre line. Its two VDD rails, along the top and bottom edges, are joined by the macro on a metal4 strip down the middle of the cell, where the cell holds no metal4. In the macro it fills the corner under the cm block and left of the bias block, between the RF pin routes, which now turn at 1.4 and 2.6 um over the bottom edge, and the bias block's VDD feed above it, which now reaches the left strap on metal5.

### Runs on the whole extracted macro

Each figure below is from `signoff sim signoff/fenmix.toml BENCH --corner CORNER` on the tree of commit a49183e, before the idle buffer's pull-downs were changed, the whole macro extracted (C only), one bench at a time beside others on this machine. The clean-clone CI run named in the README gives the figures of the buffer as drawn now.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| buffered conversion gain, gain_lobuf (dB) | 4.288 | 4.795 | 3.404 |
| gate LO peak, LOP_G less LON_G (V) | 0.767 | 0.508 | 0.713 |
| worst 10 to 90% edge at LOP_G or LON_G (ps) | 165.8 | 208.0 | 148.3 |
| quad oxide with the buffered LO (V) | 0.837 | 0.876 | 0.800 |
| supply current, buffered, supply_lobuf (mA) | 7.274 | | 9.242 |
| disabled current with LOBUF high and the buffered LO running (uA) | 0.00023 | | 0.0027 |
| least saturation margin over a beat, headroom_lobuf (mV) | | 67.85 | |
| wake-up, wakeup_lobuf (ns) | 72.5 | 96.5 | 53.5 |
| direct-mode gain, gain (dB), against 4.21 in the macro's own configuration before | 4.100 | | |
| direct-mode least saturation margin, headroom (mV), against 67.92 before | | 68.49 | |

The headroom testbench judges 442 devices in the direct mode, exactly the devices that it judged before, and leaves out the LO buffer's 60 idle devices, the direct LO switches and their gates, and the gates that form BUFEN and BUFENB. In the buffered mode it judges those 442 and the 12 devices of the two self-biased first stages, whose gates sit on INP and INN, and leaves out the limiting inverters and drivers.

The gate nodes settle to their DC level through the cm block's gate resistors and the caps on them. In the gain testbench's record at slow, from 10 to 35 ns, the mean of LOP_G falls from 1.273 to 1.205 V, so the LO figures are read from each gate node less its mean over one LO period.

The model testbench of the options (`signoff sim signoff/fenmix.toml model_modes --corner tt`, the leaves as schematics with the macro's wiring, the LO buffer's schematic driving the quad in the core deck) gives a buffered gain of 4.660 dB against 4.512 dB on the transistors at 1.900 GHz (0.148 dB apart), an IIP3 of +7.20 dBm and a noise figure estimate of 13.01 dB against 13.22 dB in the direct mode. The quad's share of the output noise is 12.4%. The RF couplings to the buffer's nets (7 capacitors) join two blocks, so the block decks lump their ends to VSS and the model's difference run leaves them in.

### A LOBUF toggle with EN high

`signoff sim signoff/fenmix.toml toggle_lobuf --corner tt` holds EN high with both LOs running and RF silent, raises LOBUF at 100 ns and lowers it at 400 ns, and compares every bias and signal node's mean from 900 to 1000 ns with its mean from 50 to 100 ns (fenmix/toggle.py). The largest shift is 0.80 mV on LOP_G and LON_G, whose DC settles through the gate resistors, then 0.51 mV on LO_CM and 0.24 mV on ICM; the IF outputs move by 0.07 mV and the supply current by 0.2 uA. Every node's 10 ns mean lies within 1 mV of its value before the toggle from 293 ns after LOBUF falls, inside the wake-up row's 500 ns. This run was made once, at tt, on the tree of the clean-clone run of 5f065c2. Run again on the tree with the series-shunt-series direct LO paths (commit 63b4937, `signoff sim signoff/fenmix.toml toggle_lobuf --corner tt`), the largest shift is 0.213 mV on LOP_G, then 0.192 mV on LON_G and 0.128 mV on LO_CM, the supply current moves by 0.02 uA, and every node's 10 ns mean lies within 1 mV of its value before the toggle from 240 ns after LOBUF falls.

### The buffered two-tone, LO drive and IIP2

The buffered two-tone testbench at slow with 40 ns of settling was refused by its post script: the IM3 stood only 7.6 dB above the empty bins, which held 8 to 12 uV at 90, 110 and 130 MHz, 10 MHz from the tones, while the record's mean did not move. Those are the sidebands of a slow change of the tones' gain, as the gate nodes settle. With 100 ns of settling the same run gave an IIP3 of +6.029 dBm, 31.0 dB above the floor, and a gain of 4.769 dB (`signoff sim signoff/fenmix.toml twotone_lobuf --corner slow`), so the buffered two-tone testbench settles 100 ns and reads one record without the 3 dB step.

`make sweep-lo-buffer` (doc/sweeps/lo_buffer.csv) ran that testbench at tt from -16 to -4 dBm of LO across the termination. The IIP3 reads +6.653, +6.423, +7.061, +7.618 and +7.845 dBm at -16, -13, -10, -7 and -4 dBm, so it stays within 1 dB of its -10 dBm value over the sweep (-0.64 to +0.78 dB), and the gain moves from 4.043 to 4.411 dB. Run again on the tree of 75f19ce, with the new idle pull-downs and the merged extraction (304 s of wall time with three runs at once), it reads +6.563, +6.426, +7.013, +7.582 and +7.839 dBm (-0.59 to +0.83 dB about the -10 dBm value), with 4.033 to 4.407 dB of gain, and doc/sweeps/lo_buffer.csv holds that run.

`make iip2-lobuf` (doc/sweeps/iip2_lobuf.csv) read the buffered macro's own IIP2 at tt from the difference of two runs without mismatch at -15 dBm a tone, with and without the macro's 29 RF-to-LO capacitors, the buffer's among them: +71.36 dBm, 32.4 dB above the floor of the difference, against the aim of +62 dBm. Run again with the merged extraction and with the point testbench settling 100 ns, as the buffered two-tone testbench does (245 s of wall time), it reads +71.37 dBm, 25.2 dB above that floor, with -78.22 dBm of LO at the RF pins, and doc/sweeps/iip2_lobuf.csv holds that run. The LO at the RF pins reads -78.16 dBm across 100 ohm in that run, against -88.6 dBm in the direct mode's. These runs do not separate the paths; the buffer's inputs lie beside the RF pin routes, and LOBP and LOBN couple 0.27 to 0.75 fF each to RFP and RFN in the extraction. Summed over the macro's extraction with the buffer's nets counted, the differential RF-to-LO coupling is -0.009 fF per side referred to the pin side (`python -m fenmix.coupling` on the simulated netlist, `--cell fenmix`), against 0.5 fF; of it, the 7 capacitors to the buffer's nets give +0.034 fF, with its inner nets weighted as if they were the gates.

### Attempts at the edge

The edge row asks for 55 ps, a fifth of the half period, at every corner, and the drawn buffer gives two to four times that. At slow the first stage gains about 1.8 and the limiting stage about 2.7 at 1.8 GHz, so the driver sees a 0.3 to 0.4 V sine instead of a square, and the driver's pfet_01v8 header (about 30 uA/um at slow) drops during each edge. Fed an ideal 20 ps square in the mixer at slow, the drawn driver gives 104 ps rising and 62 ps falling on the schematic, 75 ps with its header shorted. The attempts, each the schematic leaf in the whole mixer (edge at slow / tt / fast, supply current at tt, "wiring" with the drawn cell's lumped wiring):

1. the drawn design: 119.1 / 110.8 / 100.1 ps, 7.11 mA; with the leaf extracted 128.5 / 115.6 / 102.9 ps, 7.16 mA
2. pfet_01v8_lvt at L 0.15 um in the stages: the kit has no model under L 0.35 um, and Magic's rules refuse it
3. pfet to nfet width ratio of 2:1 in all three stages: 125.0 / 108.6 / 99.4 ps, 6.83 mA, and 0.42 V of peak at slow
4. first stage doubled: 116.6 / 105.5 / 98.4 ps, 7.58 mA
5. input cap of 14 um, feedback resistor of 40 um, first stage doubled with both: 116.3 / 104.9 / 98.1 ps, 7.57 mA
6. driver 1.5 times, 2 pF from the driver rails' header side to the footer side, 9.5 um coupling cap, larger front stages: 84 to 94 / 83 to 89 / 85 to 87 ps, 7.76 to 8.71 mA
7. five LVT stages: 53.4 / 63.8 / 61.7 ps, 8.07 mA, without wiring
8. five stages with a pfet_01v8 driver of L 0.15 um: 53.7 / 44.7 / 41.0 ps without wiring, 64.2 / 53.4 / 47.2 ps with it, 7.77 mA
9. five stages, smaller front stages: 65.5 / 52.1 / 52.7 ps, 7.48 mA
10. five stages with a larger driver and 3 pF of decoupling on the driver rails: 53.7 / 45.3 / 43.4 ps, 8.63 mA at tt and 10.5 mA at fast, and too large for the cell

Every design that met 55 ps at slow with the wiring drew more than 7.5 mA at tt, the limit of the lobuf_supply row, and needed five stages and about 3 pF that the cell cannot hold. The drawn buffer is kept, and lobuf_lo_edge stays in signoff/pending with its figures. The gate LO peak at slow, 0.508 V against at least 0.63 V, misses for the same reason, and the macro's LO routes add to the gate load that the leaf was designed for; that row is in signoff/pending too.

A second round of ten attempts swapped a schematic variant of the leaf into the whole extracted macro: the buffer's 39 extracted devices (those on its inner nets, its feedback-resistor segments and the termination) were taken out of the run folders of `signoff sim signoff/fenmix.toml gain_lobuf --corner slow` and `supply_lobuf --corner tt`, the variant's devices put in under the same net names, every wiring capacitor of the extraction kept, and 10 fF added on each new net. With the drawn schematic swapped in, this gives 209.3 / 166.0 / 148.8 ps of edge and 0.474 / 0.771 / 0.727 V of peak at slow / tt / fast and 7.395 mA at tt, against 208.7 / 166.2 / 148.8 ps, 0.493 / 0.763 / 0.710 V and 7.273 mA as extracted. The variants take the junctions of shared diffusion, which read about 0.1 mA above the extraction. The mean currents at tt, as extracted, show where the buffer's 2.84 mA goes: 1.55 mA through the front stages' header (0.26 mA a side in the first stage and 0.52 mA in the second, all class-A current) and 1.29 mA through the drivers' header (0.65 mA a side, about the C V f of 200 fF at 1.8 GHz).

| Attempt | Change | Edge, slow / tt / fast (ps) | Peak, slow / tt / fast (V) | Supply, tt (mA) |
| --- | --- | --- | --- | --- |
| 13 | five stages, a small LVT front, pfet_01v8 L 0.15 pull-ups in the last two (DC-coupled), 1 pF on the drivers' rail | 346 at slow | 0.205 at slow | 7.55 |
| 14 | 13 with a 12 / 40 um driver and an LVT nfet pull-up assist from the other side | 336 at slow | 0.124 at slow | 7.12 |
| 15 | an all-LVT front and pre-driver, a 12 / 24 um standard-Vt driver with the assist | 170.8 at slow | 0.756 at slow | 7.04 |
| 16 | 15 with the driver's pfet replaced by the assist and cross-coupled pfets | 233.1 at slow | 0.654 at slow | 7.19 |
| 17 | 15's front, an AC-coupled self-biased pre-driver with a standard-Vt pfet, a 14 / 48 um standard-Vt driver, a 10.5 um coupling cap, 1 pF on the drivers' rail and no footer there | 142.9 / 90.8 / 76.8 | 0.776 / 0.795 / 0.813 | 7.29 |
| 18 | seven stages with a 1:1 LVT front | refused: a spur near 1.4 GHz | | 7.66 |
| 19 | 18 without the front's footer, a 128 um header and decoupling on both switched rails | 124.5 / 74.9 / 57.2 | 0.798 / 0.806 / 0.809 | 7.82 |
| 20 | 15 with a 14 um assist | 171.3 at slow | 0.748 at slow | 7.08 |
| 21 | 17 with a weak cross-coupled inverter pair on the driver inputs | 138.8 at slow | 0.777 at slow | 7.61 |
| 22 | 19 with its pull-ups trimmed toward the supply aim | refused: 15 rising edges in the record, gain 0.50 dB | | 7.51 |

In every variant the rising edge is the slower, often by a factor of two, and the front stages gain only 2 to 3 each at 1.8 GHz at every corner. At slow a pfet_01v8 of L 0.15 gives about 107 uA/um, a pfet_01v8_lvt of L 0.35 about 119 uA/um and an nfet_01v8_lvt about 456 uA/um, and the pfet_01v8 header of L 0.35 about 33 uA/um. Each driver output carries 175 to 195 fF, so a 48 ps rise at slow needs about 5 mA of pull-up, at least 50 um of standard-Vt pfet, whose own gate must then rise in about 40 ps. A chain with a fan-out of 2 to that driver needs about 3.1 to 3.5 mA at tt, against the 3.0 mA that the lobuf_supply row leaves beside the direct mode's 4.42 mA. The edge row is therefore out of reach within the supply row, and signoff/fenmix.toml lists the records of attempts 15, 17 and 19 (doc/attempts) under it. Attempt 17 meets the peak row at every corner within the supply row, but it leaves the plan's circuit (standard-Vt devices in the driver, and no footer on the drivers' rail), and it is not drawn.

Six more attempts kept the plan's circuit (LVT stages, a header and a footer on every stage) and aimed at the peak at slow alone, each the drawn schematic with some sizes changed, swapped in the same way with the schematic's own junctions. The drawn schematic swapped in gives 0.468 V of peak and 208.9 ps at slow and 7.394 mA at tt, so this swap reads about 0.12 mA above the extraction. The unit is 2 nfet and 4 pfet fingers in the first stage and 4 and 8 in the limiting stage and the driver, and the decoupling is nfet_01v8 of 5 / 5 um across the drivers' switched rails.

| Attempt | Change | Peak, slow / tt / fast (V) | Edge, slow / tt / fast (ps) | Supply, tt (mA) |
| --- | --- | --- | --- | --- |
| 23 | first and limiting stages of 3 / 6 fingers, a 14 um coupling cap | 0.366 at slow | 226.3 at slow | 7.547 |
| 24 | every header and footer twice as wide | 0.558 at slow | 201.0 at slow | 7.811 |
| 25 | the drivers' header and footer twice as wide, 6 driver nfet fingers, 0.41 pF of decoupling | 0.562 at slow | 206.4 at slow | 7.556 |
| 26 | 25 with 5 driver nfet fingers, 0.83 pF, a 13.5 um coupling cap and a 14 um input cap | 0.584 / 0.900 / 0.854 | 206.5 / 160.3 / 142.8 | 7.613 |
| 27 | 26 with the front's header and footer twice as wide, a first stage of 3 / 6 fingers and 6 driver nfet fingers | 0.813 / 0.968 / 0.948 | 194.2 / 150.3 / 135.2 | 8.214 |
| 28 | 26 with first and limiting stages of 3 / 6 fingers and a 10 um limiting feedback resistor | 0.578 at slow | 215.6 at slow | 7.649 |

The quad oxide stays under 0.91 V in every run. In attempts 23 and 28 the limiting stage's output settles 60 to 154 mV under its input at slow, so the driver's output sits at 1.16 to 1.35 V and clips at its rail. More driver nfet fingers bring its trip point down (a mean of 0.649 V with 6, 0.831 V with 5). Only attempt 27 reaches 0.70 V at slow, at about 8.1 mA as extracted, and its peak at tt is already near the top of the band, so it cannot be trimmed back into the supply row. Within the plan's circuit the peak row is therefore out of reach beside the supply row too, and signoff/fenmix.toml lists the records of attempts 25, 26 and 27 (doc/attempts) under it. The plan was then revised for a limiter, which meets the row at every corner from -16 to -4 dBm (section The LO buffer as a limiter), so the row lists no records now.

The buffered noise figure estimate of model_modes follows the buffer's edges. It was run for attempts 25, 26 and 27 with each variant's netlist in place of the leaf's schematic, which the model's block decks simulate (`signoff sim signoff/fenmix.toml model_modes --corner tt` on a copy of the tree), against 13.02 dB for the drawn buffer and 13.32 dB for the direct mode in the clean-clone run named in the README:

| Attempt | Buffered noise figure estimate (dB) | Under the direct mode's (dB) | Supply at tt, swap (mA) |
| --- | --- | --- | --- |
| drawn buffer | 13.02 | 0.30 | 7.39 |
| 25 | 12.88 | 0.44 | 7.56 |
| 26 | 12.83 | 0.49 | 7.61 |
| 27 | 12.65 | 0.67 | 8.21 |

Only attempt 27 is 0.5 dB under the direct mode's, and it draws more than the supply row allows, so the aim stays missed. The limiter meets it (section The clean-clone run with the limiter). The transistor gain of these runs comes from the extracted macro with the drawn buffer, so their model gain errors are not figures of the variants.

### The half-strength driver fault on the drawn macro

tests/faults/lobuf_half_driver.patch halves the fingers of the four driver devices in the schematic and in the layout script alike. It was applied to a copy of the tree of 4bbe277, the macro's merged extraction was built again (`make build/merged/fenmix.spice`, 709 transistors as 85 instances against 721 healthy), and `signoff sim signoff/fenmix.toml gain_lobuf --corner CORNER` was run at each corner, one at a time:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| gate LO peak with the fault (V) | 0.6465 | 0.4106 | 0.6314 |
| gate LO peak, healthy, clean-clone CI run named in the README (V) | 0.763 | 0.493 | 0.710 |
| worst LO edge with the fault (ps) | 175.6 | 201.3 | 160.1 |
| worst LO edge, healthy, same CI run (ps) | 166.2 | 208.7 | 148.8 |
| buffered gain with the fault (dB) | 4.125 | 4.637 | 3.204 |

The fault lowers the peak by 11 to 17% and leaves it inside its band at tt and fast, 0.017 V and 0.001 V over the band's 0.63 V. At slow, where the healthy peak already misses, it lowers it further. The edge moves by less than 10%, and at slow it reads faster, because the 10 to 90% points of a smaller swing lie closer together. So the fault is caught only by rows that already miss on the healthy buffer, and a faults check, which needs a row that passes without the fault, cannot be entered. On the limiter it is caught and entered (section The LO buffer as a limiter). The peak row at tt and fast would not catch it either. The patch stays in tests/faults, and the fault stays listed in signoff/pending.

### The gate LO against the buffered LO's level

The buffer amplifies and does not limit. `signoff sim signoff/fenmix.toml gain_lobuf --corner tt,slow,fast --at a_lob=0.0709,0.1414,0.2821` on the tree with the series-shunt-series direct LO paths (commit 7243fe4, the whole macro extracted) reads the gate LO peak and the buffered gain at -16, -10 and -4 dBm across the termination. The gate LO is a sine whose peak follows the input, so lobuf_lo_peak stays listed out of reach.

| Buffered LO | Gate LO peak, tt / slow / fast (V) | Buffered gain, tt / slow / fast (dB) |
| --- | --- | --- |
| -16 dBm | 0.517 / 0.283 / 0.467 | 4.041 / 4.027 / 2.951 |
| -10 dBm | 0.754 / 0.486 / 0.702 | 4.277 / 4.771 / 3.394 |
| -4 dBm | 0.842 / 0.732 / 0.824 | 4.427 / 4.957 / 3.551 |

The same run took the rows with the direct LO running at 0.8 V peak a side at each level, and the buffered gain read 4.033 / 3.963 / 2.932 dB at -16 dBm, within 0.07 dB of the figures above. With LOBUF low and the buffered LO at -4 dBm on LOBP and LOBN, `signoff sim signoff/fenmix.toml gain --corner tt,slow,fast --at a_lob=0.2821` reads 4.157 / 4.871 / 3.136 dB, exactly the direct mode's figures with LOBP and LOBN idle, so the datasheet lets each LO input carry its signal while the other mode is selected.

### The select-gate fault

tests/faults/lobuf_select_gate.patch ties the gates of M20 and M22 of fenmix_lobuf, the LOBUF input of the NAND that forms BUFENB, to VDD in the schematic and in the layout script alike. BUFENB then follows EN alone, and the buffer also runs in the direct mode. On a patched copy of dbe47fb, the tree before the series-shunt-series paths, the leaf's DRC and LVS and the macro's LVS and DRC passed, and `signoff sim signoff/fenmix.toml supply --corner tt` read 7.121 mA of enabled current against 4.424 mA healthy, so supply_enabled (at most 5.2 mA) catches it. The direct gain read 4.201 dB against 4.207 dB, which no row would catch. It is entered as the [[fault]] lobuf_select_gate of signoff/fenmix.toml, and `signoff run signoff/fenmix.toml --only faults` on that copy passed it, with the two faults before, 3 of 3.

## The LO buffer as a limiter

The drawn buffer of section The LO buffer amplified and did not limit, so its gate LO followed the LO level (section The gate LO against the buffered LO's level). It is now a limiter. Each side is four LVT self-biased inverters, an AC-coupled self-biased pre-driver and a driver, six inversions in all, so the LOBP chain drives LOP_G. The front gains enough at slow that the driver's input is a full-swing square from -16 dBm across the termination, and the gate LO is then set by the supply and the coupling-cap divider. The sizes and the reason for each are beside the devices in xschem/fenmix_lobuf.sch.

| Block | Size, each side | Reason |
| --- | --- | --- |
| front stages 1 to 3 | nfet_01v8_lvt 2 / 0.15 um, pfet_01v8_lvt 2 x 4 / 0.35 um, 21 kohm feedback | about 2 to 2.5 of gain each at 1.8 GHz at slow; a stage of half the width gained too little at slow (attempt 32) |
| front stage 4 | nfet_01v8_lvt 3 / 0.15 um, pfet_01v8_lvt 3 x 4 / 0.35 um | drives the AC coupling cap and the pre-driver |
| AC coupling cap | MIM 10 x 10 um | the pre-driver's threshold is not the LVT front's |
| pre-driver | nfet_01v8_lvt 2 x 2 / 0.15 um, pfet_01v8 4 x 4 / 0.15 um, 21 kohm feedback | switches rail to rail, where a pfet_01v8 of L 0.15 um has about half the gate capacitance of the LVT pfet for its current |
| driver | nfet_01v8 4 x 2 / 0.15 um, pfet_01v8 8 x 4 / 0.15 um | the smallest driver whose peak held at slow with the supply row met |
| coupling cap | MIM 10.5 x 10.5 um | the divider with the gate node gives about 0.4 V peak a side |
| front headers, shared by both sides | pfet_01v8 4, 4, 4 and 5 x 4 / 0.35 um, one a stage, no footers | a header of its own gives no stage's current a path into another's rail |
| drivers' header | pfet_01v8 64 x 4 / 0.35 um on its own gate net DRVENB, no footer | the drivers' inputs are held at VSS while off |
| decoupling | nfet_01v8 5 x 5 / 5 um on the drivers' rail, pfet_01v8 2 x 5 / 5 um from BUFENB to VDD | about 1 pF and 0.45 pF |

### The swap used for the variants

Each variant below was put in place of the buffer's extracted devices in the run folders of `signoff sim signoff/fenmix.toml BENCH --corner CORNER` on the whole extracted macro of e621f9d, with every wiring capacitor of the extraction kept and 10 fF on each new net, as in section Attempts at the edge. The variants' junctions are counted finger by finger, so this swap reads about 0.1 mA above an extraction with shared diffusion, and the direct-mode gain 0.15 to 0.21 dB under the extraction for the drawn buffer and for the limiter alike.

The swap of attempts 13 to 28 kept the couplings between two of the drawn buffer's nets, which in a variant joined nets whose roles had changed. In attempt 17 the drawn cell's 2.84 fF from AMPP to LIMP and 0.36 fF from INP to LIMP joined its first stage's output and input to the pre-driver's output, three and four inversions later. With those couplings the stability testbench found attempt 17 in a common-mode oscillation at 2.25 GHz at tt and fast (470 and 482 mV of common mode), and at slow the feedback added gain, so its recorded peak of 0.776 V at slow came partly from the swap. With each such coupling moved to VSS at both ends, attempt 17 is stable at every corner but reads 0.597 V of peak at slow at -10 dBm and 0.172 V at -16 dBm. Every run below moves those couplings to VSS. The same hazard holds for the drawn limiter, whose chain gains about 100 at 1.8 GHz, so its layout keeps AMCP to DRVP and the gate nets away from INP and AMPP (section The limiter drawn).

### Attempts

Gate LO peak at -16 dBm at slow, the corner and level that set the front's gain, and supply current at tt, from the swap above:

| Attempt | Change | Peak at -16 dBm, slow (V) | Supply, tt (mA) |
| --- | --- | --- | --- |
| 29 | attempt 17 | 0.172 | 7.25 |
| 30 | 17 with a header of its own on each front stage and no front footer, a 10 / 36 um driver | 0.643, 0.377 with every finger's junction counted | 7.32, 7.35 |
| 31 | four LVT front stages of the first stage's unit, the fourth 1.5 times, 20, 20, 20 and 24 um headers | 0.762 | 7.69 |
| 32 | 31 with first stages of half the unit (four variants) | 0.147 to 0.302 | 7.11 to 7.48 |
| 33 | 31 with narrower headers or a smaller pre-driver and driver (seven variants) | 0.286 to 0.746 | 7.11 to 7.54 |
| 34 | 31 with 16, 16, 16 and 20 um headers, a 4 / 16 um pre-driver and an 8 / 32 um driver | 0.738 | 7.45 |
| 35 | 34 with 0.45 pF from the header gates to VDD | 0.738 | 7.45 |
| 36 | 35 with the drivers' header on a gate net of its own | 0.738 | 7.45 |

Attempt 34 holds 0.689 V at -19 dBm at slow, so the front has about 3 dB of gain in hand. Narrower headers and smaller stages that brought the supply under 7.4 mA lost the peak at -16 dBm at slow (attempt 33). At 1.98 V, tt and 85 C, and ss and -40 C, attempt 34 oscillated in common mode with 92 and 579 mV on the gates. With the headers' rails ideal it is stable, and with only the front headers' or only the drivers' header's rail ideal it is stable too. The loop runs through the shared header gate BUFENB, onto which the drivers' header (256 um of pfet in triode) couples its rail's ripple, and which steers every header at once. With 0.45 pF on BUFENB (attempt 35) it still oscillated at tt, -40 C and 1.98 V. A gate net of its own for the drivers' header, DRVENB from an inverter of BUFEN, makes the ripple steer only its own header, and attempt 36 is stable at seven conditions (the three corners, and tt at -40 C and at 85 C and 1.98 V, ss at -40 C and 1.98 V, ff at -40 C). Attempt 36 is drawn.

| Attempt 36, swap | tt | slow | fast |
| --- | --- | --- | --- |
| gate LO peak at -16 / -10 / -4 dBm (V) | 0.789 / 0.791 / 0.791 | 0.738 / 0.750 / 0.752 | 0.801 / 0.801 / 0.801 |
| worst edge at -10 dBm (ps) | 108.5 | 154.5 | 86.0 |
| buffered gain at -16 / -10 / -4 dBm (dB) | 4.38 / 4.38 / 4.38 | 4.73 / 4.73 / 4.72 | 3.67 / 3.67 / 3.67 |
| stability: differential / common mode / rail (mV) | 0.005 / 0.091 / 0.000 | 0.007 / 1.309 / 0.003 | 0.004 / 0.067 / 0.000 |
| start-up after LOBUF rises (ns) | 29.1 | 80.0 | 22.5 |
| direct-mode gain against the drawn buffer in the same swap (dB) | +0.001 | 0.000 | +0.001 |

The supply current in this swap is 7.45 mA at tt.

### The limiter drawn

layout/fenmix_lobuf.tcl draws the limiter in 61.05 x 40.09 um (2,447 um2). Each side runs from its input cap at the pin edge through the four front stages, each beside its feedback resistor, to the AC cap, the pre-driver, the driver and the coupling cap at the output edge, so that the chain's early and late nets lie far apart. The stage headers and the drivers' header sit on the centre line, VDD runs on the centre line and VSS on the outer edges, the enable gates are at the pin edge and the decoupling is beyond the P side. Each feedback resistor is a two-segment snake that extracts as 20.01 um. The macro grows to 248.43 x 144 um (35,774 um2): the bias block, the gate channel, the core and the IF buffer move 13.79 um right, and IREF, EN, IFP, IFN, DEGP, DEGN and TAIL move with them.

The chain gains about 100 at 1.8 GHz, so a coupling from a late net back to an early one closes a ring. In the macro's merged extraction the largest coupling from AMCP, AMDP, ACP, LIMP, DRVP or the gate nets back to INP or AMPP is 0.009 fF, and the largest between nets of one side an even number of inversions apart, which would be positive feedback, is 0.031 fF (ACP to DRVP). The first drawing had 1.06 fF from ACP to DRVP, around the pre-driver and driver's gain of about 70. A VSS wall on metal3 and metal4 between the AC cap and the coupling cap and a driver moved 1 um right brought it to 0.031 fF.

The first drawing also rang in common mode at 1.98 V at ss and -40 C (326 mV on the gates' common mode, at 300 MHz) and at tt and -40 C (253 mV), though not at the three corners. Edited copies of the extracted run at ss, -40 C and 1.98 V found the loop: with BUFENB held at VSS by a source, or with the front's four header rails held at VDD, the chain was stable, while holding the drivers' rail or DRVENB changed nothing, and moving the ACP to DRVP coupling to VSS left 39 mV. The front's headers share BUFENB, so one stage's rail ripple reaches every other stage's header through their gate capacitance. With 1 pF more on BUFENB the ring was gone. Three of the five 5 / 5 um units of the drivers' rail decoupling became an nfet cap from BUFENB to VDD, 0.6 pF with its channel on BUFENB, which is low while the buffer runs, so that the cell keeps its outline. The drivers' rail keeps about 0.4 pF, and the gate LO peak at -16 dBm at slow moved by under 1 mV in the edited run. With the change drawn, `signoff sim signoff/fenmix.toml stability_lobuf --corner tt,slow --at temp=-40 --at vdd=1.98` reads 0.061 and 0.222 mV of common mode.

Runs on the whole extracted macro of 621a86d, `signoff sim signoff/fenmix.toml BENCH --corner CORNER`, one at a time (the clean-clone CI run named in the README gives every row):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| gate LO peak at -16 dBm (V) | 0.792 | 0.754 | 0.798 |
| worst edge at -16 dBm (ps) | 107.9 | 155.2 | 86.8 |
| buffered gain at -16 dBm (dB) | 4.51 | 4.91 | 3.73 |
| stability: differential / common mode / rail (mV) | 0.001 / 0.093 / 0 | 0.004 / 1.269 / 0.003 | 0.001 / 0.069 / 0 |
| start-up after LOBUF rises (ns) | 29.5 | 79.3 | 23.0 |
| supply current, buffered (mA) | 7.449 | | |

The supply row has 0.05 mA to spare at tt. The narrower headers and smaller stages that would leave more cost the peak at -16 dBm at slow (attempt 33), which the plan ranks above a supply margin.

### Stability over supply and temperature

The stability rows hold at the three corners. The same testbench was also run at -40 and 85 C with 1.62 and 1.98 V at each process corner (`signoff sim signoff/fenmix.toml stability_lobuf --corner tt,slow,fast --at temp=-40,85 --at vdd=1.62,1.98`). Before the BUFENB cap, two of those twelve points rang (above). On the macro of 8a2a878, with the cap drawn, every one of the twelve reads at most 1.94 mV of common mode, 0.006 mV of difference and 0.003 mV on the drivers' rail, and the start-up takes 21 to 79 ns.

### The refused seven-stage variant

Attempt 18, the seven-stage variant refused for a spur near 1.4 GHz, was rebuilt from attempt 19's record and run through the stability testbench in the same swap on the tree of ec9c262 (doc/attempts/lobuf_attempt_18.md). It rings in common mode at 0.40 GHz at tt and 1.05 GHz at fast, with 736 and 569 mV on the gates' common mode and 102 and 125 mV on the drivers' rail, so lobuf_stability_cm and lobuf_stability_rail fail there. The difference of the gates reads 8.4 and 16.5 mV, under its 20 mV, as the design review foresaw for a ring through the shared rails. At slow it starts no ring (12.7 mV of common mode, settling).

### The half-strength driver fault

tests/faults/lobuf_half_driver.patch halves the drivers of both sides (M11, M25: 4 of 8 units of 4 / 0.15 um; M12, M26: 2 of 4 units of 2 / 0.15 um) in the schematic and in the layout script alike. On a patched copy of 621a86d the leaf and the macro passed DRC and LVS, and `signoff sim signoff/fenmix.toml gain_lobuf --corner slow --at a_lob=0.0709` read 0.625 V of gate LO peak against 0.754 V healthy, under the 0.63 V of lobuf_lo_peak, with 184.2 ps of edge. A driver at half strength no longer squares the gate node at -16 dBm at slow, so it is entered as the [[fault]] lobuf_half_driver of signoff/fenmix.toml. The catch is 5 mV deep.

### The select-gate fault on the limiter

tests/faults/lobuf_select_gate.patch now ties the LOBUF gates of the limiter's NAND, M37 and M39, to VDD in the schematic and the layout alike. On a patched copy the supply testbench read 6.53 mA in the direct mode against 4.42 mA healthy, so supply_enabled (at most 5.2 mA) still catches it.

## The direct LO switches

This section describes the first direct LO switch, a single series nfet_01v8 a side, and the runs that sized it. A direct LO left running in buffered mode turned it on, so each path is now series-shunt-series with LVT series switches (section The path held open against a running direct LO, below).

With LOBUF high the LO buffer drives LOP_G and LON_G through a coupling cap of about the gate's own capacitance, and the direct LO caps would load each gate with the 50 ohm source behind them (11.2 + j9.9 mS at 1.8 GHz). Each direct LO path therefore gets a series nfet_01v8 of 40 / 0.15 um (eight fingers of 5 um) on the pin side of its coupling cap, M6 for LOP and M7 for LON. The cap's bottom plate becomes its own net, LOP_PLATE or LON_PLATE. A switch on the gate side loads the gate node with its channel capacitance, and a core-oxide switch with its gate at VDD sees the pin's -0.4 V below it, so the switch gate, DIRECT_ON, is driven from LO_CM (1.145 V at tt, 1.089 V at fast) by a NOR of ENB and LOBUF. A second NOR of ENB and DIRECT_ON gives PLATE_BIAS, which holds each open plate at LO_CM through 16 kohm (res_high_po 0.35 x 15 um) while LOBUF is high, so that the plate's swing from the buffered LO stays off the junction and the switch threshold. Both NORs are pfet_01v8 and nfet_01v8 of L 0.35 um, the pfets in a well on LO_CM.

| Mode | DIRECT_ON | PLATE_BIAS and the plates | Switches |
| --- | --- | --- | --- |
| EN high, LOBUF low (direct) | LO_CM | VSS, plates at the pins' DC | closed |
| EN high, LOBUF high (buffered) | VSS | LO_CM | open |
| EN low | VSS | VSS, the plates held by M16 and M17 | open |

With EN low LO_CM sits at VDD, so a closed switch would see VDD plus the pin's swing, and the switches stay open. The open switch still conducts about 1 uA at the pin's negative peaks at fast. With 21 kohm plate resistors alone the plates settled with a time constant of about 40 ns, and the supply testbench read 1.04 uA drawn from VDD through the gate resistors and C3 and C4 in its window. M16 and M17 (nfet_01v8 5 / 0.35 um on ENB) hold the plates at VSS while disabled, so that this current comes from VSS.

The LO coupling units were narrowed from 22.2 to 20.8 um on their bottom-plate side, so that each LO pin keeps a metal3 island on the edge, and C3 and C4 are 1.88 pF. The switches, the plate resistors and the control gates lie under the pin-side LO units, between the two LO pins, and the plate crossing under the checkerboard moved to 9 and 10 um from the centre line. LOBUF runs on a metal2 lane of its own on the cap side of the other lanes, edge to edge, and its pin is on the bottom edge at x 77.28 to 77.78 um.

### Sizing from the LO path

The switch width was set from AC runs of the whole schematic mixer at its operating point, the LO sources at 0.4 V EMF behind 50 ohm, with the switch gate tied to LO_CM and 0.2 pF from each gate to VSS for the buffer's off driver. The loss of LO at LOP_G flattens above 40 um, as the switch's own capacitance grows with its width.

| Switch, 0.2 pF on the gates | LO at LOP_G, tt | slow |
| --- | --- | --- |
| none | -0.85 dB | -0.78 dB |
| 10 um | -2.40 dB | -2.10 dB |
| 20 um | -1.57 dB | -1.40 dB |
| 40 um | -1.27 dB | -1.17 dB |
| 80 um | -1.26 dB | -1.18 dB |

The figures are against the path without switch or 0.2 pF. In the gain testbench's transient at tt with the 0.2 pF, an LVT switch of 40 um gave 319.5 mV of LO at LOP_G, a thick-oxide nfet_g5v0d10v5 of 80 / 0.5 um with its gate at VDD 307.9 mV, and the nfet_01v8 of 40 um 306.3 mV. The nfet_01v8 was kept for its higher threshold, which keeps the open switch's conduction at the pin's negative peaks small. A thick-oxide switch would sit fully on in the model's noise decks, where the kit gives it negative thermal noise.

| LO at LOP_G, peak | tt, AC | tt, transient | slow, AC | slow, transient |
| --- | --- | --- | --- | --- |
| without the switch | 366.1 mV | 371.8 mV | 369.2 mV | 375.6 mV |
| without the switch, 0.2 pF | 331.8 mV | 336.4 mV | 337.4 mV | 342.8 mV |
| with the switch | 353.9 mV | 349.1 mV | 358.1 mV | 352.4 mV |
| with the switch, 0.2 pF | 311.2 mV | 300.1 mV | 318.3 mV | 306.5 mV |
| with the switch, extracted cm block | 343.7 mV | | 348.4 mV | |
| with the switch, extracted cm block, 0.2 pF | 300.7 mV | | 307.9 mV | |

The transient figures are the LO fundamental at LOP_G in the gain testbench's record. With the 0.2 pF the gain testbench read 5.359 dB at tt and 6.208 dB at slow, against 5.441 and 6.238 dB without switch or 0.2 pF.

In buffered mode (LOBUF high, the direct sources at zero amplitude) the direct path adds the following to LOP_G at 1.8 GHz, from AC runs with a test current into the gates less the same run without the LO coupling caps.

| Direct path in buffered mode | tt | slow |
| --- | --- | --- |
| without the switch | 11.215 + j9.926 mS | 12.350 + j9.720 mS |
| schematic with the switch | 0.062 + j0.257 mS (22.7 fF) | 0.058 + j0.269 mS (23.8 fF) |
| extracted cm block with the switch | 0.043 + j0.466 mS (41.2 fF) | 0.041 + j0.479 mS (42.3 fF) |

### Runs before and after

The gain, two-tone and supply runs are `signoff sim signoff/fenmix.toml BENCH --corner CORNER --schematic`, on a copy of the tree before the switch and on this tree. The model testbench refuses a schematic macro (it needs the macro's wiring), and the drawn macro of the tree before could not be extracted, because the top level carries no labels for LOBP, LOBN and LOBUF. The model rows are therefore from copies of layout/fenmix.tcl with those labels added, and with a stub that carries LOBUF below the cm block's lane, each run through a copy of signoff/fenmix.toml that points at its GDS (build/scratch).

| Figure | Before | After |
| --- | --- | --- |
| gain_db, tt | 5.441 dB | 5.415 dB |
| gain_db, slow | 6.238 dB | 6.224 dB |
| gain_db, fast | 4.361 dB | 4.315 dB |
| twotone, slow: gain_db, iip3_dbm | 6.224 dB, +4.897 dBm | 6.211 dB, +5.075 dBm |
| model, tt, extracted macro: nf_ssb_db, gain_error_db | 13.223 dB, 0.162 dB | 13.253 dB, 0.146 dB |
| supply, fast: idd_on_ma, idd_off_ua, vox_quad_v | 4.6445 mA, 0.216 uA, 0.449 V | 4.6429 mA, 0.0248 uA, 0.111 V |
| supply, fast, LOBUF high: idd_off_ua | | 0.0256 uA |
| headroom, slow: sat_margin_mv | 68.96 mV (25 judged) | 69.08 mV (25 judged, the same devices) |
| fenmix_cm configuration, extracted: conversion_gain_extracted, tt, slow, fast | 5.431, 6.230, 4.348 dB | 5.403, 6.222, 4.286 dB |
| summed differential RF-to-LO coupling of the cm block | -0.032 fF per side | -0.012 fF per side |

The headroom testbench leaves out every device gated by LOBUF or by a net that those devices drive, the switches among them. With EN low the switches are open, so the LO no longer reaches the quad gates, and the quad oxide figure fell from 0.449 to 0.111 V.

### Voltages across the new devices

A transient of the supply testbench's circuit at fast over 10 to 30 ns gave the worst gate-source, gate-drain and drain-source voltage of every device. For buffered mode a rail-to-rail square through 0.2 pF drove each gate, which swung LOP_G from 0.45 to 1.73 V.

| Mode, fast | M6 and M7 | Pin-side junction | Worst other new device |
| --- | --- | --- | --- |
| direct | 1.464 V | 0.389 V forward | 1.110 V |
| buffered | 1.743 V (plates 0.44 to 1.71 V) | reverse | 1.984 V (M9 and M11, LOBUF at VDD) |
| EN low, LO running | 0.404 V | 0.399 V forward | 1.985 V (M10, ENB at VDD) |

The pull-downs on DIRECT_ON and the plates have their gate at VDD, 1.98 V at fast, while the LO couples 3 to 5 mV of ripple below VSS onto their drains, so they read up to 5 mV over 1.98 V. M10 is 5 um wide; at 1 um it read 11 mV over and at 10 um 3 mV.

### The path held open against a running direct LO

With LOBUF high, a direct LO left running on LOP and LON at 0.8 V peak a side turned the single open switch on at each negative peak of its pin, because its gate sat at VSS and its pin side at 0 V DC. The rectified current dragged the plate and LO_CM down and starved the quad: `signoff sim signoff/fenmix.toml gain_lobuf --corner fast,slow,tt --at a_lo=0.8` on the tree of dbe47fb read a buffered gain of -13.61 / -78.43 / -21.97 dB at fast, slow and tt and a quad oxide of 2.013 V at fast, against 3.40 / 4.78 / 4.28 dB with the direct LO at zero.

Each direct LO path is now series-shunt-series. M6 (LOP) and M7 (LON) on the pin side and M18 and M19 on the plate side are nfet_01v8_lvt of 40 / 0.15 um (eight fingers of 5 um), gated together by DIRECT_ON, and their middle node LOP_MID (LON_MID) is held at VSS in buffered mode by the shunt M20 (M21), an nfet_01v8 of 10 / 0.15 um. A running direct LO can still turn the pin-side switch on at its negative peaks, but only into the shunt, and the middle node stays near VSS, so the plate-side switch stays off. The shunts are gated by SHUNT_ON, an inverter of DIRECT_ON at the LO_CM level (M22 and M23, pfet_01v8 and nfet_01v8 of 1 / 0.35 um, the pfet in a well on LO_CM), so that their oxide sees about 1.1 V in buffered mode instead of VDD.

| Mode | DIRECT_ON | SHUNT_ON | PLATE_BIAS and the plates | Series switches | Shunts |
| --- | --- | --- | --- | --- | --- |
| EN high, LOBUF low (direct) | LO_CM | VSS | VSS, plates at the pins' DC | closed | open |
| EN high, LOBUF high (buffered) | VSS | LO_CM | LO_CM | open | closed |
| EN low | VSS | VDD (LO_CM is at VDD) | VSS, the plates held by M16 and M17 | open | closed |

#### Sizing

The first runs took the schematic mixer (`signoff sim signoff/fenmix.toml gain_lobuf --schematic`, every leaf a schematic without wiring) with the direct mode at a_lo = 0.4 V (LOBUF low, a_lob = 0) and the buffered mode with the direct LO at 0.8 V. Sizes are pin side / plate side / shunt, all nfet_01v8 of L 0.15 um.

| Variant | Direct LO peak at the gates, tt (V) | Direct gain, tt / slow / fast (dB) | Buffered gain with the direct LO at 0.8 V, tt / slow / fast (dB) | Quad oxide then, fast (V) |
| --- | --- | --- | --- | --- |
| single switch, 40 um | 0.6527 | 5.406 / 6.226 / 4.292 | -5.235 / -18.184 / -2.284 | 1.959 |
| 40 / 40 / 10 um | 0.5935 | 5.369 / 6.213 / 4.197 | 5.738 / 6.395 / 4.765 | 1.066 |
| 60 / 60 / 10 um | 0.6037 | 5.374 / 6.212 / 4.221 | 5.731 / 6.388 / 4.755 | 1.050 |
| 60 / 40 / 5 um | 0.6053 | 5.377 / 6.215 / 4.223 | 5.738 / 6.395 / 4.763 | 1.070 |
| 80 / 40 / 5 um | 0.6098 | 5.378 / 6.212 / 4.231 | 5.738 / 6.395 / 4.761 | 1.073 |
| 60 / 40 / 2 um | 0.6057 | 5.377 / 6.215 / 4.223 | 5.726 / 6.395 / 4.636 | 1.320 |

The plate-side switch loads the plate in buffered mode, so it stays at 40 um, and a shunt of 2 um let the middle node fall far enough at fast to turn the plate-side switch on. The next runs put the new devices into the merged extraction of the macro of dbe47fb (each pin-side switch's instance split in two, the shunt added and 10 fF from each middle node to VSS), in a scratch configuration whose schematic carried the same devices, so that the direct mode's own figures could be read on the extracted macro before anything was drawn:

| Variant, extracted macro with the devices added | Direct LO peak, tt / slow / fast (V) | Direct gain, tt / slow / fast (dB) | IIP3 at slow (dBm) | Model testbench at fast |
| --- | --- | --- | --- | --- |
| single nfet_01v8 switch (the tree before) | 0.596 / 0.598 / 0.572 | 4.207 / 4.907 / 3.202 | +5.928 | quad step IM2 16.1 dB over its floor |
| nfet_01v8 40 / 40 / 10 um | 0.521 / 0.526 / 0.487 | 4.142 / 4.886 / 3.032 | refused, IM3 8.9 dB over the floor | refused, quad step IM2 3.3 dB over its floor |
| nfet_01v8 80 / 40 / 5 um | 0.544 / 0.548 / 0.515 | 4.164 / 4.890 / 3.102 | | refused, 5.7 dB |
| nfet_01v8 pin side, LVT plate side, 40 / 40 / 10 um | | | +5.649, IM3 11.6 dB over the floor | |
| LVT pin side, nfet_01v8 plate side, 40 / 40 / 10 um | | | +5.676, 13.5 dB over the floor | |
| LVT 40 / 40, shunt 10 um | 0.575 / 0.587 / 0.561 | 4.157 / 4.872 / 3.136 | +5.678, 24.1 dB over the floor | 19.3 dB, noise figure 14.588 dB |
| LVT 40 / 40, shunt 10 um of L 2 um | | | +5.727 | |
| LVT 30 / 30, shunt 10 um | 0.570 at slow | 4.870 at slow | +5.724 | |
| LVT 80 / 40, shunt 10 um | 0.591 / 0.602 / 0.579 | 4.164 / 4.865 / 3.160 | +5.480 | |
| LVT 60 / 60, shunt 10 um | 0.589 / 0.599 / 0.577 | 4.163 / 4.865 / 3.158 | +5.449 | |
| single LVT switch, 40 um | | | +5.410 | |

With standard-Vt series switches the quad gates' DC settled more slowly as the LO started (LOP_G's mean drifted by 1.3 mV over the core deck's record at fast, against 0.45 mV before), and both the two-tone testbench at slow and the model's switch step at fast refused their records. LVT switches settle as the single switch did, and they take back most of the LO that the second switch costs. Among the LVT variants the IIP3 at slow falls as the gate LO rises, and no variant restored the single switch's +5.93 dBm. The IIP3 at slow is the figure closest to its tolerance, so the 40 / 40 um pair was kept: the wider ones cost IIP3 and the narrower one costs LO, noise and gain for 0.05 dB.

The shunt's gate first hung on PLATE_BIAS. The headroom testbench does not count PLATE_BIAS among the nets that the enable gates form, because the plate resistors sit on it, so it judged the shunts: in buffered mode they are closed switches in triode, and headroom_lobuf read -201.6 mV at slow, while the direct mode judged 27 instances instead of 25. With SHUNT_ON the direct mode judges the same 25 instances as before at 68.13 mV and the buffered mode 29 at 67.96 mV (scratch configuration above, slow). The shunt gated by LOBUF itself would need no new device, but the middle node falls to -0.13 / -0.11 / -0.16 V at tt, slow and fast while the direct LO runs at 0.8 V, which puts 2.14 V across the shunt's oxide at fast. With SHUNT_ON the middle node falls to -0.20 / -0.17 / -0.25 V, about 1.35 V of oxide, and the buffered gain stays within 0.01 dB of its figure with the direct LO at zero.

#### Drawn

M18 stands where the single switch stood, next to the centre line, and takes the plate on its even stripes. M6 stands beyond the plate crossing at the height of its pin's metal3 island, so the pin's strap runs straight in from the island and the pin's metal2 run along the unit's edge, under the bottom plate, is gone. The shunt stands past the plate resistor at M6's height. LOP_MID leaves M18's odd stripes, passes under the plate crossing in metal1, and runs along M6's odd stripes to the shunt's drain. The pin and middle straps are 0.5 and 0.9 um of metal2, because that metal2 lies under the bottom plate; with straps of the usual 2.15 um the middle read 27.73 fF and LOP to LOP_PLATE 2.60 fF. The LON side is the mirror image about the centre line, and the cell's outline and port labels are those of the drawing before, so the macro's script is unchanged.

The figures below come from `signoff extract signoff/fenmix_cm.toml fenmix_cm`, `.venv/bin/python -m fenmix.coupling build/extracted/fenmix_cm.spice --cell fenmix_cm` and `signoff run signoff/fenmix_cm.toml -j 3`, on the single-switch drawing against its own schematic and on the series-shunt-series drawing with the shunts still on PLATE_BIAS, on the same machine.

| Figure | Single switch | Series-shunt-series |
| --- | --- | --- |
| LOP to LOP_PLATE, LON to LON_PLATE (fF) | 11.15 | 1.83 |
| LOP_MID and LON_MID wiring to every net (fF) | | 23.57 |
| of which to LOP_PLATE, LOP and VSS (fF) | | 10.95, 6.94, 2.88 |
| Summed differential RF-to-LO coupling, per side (fF) | -0.012 | -0.012 |
| Wiring capacitance of fenmix_cm (fF) | 1,063 | 1,107 |
| conversion_gain_extracted of fenmix_cm at tt, slow and fast (dB) | 5.389, 6.217, 4.257 | 5.347, 6.192, 4.205 |

Most of the middle net's wiring is the side coupling between the stripes inside M6 and M18, which bridges a closed switch in direct mode. The RF-to-LO coupling of the block stays at -0.012 fF per side, against its 0.5 fF budget, with the shunts on SHUNT_ON too (below).

#### The shunt gate inverter drawn

The shunts M20 and M21 take their gate from SHUNT_ON, which the inverter M22 and M23 forms from DIRECT_ON at the LO_CM level. M22 is a pfet_01v8 of 1 / 0.35 um in the LO_CM well, and M23 an nfet_01v8 of the same size. The control rows had no room for another pair, so M22 ends the row of p gates and shares the gate riser of M13, while M23 stands on M15, abutted on its ring, and shares the gate riser of M15. SHUNT_ON takes the metal2 line that PLATE_BIAS held between the two shunt gates, over the plate resistors' inner heads, and meets its own track at y = 0.4 um, between the PLATE_BIAS and DIRECT_ON tracks. PLATE_BIAS now reaches the inner heads by a metal2 rung 0.5 um beside that line. The shunt gates are reached alike from the centre line, and the switches, the checkerboard, the plate crossing, the cell's outline and its port labels are those of the drawing before.

The figures come from the same commands as above, on the drawing with the shunts on PLATE_BIAS against its own schematic and on this one, on the same machine, and the testbench figures from `signoff sim signoff/fenmix.toml headroom headroom_lobuf --corner slow` and `signoff sim signoff/fenmix.toml gain_lobuf --corner tt,slow,fast` with `--at a_lo=0,0.8` for the buffered mode and `--at a_lo=0.4 --at lobuf_from=0 --at lobuf_to=0 --at a_lob=0` for the direct mode.

| Figure | Shunts on PLATE_BIAS | Shunts on SHUNT_ON |
| --- | --- | --- |
| LOP to LOP_PLATE, LON to LON_PLATE (fF) | 1.834 | 1.834 |
| LOP_MID and LON_MID wiring to every net (fF) | 23.57 | 23.57 |
| of which to the shunt gate net (fF) | 0.48 | 0.48 |
| SHUNT_ON wiring (fF) | | 15.84 |
| PLATE_BIAS wiring (fF) | 16.38 | 9.81 |
| Summed differential RF-to-LO coupling, per side (fF) | -0.012 | -0.012 |
| Wiring capacitance of fenmix_cm (fF) | 1,107 | 1,115 |
| conversion_gain_extracted of fenmix_cm at tt, slow and fast (dB) | 5.347, 6.192, 4.205 | 5.347, 6.192, 4.205 |
| conversion_gain_extracted of fenmix_macro at tt, slow and fast (dB) | 4.157, 4.871, 3.136 | 4.157, 4.871, 3.135 |

SHUNT_ON couples 2.27 fF to LOP_PLATE and 1.84 fF to LON_PLATE, because M23 and the new track lie under the LOP unit, much as PLATE_BIAS coupled 2.52 and 1.98 fF before. The two plates' totals differ by 0.21 fF in 146 fF (0.16 fF before). Both gate nets are static in either mode.

The headroom testbenches at slow read a sat_margin_mv of 68.12 in direct mode and 67.96 in buffered mode. The direct mode judges 25 devices and the buffered mode 29, and M20 to M23 are left out of both as mode switches. The gain_lobuf testbench reads:

| Mode | gain_db at tt, slow, fast (dB) | lo_peak_v (V) | vox_quad_v (V) |
| --- | --- | --- | --- |
| direct | 4.157, 4.871, 3.135 | 0.5744, 0.5868, 0.5604 | 0.8109, 0.8734, 0.7529 |
| buffered, direct LO at zero | 4.277, 4.771, 3.394 | 0.7543, 0.4857, 0.7018 | 0.8362, 0.8751, 0.794 |
| buffered, direct LO at 0.8 V | 4.280, 4.759, 3.395 | 0.7451, 0.4814, 0.6924 | 0.8344, 0.8748, 0.7956 |

## The first clean-clone run with the LO buffer

`.ci/run` on a clean clone of c95a8c9 (empty HOME, CI=true, 8 cores) passed the 524 tests and gave SIGNOFF PASS on fenmix_bias, fenmix_buffer, fenmix_cm, fenmix_core, fenmix_lobuf and fenmix_macro. In signoff/fenmix.toml the two-tone testbench at slow was refused by its post script: its IM3 stood only 8.8 dB above the empty IF bins, which held 9.93 uV at 110 MHz, so the iip3 row was not measured at slow, the same sidebands of slow settling that refused the buffered two-tone after 40 ns. At tt and fast the direct mode read an IIP3 of +7.29 and +7.56 dBm and a gain of 4.095 and 3.023 dB. The noise figure estimate read 13.55, 12.17 and 14.79 dB at tt, slow and fast, 0.33, 0.25 and 0.46 dB over the macro's figures before, against the 0.3 dB that the direct mode may lose. The tree was not landed. The next runs are the direct two-tone testbench with a longer settling time at slow, and the LO lost on the gates to the buffer's coupling caps and routes, which sets the noise figure's rise.

### The idle buffer's load on the direct LO, and the two-tone settling

The two-tone records of that run were read again, each as 100 ns windows from longer runs that record from t = 0 (the run's own extracted netlist and kit start-up file, one ngspice run to 200 ns a case in a scratch folder). The same cases gave the peak-to-peak LO at LOP_G over 10 to 16 ns. Each variant is the run's extracted macro with only the LO buffer's pull-down devices edited in its netlist.

| Case, slow unless named | LOP_G LO, peak to peak | DRVP swing | IM3 over the floor, window from 40 / 50 / 60 ns | IIP3 at 40 / 60 ns | gain at 40 ns |
| --- | --- | --- | --- | --- | --- |
| drawn: pull-downs 2 x 2 / 0.15 um (196 ohm) | 513 mV | 155 mV | 9.1 / 13.1 / 18.5 dB | +6.25 / +6.09 dBm | 4.811 dB |
| pull-downs 2 x 0.42 / 6 um | 512 mV | 254 mV | 8.2 / 12.7 / 18.6 dB | +6.36 / +6.23 dBm | 4.830 dB |
| no pull-down | 627 mV | 562 mV, DRVP at 0.94 V | 9.2 / 14.1 / 20.3 dB | +6.02 / +5.75 dBm | 4.875 dB |
| pull-down 2 / 4 um and the driver input held at VSS | 606 mV | 502 mV | 12.1 / 16.3 / 22.1 dB | +6.15 / +5.87 dBm | 4.874 dB |
| the same, tt | 607 mV | 491 mV | 20.7 / 26.0 / 32.0 dB | +7.01 / +6.97 dBm | 4.199 dB |
| the same, fast | 583 mV | 461 mV | 14.7 / 18.7 / 22.7 dB | +7.50 / +7.63 dBm | 3.261 dB |
| drawn, fast | 495 mV | 183 mV | 9.9 / 14.9 / 20.6 dB | +7.61 / +8.09 dBm | 3.095 dB |
| pull-downs 2 x 0.42 / 6 um, fast | 519 mV | 375 mV | 14.6 / 19.3 / 24.9 dB | +7.71 / +8.01 dBm | 3.185 dB |

The drawn pull-down held DRVP and DRVN within 0.12 V of VSS, so each 271 fF coupling cap hung from its gate node to VSS through about 200 ohm, and the gates lost 1.4 dB of LO. A weaker pull-down alone did not help at slow, because DRVP then swings below VSS, the LVT driver nfet, whose gate floats near mid-supply with the buffer off, turns on, and DRVP meets the driver rails' footer side. With the driver's input held at VSS as well, the LO at the gates came within 0.2 dB of the case without any pull-down, while DRVP and DRVN still sit at VSS (mean 15 mV at slow, 5 mV at fast).

The leaf now has one nfet_01v8 2 / 4 um pull-down a side (M13, M14, about 7 kohm at tt) and an nfet_01v8 1 / 0.5 um on each driver input (M25 on LIMP, M26 on LIMN), all gated by BUFENB, and is drawn so (layout/fenmix_lobuf.tcl, DRC and LVS clean, the outline and ports unchanged). `signoff sim signoff/fenmix_lobuf.toml gain_lobuf --corner tt` read 5.599 dB, against 5.607 dB before. The model testbench (`signoff sim signoff/fenmix.toml model --corner tt` and `--corner fast` on a scratch copy of this tree) gives a noise figure estimate of 13.316 and 14.494 dB, against 13.549 and 14.788 dB with the drawn pull-downs and 13.223 and 14.33 dB on the macro without the buffer, so the direct mode stays within the 0.3 dB it may lose. With the coupling caps shrunk to 2 x 2 um in the schematic the estimate at tt read 13.285 dB, so the caps alone still cost about 0.03 dB. With only the pull-downs at 0.42 / 6 um in the schematic it read 13.545 dB, which shows that the loss came from the LO at the gates and not from the pull-down's own noise.

In every case the quad gates' DC rises by about 10 mV over the first 100 ns as the LO starts (1.183 to 1.194 V at slow, time constant about 45 ns), and the IM3 windows show its sidebands: 40 ns of settling leaves the IM3 9 to 12 dB over the empty bins at slow, against the 10 dB that the post script asks for. The same drift held 24 dB of margin on the macro without the buffer, whose IIP3 was 1.5 dB lower and its IM3 correspondingly higher. The two-tone testbench therefore settles 60 ns, where the margin is 18 to 22 dB at slow, and the IIP3 reads 0.15 to 0.3 dB lower than at 40 ns, within the 0.1 to 0.3 dB that the IM3 wanders between windows. This costs 20 ns more of each of its six records.

### The second clean-clone run with the LO buffer

`.ci/run` on a clean clone of a05a445, with the new pull-downs and 60 ns of two-tone settling (empty HOME, CI=true, 8 cores), passed the 524 tests and gave SIGNOFF PASS on fenmix_bias, fenmix_buffer, fenmix_cm, fenmix_core, fenmix_lobuf and fenmix_macro, and SIGNOFF OPEN on signoff/fenmix.toml, whose spec check met 19 of its 21 rows and failed only lobuf_lo_peak and lobuf_lo_edge, both in signoff/pending. The direct mode read, against the macro before the buffer (clean-clone run of 5f11e95):

| Figure | tt | slow | fast | Before, tt / slow / fast |
| --- | --- | --- | --- | --- |
| two-tone gain (dB) | 4.199 | 4.896 | 3.197 | 4.19 / 4.83 / 3.26 |
| IIP3 (dBm) | +6.974 | +5.928 | +7.595 | +5.89 / +4.69 / +6.76 |
| IM3 over the empty bins (dB) | 32.2 | 21.8 | 24.3 | 22.8 / 24.0 / 21.5 |
| noise figure estimate (dB) | 13.316 | 11.979 | 14.494 | 13.22 / 11.92 / 14.33 |
| one-tone gain of fenmix_macro (dB) | 4.207 | 4.907 | 3.202 | 4.21 at tt |
| LO at the RF pins, two-tone testbench (dBm) | -92.63 | -92.44 | -93.11 | -88.63 / -88.47 / -88.82 |

So the gain stays within 0.07 dB and the noise figure estimate within 0.16 dB of the figures before, and the IIP3 is higher at every corner. The buffered rows read 4.280 / 4.779 / 3.398 dB of gain, +6.098 dBm of IIP3 at slow, 0.763 / 0.493 / 0.710 V of gate LO peak and 166.2 / 208.7 / 148.8 ps of edge, and model_modes a buffered noise figure estimate of 13.02 dB, 0.30 dB under the direct mode's.

The run took 5866 s in all, 5592 s of it in the sign-off runs with 22,018 s of CPU time (366 core-minutes), on an 8-core Intel Xeon guest at 2.0 GHz (lscpu), the host on which the linearity tree took 123 core-minutes. The count gate passed with 4,438,687 accepted time points against the budget of 5,850,062. The two-tone testbench took 9,250 s of ngspice time for its 480,066 points (19 ms a point, against 11 ms for the linearity tree's), the model testbench 2,111 s and its three reruns for the degeneration fault 1,747 s, the buffered two-tone 1,854 s, the offset samples 1,303 s and the wake-up testbench 1,306 s. The buffered two-tone started only after the direct testbenches, at 03:25 against 02:39, and ran alone for its last half hour. Sign-off starts the testbenches in the order of the rows that use them, and the buffered IIP3 row comes from the buffered mode's locked limits, after the default mode's rows. Listing its [[bench]] beside the direct two-tone in signoff/fenmix.toml did not change that order (a second clean-clone run, below), so that listing was taken back. At this CPU time a 2-core machine of this kind would take about three hours over the sign-off runs, so CI did not fit its 120 minutes there, which the count gate does not show. The merged extraction brought the figure to 106 core-minutes (section The extraction with its fingers merged).

A second `.ci/run` on a clean clone of 0223856 (the LEF's pin directions for LOBP, LOBN and LOBUF, the regenerated datasheet and documents, and the buffered two-tone's [[bench]] listed beside the direct one) gave the same verdicts and every row figure of values.csv equal to the first run's. It took 5312 s in all, 5123 s of it in the sign-off runs with 19,720 s of CPU time (328 core-minutes), and made the same 4,438,687 time points. The buffered two-tone again started only after the direct testbenches, at 05:03 against 04:23.

The LO-drive sweep of the buffered mode (make sweep-lo-buffer) and the buffered IIP2 by difference (make iip2-lobuf) were first recorded on commit a49183e, before the idle pull-downs changed, and were run again on the tree of 75f19ce with the merged extraction (section The buffered two-tone, LO drive and IIP2).

## The clean-clone run with the series-shunt-series paths

`.ci/run` on a clean clone of 7a30bfe (empty HOME, CI=true, 8 cores of an AMD EPYC guest, nothing else running) passed the 531 tests and gave SIGNOFF PASS on fenmix_bias, fenmix_buffer, fenmix_cm, fenmix_core, fenmix_lobuf and fenmix_macro, and SIGNOFF OPEN on signoff/fenmix.toml, whose spec check met 21 of its 23 rows and failed only lobuf_lo_peak and lobuf_lo_edge, both out of reach and in signoff/pending. The faults check passed 3 of 3, lobuf_select_gate caught by supply_enabled at 7.121 mA. It took 1251 s, 1132 s of it in the sign-off runs with 47 core-minutes, and made 4,467,867 accepted time points against the budget of 5,850,062. The direct mode read, against the clean-clone run of 5f065c2:

| Figure | tt | slow | fast | Before, tt / slow / fast |
| --- | --- | --- | --- | --- |
| two-tone gain (dB) | 4.149 | 4.859 | 3.130 | 4.199 / 4.896 / 3.197 |
| IIP3 (dBm) | +6.898 | +5.662 | +7.499 | +6.974 / +5.928 / +7.595 |
| noise figure estimate (dB) | 13.405 | 12.034 | 14.589 | 13.316 / 11.979 / 14.494 |
| one-tone gain of fenmix_macro (dB) | 4.157 | 4.871 | 3.135 | 4.207 / 4.907 / 3.202 |
| wake-up (ns) | 75.5 | 111.5 | 56.5 | 73.5 / 96.5 / 55.5 |
| IF offset, \|mean\| + 3 sigma (mV) | 10.05 | 10.19 | | 7.99 / 8.31 |

The buffered rows read 4.277 / 4.771 / 3.394 dB of gain, +6.286 dBm of IIP3 at slow, 7.277 mA of supply at tt, and with the direct LO running at 0.8 V peak a side 4.280 / 4.759 / 3.395 dB and 0.834 / 0.875 / 0.796 V of quad oxide. model_modes read a buffered noise figure estimate of 13.03 dB, 0.38 dB under the direct mode's. The gate nodes' DC stays in place with the direct LO running: the time average of LOP_G over the gain_lobuf record (lo_drive.dat of the second run below) reads 1.1619 / 1.2304 / 1.1100 V at tt, slow and fast with the direct LO at zero and 1.1618 / 1.2305 / 1.1073 V with it at 0.8 V peak a side, where the single switch let it fall from 1.10 to 0.31 V at fast. The wake-up at slow is 15 ns longer, which was not traced to a node; it stays far inside the 500 ns row.

`make model-iip3` on this run reads the model's IIP3 +0.27 / +0.56 / -0.05 dB from the transistors' at tt, slow and fast, so the aim of 0.5 dB is now missed at slow by 0.06 dB: the transistors' IIP3 at slow fell 0.27 dB with the new LO path, the model's 0.19 dB. `make iip2-spread` (384 s of wall time with SWEEP_JOBS=8) finds no IM2 clear of the floor of its difference run, whose floor rose from 0.145 to 0.461 uV, so the layout's own IIP2 is bounded above +83.3 dBm, against the aim of +62 dBm, and the model's core deck reads +87.10 dBm. `make iip2-lobuf` (74 s) reads the buffered layout's own IIP2 at +71.11 dBm, 21.8 dB above the floor of its difference, with -78.24 dBm of LO at the RF pins. `make sweep-lo-buffer` (76 s) reads the buffered IIP3 at tt as +6.714, +6.402, +6.971, +7.582 and +7.832 dBm at -16, -13, -10, -7 and -4 dBm of LO, -0.57 to +0.86 dB about its -10 dBm value, so that aim stays met. The other records of doc/sweeps were not run again and describe the tree of 5f065c2.

A second `.ci/run` on a clean clone of 63b4937, which changes only documents, the datasheet generator's text and records after 7a30bfe, gave the same verdicts and every row figure of values.csv equal to the first run's, in 1173 s, 1057 s of it in the sign-off runs with 45 core-minutes, and the same 4,467,867 time points. On a fresh clone of 63b4937 with an empty HOME, `make twotone`, the first command of the README, installed the venv, built the tree and printed the two-tone testbench at tt (4.149 dB, +6.898 dBm) in 150 s.

## The clean-clone run with the limiter

`.ci/run` on a clean clone of 9f8d615 with an empty HOME, on 8 cores of the AMD EPYC guest with nothing else running, passed in 1318 s, 1221 s of it in the sign-off runs with 50 core-minutes, and made 4,698,018 accepted time points against the budget of 5,850,062. Every configuration gave SIGNOFF PASS except signoff/fenmix.toml, SIGNOFF OPEN with only lobuf_lo_edge failing, and its faults check passed 4 of 4, the half-strength driver among them. The README's Results give its figures. Against the run of 7a30bfe the direct mode moved by at most 0.04 dB (IIP3 +6.91 / +5.64 / +7.54 dBm, gain 4.15 / 4.86 / 3.13 dB, noise figure estimate 13.40 / 12.04 / 14.59 dB at tt, slow and fast), and the buffered mode reads:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| gate LO peak at -16 / -10 / -4 dBm (V) | 0.792 / 0.794 / 0.794 | 0.754 / 0.765 / 0.766 | 0.798 / 0.799 / 0.799 |
| worst edge at -10 dBm (ps) | 108.2 | 154.6 | 86.1 |
| buffered gain at -16 / -10 / -4 dBm (dB) | 4.51 / 4.51 / 4.51 | 4.91 / 4.90 / 4.90 | 3.73 / 3.74 / 3.74 |
| quad oxide at -4 dBm (V) | 0.836 | 0.889 | 0.926 |
| stability: differential / common mode / rail (mV) | 0.001 / 0.093 / 0.000 | 0.004 / 1.269 / 0.003 | 0.001 / 0.069 / 0.000 |
| start-up after LOBUF rises (ns), quad oxide meanwhile (V) | 29.5, 0.777 | 79.3, 0.849 | 23.0, 0.705 |
| supply current, buffered (mA) | 7.449 | | |

The buffered IIP3 at slow is +6.90 dBm, the least saturation margin of headroom_lobuf 65.65 mV at slow and the buffered wake-up 93.5 ns at slow. model_modes reads a buffered noise figure estimate of 12.66 dB at tt against the direct mode's 13.40 dB, 0.75 dB under, so that aim is now met, with 0.16 dB of model gain error. The estimate follows the edges at the gates (section Attempts at the edge), and the limiter's are 108 ps at tt against the drawn amplifier's 166 ps.

The records of doc/sweeps were run on the tree of 9f8d615 before the CI run, each with eight runs at once:

- `make sweep-lo-buffer` (191 s) runs the buffered two-tone and one-tone testbenches at -16, -13, -10, -7 and -4 dBm at every corner. The IIP3 stays within 0.05 dB of its -10 dBm value at each corner (+8.33, +6.90 and +8.59 dBm at tt, slow and fast), and the gate LO peak within 13 mV.
- `make iip2-spread` (365 s) now reads the direct mode's own IIP2 by difference at +80.90 dBm, 15.8 dB above its floor, against the model's +84.43 dBm, and the 8 samples read +58.40 to +90.01 dBm (median +68.82 dBm). Five samples' random parts lie within 10 dB of their floor and are listed as failed in the record, as two were before.
- `make iip2-lobuf` (158 s) reads the buffered macro's own IIP2 at +73.97 dBm, 50.8 dB above the floor of its difference, with -86.6 dBm of LO at the RF pins. Over the same 8 mismatch samples the buffered IIP2 reads +52.80 to +63.16 dBm (median +57.88 dBm), 5 to 31 dB under each sample's direct-mode figure. No run separated the cause. A likely one is that each side of the limiter squares the LO at its own threshold, so that a mismatch between the sides moves the duty cycle and the edges of LOP_G against LON_G. The aim asks only for the record, which doc/sweeps/iip2_lobuf_samples.csv holds.
- `make model-iip3` reads the model +0.25 / +0.58 / -0.09 dB from the transistors at tt, slow and fast.

## The wide-IF mode

With IFW high, an nfet_01v8 of 20 / 0.15 um in series with each 0.21 pF filter cap of fenmix_load opens, and the IF buffer switches a second sink of 75 / 0.5 um onto each follower, 7.5 times the NB_BUF diode, so that each follower carries 1.75 mA instead of 1 mA. The switch sits between the cap's lower plate and VSS, where its gate at VDD gives it 31.8, 31.1 and 31.3 ohm at tt, slow and fast (a DC run of the switch alone with 10 mV across it on the kit's corner models and each corner's supply and temperature), against the cap's 210 ohm at twice the LO and the 40 ohm that the plan allows. With IFW high its drain junction and the plate's own wiring (8.4 and 8.9 fF to VSS on FILTP and FILTN in the extraction) stay in series with the cap on OUTP. The second sinks take their gate from NB_BUF through a transmission gate, and a hold-down keeps them off, unless IFW and EN are both high. A NOR of ENB and the inverted IFW forms that enable inside the buffer, and an inverter inside the load forms the switches' gate, so no new net crosses the top level except IFW. The headers of both followers are 120 / 0.35 um in both modes.

### Sizing from an IM3 split at 300 MHz

The sizes come from edited copies of the drawn macro's merged extraction (commit 343f5c2), simulated with the two-tone point testbench at slow, the LO at 1.600 GHz and -25 dBm a tone, each edit written into a copy of the run folder before the new cells were drawn. Each run reads the IIP3 at the IF pins and at OUTP less OUTN, the core's own output, from the same record, so the difference between the two columns is the buffer's share. The switches were added as nfet instances in series with the two filter caps, and the sinks as more fingers on NB_BUF.

| Edit of the extraction, slow | IF gain (dB) | IIP3 at the IF pins (dBm) | IIP3 at OUTP less OUTN (dBm) | follower drain, mean (V) |
| --- | --- | --- | --- | --- |
| filter caps in, the default mode at 300 MHz | 1.78 | +4.34 | +5.94 | |
| caps switched out | 3.28 | +3.56 | +5.56 | 1.470 |
| caps out, sinks 1.5 mA, headers 60 um | 3.69 | +2.79 | +3.94 | |
| caps out, sinks 2 mA, headers 60 um | 2.32 | -7.69 | -6.02 | 1.093 (0.72 at its lowest) |
| caps out, headers 120 um | 3.29 | +3.82 | +5.80 | 1.552 |
| caps out, sinks 1.5 mA, headers 120 um | 3.72 | +5.10 | +6.22 | 1.514 |
| caps out, sinks 1.75 mA, headers 120 um | 3.83 | +5.42 | +6.31 | 1.494 |
| caps out, sinks 2 mA, headers 120 um | 3.91 | +5.62 | +6.37 | 1.473 |
| caps out, sinks 2 mA, headers 160 um | 3.90 | +5.60 | +6.33 | 1.515 |

With the caps switched out and today's sinks, the wide IIP3 at slow is +3.56 dBm, 0.56 dB over the row, and the buffer takes 2 dB of it, as R38 of the design review foresaw. More sink current alone made it worse: the 60 um header dropped 0.48 V at 1.84 mA, the follower's drain fell to 0.72 V at the LO ripple's lowest, and the follower's distortion reached back into OUTP (its IIP3 fell with the buffer's). With 120 um headers the drain stays above 1.39 V, and each step of sink current raises the IIP3. At tt the same edits read 5.84 / 6.91 / 7.12 dBm at the IF pins for the caps in, 1.75 mA and 2 mA, at 4.41 / 5.83 / 6.30 mA of supply. The 1.75 mA sinks were chosen because 2 mA leaves only 0.2 mA under the 6.5 mA of the wide supply row at tt for 0.2 dB more IIP3. With the switches on and 120 um headers, the default mode at slow and an LO of 1.800 GHz moved by +0.01 dB of gain and +0.02 dB of IIP3 against the unedited copy.

### Failures met while sizing

| Failure | Cause | Fix |
| --- | --- | --- |
| The wide IIP3 at slow fell from +3.56 to -7.69 dBm with 2 mA sinks | the 60 um header dropped 0.48 V, and the follower's drain fell below its gate on the ripple's troughs | headers of 120 um in both modes |
| With IFW and LOBUF high and EN low, the supply testbench read 0.234 uA at fast on the schematic, against 0.004 uA with IFW low | the mode logic's off devices of L 0.15 um (pfets with their gate at VDD) leak at ff, 1.98 V and 85 C | every gate of the mode logic and the transmission gate at L 0.35 um, which read 0.0024 uA |
| The first droop testbench read 1.31 dB on the drawn macro, over its 1.3 dB row | it moved the RF (1.700 and 1.850 GHz at an LO of 1.600 GHz), so it added the RF path's own slope from 1.70 to 1.85 GHz to the IF droop | the testbench holds the RF at 1.900 GHz and moves the LO from 1.800 to 1.650 GHz, as the IF response sweep does, and reads 0.78 dB |
| The first drawn macro failed DRC (met3.2) at the buffer's left edge | the logic's longer gates widened the buffer by 1.2 um to the left, and the macro placed the buffer by its old left edge | the macro script takes the buffer's new size and left edge |

### The drawn blocks

fenmix_core keeps its size (120 x 108.12 um). The two filter switches sit in a widened gap between the MIM caps, mirrored about its centre line, each draining to a metal3 tab on the facing plate's edge with its own two drain stripes only, so that its junction stays small. Their sources go up the centre line to a VSS bar that keeps 1.4 um from the MIMs, and the old VSS strap over the plates is gone. Only the OUTN cap moved, 5.58 um to the right with its drop, which lands on the same full-width bus at the same length. The IFW inverter sits over the OUTN cap, and IFW runs up the core's right edge on metal2 to a pin on its top edge.

fenmix_buffer grew from 45.64 x 27.14 to 77.86 x 27.14 um. The four sinks share one row of 70 fingers with the dummies as before, whose drain stripes take turns between IFP and IFN, M9's 15 fingers spread evenly over the IFP fingers and M10's mirroring them, with NB_BUF on the lower gate contacts and NB_WIDE on the upper. The logic, hold-down and transmission gate form a two-row block left of the P follower's well. The macro keeps 248.43 x 144 um (35,774 um2): the buffer stands by its right edge as before, its follower gates at 23.245 um from its centre line instead of 19.41, so the OUTP and OUTN drops moved and stay straight and of equal length. IFW leaves its pin on the bottom edge, 2 um right of EN, along the bottom channel to the core's right edge line and from the core's top to the buffer's left edge. A first route up the gate channel put 3.8 fF on RFP_G against 0.15 fF on RFN_G, so it was moved. The summed differential RF-to-LO coupling of the macro's extraction reads -0.025 fF a side, as before (`python -m fenmix.coupling`), and DEGP and DEGN see 0.82 fF each from IFW. IFP and IFN carry 128 and 127 fF of wiring instead of 105 and 106 fF because of the longer sink row, and OUTP and OUTN 167.9 and 167.4 fF instead of 169.4 and 168.4 fF.

The leaves' and the macro's configurations passed DRC and LVS on the drawn cells, with these gains of their one-tone rows (tt / slow / fast), against the clean-clone run of 9f8d615: fenmix_core 4.288 / 5.030 / 3.256 dB (4.286 / 5.022 / 3.255), fenmix_buffer 5.366 / 6.185 / 4.256 dB (5.366 / 6.182 / 4.256), fenmix_macro 4.153 / 4.874 / 3.132 dB (4.155 / 4.869 / 3.134). These runs drew the logic at L 0.15 um; with L 0.35 um fenmix_core and fenmix_buffer passed again, and the macro after its buffer edge was corrected.

### Design runs on the drawn macro

These runs used `signoff sim signoff/fenmix.toml BENCH` on the whole extracted macro of the tree that went to CI, one bench at a time with other runs beside them.

| Run | tt | slow | fast |
| --- | --- | --- | --- |
| `make sweep-wide`: two-tone gain (worse tone) and IIP3 at a 300 MHz IF (dB, dBm) | 3.41, +6.86 | 3.88, +5.46 | 2.65, +7.53 |
| `make sweep-wide`: one-tone gain at a 300 MHz IF with LOBUF and IFW high, buffered LO at -10 dBm (dB) | 3.95 | | |
| model_modes: the model's wide gain against the transistors, 300 MHz IF (dB) | 0.167 (model 3.835, transistors 3.667) | | |
| model_modes: the model's wide IIP3 and noise figure estimate | +7.17 dBm, 13.99 dB | | |

The headroom testbench on the schematic macro judges the same 25 devices in the direct mode as before the wide mode (68.89 mV at slow against 68.88 mV), and leaves out the 17 new devices: the filter switches, the wide sinks (their gate NB_WIDE is formed from the enables) and every gate of the mode logic.

### The stuck-switch fault

tests/faults/wide_switch_stuck.patch ties the OUTP side's filter switch to VDD in the load schematic and the core layout alike, so LVS still matches and IFW leaves one filter cap on OUTP. On the drawn macro the droop testbench reads 0.968 dB of IFP against IFN (wide_side, at most 0.3 dB) against 0.084 dB healthy, and a droop of 1.132 dB (wide_droop, at most 1.3 dB) against 0.782 dB, as R44 of the design review foresaw: the droop alone would not catch it.

### IFW toggled with EN high

benches/toggle_wide.sp holds EN high with the direct LO running and raises IFW from 100 to 400 ns. On the drawn macro at tt every operating point of the toggle testbench's list (NB_TAIL, PB_LOAD, NB_BUF, ICM, LO_CM, RF_CM, OUTP, OUTN, IFP, IFN, LOP_G, LON_G) lies within 0.237 mV of its value before the toggle 500 ns after IFW falls (LOP_G the largest), within 1 mV 12 ns after the fall, and the supply current within 0.02 uA. The run is recorded here and judged by no row.

### The IF response of both modes

`make if-response` (1049 s with five runs at once) now runs both modes at tt and fast on the drawn macro: the one-tone testbench (default mode) and the wide one-tone testbench with the RF at 1.900 GHz and the LO moved for IFs of 20, 100 and 300 MHz, beside the model's line of each mode (doc/sweeps/if_response.csv). The bandwidths are the model's, measured against its gain at 100 MHz.

| Mode | Corner | 1 dB bandwidth, model | 3 dB bandwidth, model | transistors at 20 / 100 / 300 MHz (dB) | model at 300 MHz (dB) |
| --- | --- | --- | --- | --- | --- |
| default | tt | 208 MHz | 349 MHz | 4.685 / 4.370 / 2.053 | 2.280 |
| default | fast | 234 MHz | 392 MHz | 3.512 / 3.301 / 1.554 | 1.638 |
| wide | tt | 289 MHz | 488 MHz | 4.989 / 4.855 / 3.667 | 3.839 |
| wide | fast | 323 MHz | 539 MHz | 3.830 / 3.742 / 2.867 | 2.970 |

The aim of a 1 dB bandwidth of at least 250 MHz in the wide mode at tt and fast is met, 289 and 323 MHz. The transistors' gain at 300 MHz lies 1.19 dB under their 100 MHz figure at tt, so their own 1 dB point lies just under 300 MHz too. At a 300 MHz IF the wide mode holds 1.61 dB more gain than the default mode at tt and 1.31 dB more at fast.

### The model in the wide mode

The model's block decks take IFW as a port, held low unless the mode's stimulus sets it, and the tone plan follows the LO of the record (model.Plan), so that every deck runs at the wide mode's 1.600 GHz LO and its 300 and 320 MHz IFs. The load's filter plates and the switches' gate are lumped to VSS in the load decks' wiring, which with IFW high overstates what OUTP sees through the open switches by the plates' 8.4 and 8.9 fF. model_modes runs the model in each option at tt, and the wide mode's gain error, 0.167 dB, is held by the row wide_model_gain (at most 0.5 dB). The modes testbench's CPU time doubled with the second mode: its runs read 1,003,566 accepted time points against 501,783 with the LO buffer's alone.

## The clean-clone run with the wide-IF mode

`.ci/run` on a clean clone of 3afd3ba with an empty HOME, on 8 cores of the AMD EPYC guest with none of the project's other runs beside it, passed in 2361 s, 2198 s of it in the sign-off runs with 78 core-minutes, and made 5,330,929 accepted time points against the budget of 5,850,062. Every configuration gave SIGNOFF PASS except signoff/fenmix.toml, SIGNOFF OPEN with only lobuf_lo_edge failing (108.1 / 154.5 / 86.1 ps), and its faults check passed 5 of 5, the stuck filter switch among them (0.968 dB on wide_side). The README's Results give its figures.

| Wide-mode row, whole extracted macro | tt | slow | fast |
| --- | --- | --- | --- |
| wide_conversion_gain, 300 MHz IF (dB) | 3.667 | 4.186 | 2.866 |
| wide_iip3 (dBm) | | +5.464 | |
| wide_supply_disabled (uA) | | | 0.0039 |
| wide_droop, 100 to 250 MHz (dB) | 0.782 | | |
| wide_side, at 250 MHz (dB) | 0.084 | | |
| wide_supply (mA) | 5.844 | | |
| wide_model_gain (dB) | 0.167 | | |

Against the clean-clone run of 9f8d615 the direct mode's gain moved by at most 0.01 dB (4.145 / 4.862 / 3.126 dB) and its IIP3 by -0.01 / +0.04 / -0.01 dB (+6.902 / +5.676 / +7.527 dBm), within the 0.3 dB that the wide mode may cost, and its noise figure estimate stayed at 13.40 / 12.03 / 14.59 dB. The buffered mode moved by at most 0.01 dB, and the saturation row read 68.07 mV with 25 instances judged, as before. The offset's 30 samples read 7.44 and 7.61 mV against 6.62 and 6.88 mV: the merged netlist holds 126 instances instead of 109, so the draws of the others moved, and no run separated that from a change of the offset. `make model-iip3` on this run reads the model +0.25 / +0.57 / -0.09 dB from the iip3 row.

The run took 1043 s longer than the run of 9f8d615. Its ngspice time per accepted point was 1.2 to 1.5 times that run's in the testbenches that both ran (the two-tone testbench 450 s against 350 s for the same 480,066 points), so the host was slower, and model_modes now evaluates two modes one after the other (1,003,566 points against 501,783), which lengthens the spec check's longest testbench. The spec check took 1052 s and the faults check 1144 s, of which the degeneration fault's three reruns of the model testbench are the most.

## The model by block, run side by side

The model's code now has the shape of the circuit. One netlist reader and one record reader serve every testbench, each block has a module for its decks, its runs and its fits, and the model testbench runs every deck of a corner side by side in one pool. No figure moved.

| Module | Contents |
| --- | --- |
| fenmix/netlist.py | cards, subcircuits, the hierarchy below the DUT, kit device names, capacitors and the extraction's wiring given to each block |
| fenmix/records.py | wrdata records, windows on the 20 MHz tone grid, phasors and the tone plan that a deck echoes into its log |
| fenmix/decks.py | what every block deck shares: includes, records, threshold steps and the generated wiring include of the block decks |
| fenmix/fit.py | the envelope cubic and second-order fits that several blocks use |
| fenmix/core.py | the transconductor and the quad from the five core records |
| fenmix/load.py, fenmix/buffer.py | the load and its two-tone, and the IF buffer |
| fenmix/mismatch.py, fenmix/noise.py | the mismatch sigmas and the noise densities |
| fenmix/model.py | the equations |
| fenmix/modelbench.py | the run order, the pool and the comparison run |

### The core records as decks of their own

The core deck was one ngspice run of five 140 ns transients (base, step, offset, high and uncoupled) and an AC, 260 to 270 s of ngspice time a corner, and the load, buffer and noise decks waited for it. Each record is now a deck of its own of about 46 to 48 s: base with the AC at its end, step, offset, high (both tones 10 dB higher after `alterparam` and `reset`, as before) and uncoupled (the same without the macro's RF-to-LO couplings). Five decks cut by hand from the core deck of the tt run of `signoff sim signoff/fenmix.toml model --corner tt` on c96818a gave core_*.dat records equal to that run's to the byte, with the same sum of accepted time points.

At slow and fast the offset record of the one-run deck was not taken from the nominal switch. The deck undid the 2 mV step on M1 by writing its delvto back through a string (`set restore0 = $&nominal0`), which rounds the corner's threshold shift, and the offset run came after it. A clean offset deck moved im2_offset_floor_margin_db from 58.4800 to 58.4811 dB at slow and from 47.9066 to 47.9093 dB at fast. The offset deck therefore makes and undoes the same step before its transient, so that every figure stays. A later change that may move figures can drop those lines.

The load, load two-tone, buffer and noise-load decks take their side current, IF amplitudes and operating point from the base record and start as soon as it is read. The comparison run, the mismatch decks and the other noise decks start beside the core records. A corner holds 17 decks, each in a run folder of its own under the testbench's folder, started longest first. A deck that fails stops every other deck of the pool, nothing more starts, and the testbench fails with that deck's log named and prints no figure (tests/test_modelbench.py, with a stand-in for ngspice and the garbled deck tests/cases/model_garbled.sp).

### Job count and shared slots

A model testbench runs at most FENMIX_MODEL_JOBS decks at once, 4 when the variable is not set. `.ci/run` also names a folder of slot files in FENMIX_MODEL_SLOTS, and each deck holds one slot with flock while it runs, so the pools of every model testbench of one CI run, the degeneration fault's reruns among them, together hold no more slots than the folder has. A model testbench's own sign-off slot waits on its decks, so the decks may take one slot more than sign-off's other slots leave. On 8 cores the leaves run from a queue of one slot, signoff/fenmix.toml runs with `-j 4` and the model decks share 4 slots, so at most 8 simulations run at once. On fewer than 4 cores the leaves run first, then the mixer with `-j` of every core and one model deck at a time. The sweeps of scripts/sweep.py set FENMIX_MODEL_JOBS to 1, so that each `signoff sim` keeps to its share of the cores as before.

### The modes as two testbenches

The buffered and wide modes ran one after the other in one testbench, model_modes (1,003,566 time points, about 600 s of wall time). They are now two testbenches, model_lobuf and model_wide, each with its own model.json at the top of its run folder and its own row (lobuf_model_gain, wide_model_gain), which sign-off runs side by side. The datasheet and `make if-response` read them there.

### The repeated point of the buffered gain testbench

lobuf_lo_peak listed a_lob = 0.0709, 0.1414 and 0.2821, while every row of the testbench without an at-list reads the deck's own a_lob of 141.4m, so sign-off simulated -10 dBm twice a corner (the folders tt and tt_a_lob_0.1414 of gain_lobuf held equal figures). An at-list cannot name the deck's own level, so the row is split: lobuf_lo_peak keeps -16 and -4 dBm and lobuf_lo_peak_nominal reads -10 dBm from the run that the other rows read, with the same limits. The fault lobuf_half_driver is still caught by lobuf_lo_peak at slow and -16 dBm. The three values of -10 dBm now stand in spec/values.csv under lobuf_lo_peak_nominal with the figures that they had under lobuf_lo_peak, and CI makes 52,566 fewer time points: three gain_lobuf runs of the spec check and three of the fault's reruns, 8,761 points each.

### Runs before and after

Each run was a `.ci/run` on a clean clone with an empty HOME and CI=true on 8 cores of the AMD EPYC guest, or a `signoff sim` of the model testbench. The runs of the old tree (c96818a) had the work of this step beside them on the machine (a load average of 4 to 7), and so did the runs of the new tree (3b014d8).

| Run | c96818a | 3b014d8 |
| --- | --- | --- |
| `.ci/run`, wall time in all | 2030 s | 1008 s |
| sign-off wall time, CPU time | 1831 s, 68 core-minutes | 870 s, 61 core-minutes |
| spec check and faults check of signoff/fenmix.toml | 974 s and 856 s | 571 s and 298 s |
| accepted time points | 5,330,929 | 5,278,363 |
| tests | 614 passed | 654 passed |
| verdicts | SIGNOFF PASS on every leaf and the macro, SIGNOFF OPEN on signoff/fenmix.toml with only lobuf_lo_edge open | the same | the same |
| `signoff sim signoff/fenmix.toml model --corner tt` | 274 s (328 s beside the first CI run of the old tree) | 100 s, 4 decks at once |
| the same at slow and fast | 286 s and 281 s, the two at once | 101 s and 105 s, one after the other, 4 decks at once |

Every value of every configuration's spec/values.csv of the new run equals the old run's, and every number of each model.json (model at tt, slow and fast, and model_lobuf and model_wide against model_modes' lobuf and wide) equals the old one but cpu_s, which the mode testbenches now record too. The only keys that differ are the three points of -10 dBm renamed from lobuf_lo_peak to lobuf_lo_peak_nominal, with the same values. Every testbench makes the time points that it made before but gain_lobuf and the fault's reruns of it, which lost the repeated point. The tt run of the new tree printed the figure lines of the old one, character for character.

In the new run the leaves' queue took about 7 minutes and signoff/fenmix.toml 870 s. Its spec check ended with the model testbenches, which take about 95 s a corner alone but shared the 4 slots at the three corners at once (96, 189 and 241 s of wall time at tt, slow and fast), and its faults check is the degeneration fault's three reruns of the model testbench, 91 to 97 s each (296 s in all, against about 850 s before). A first clean-clone run of the old tree was voided, because a scratch command stopped the ngspice runs of its model testbenches at fast and of model_modes (ngspice exited with -15), and its figures are not used.

`make model-iip3` on the new run prints the figures that it prints on the old one (+0.25 / +0.57 / -0.09 dB from the iip3 row), `make datasheet` writes the same figures (the datasheet now reads the modes' model.json from model_lobuf and model_wide, and gives lobuf_lo_peak_nominal its own line), and `make if-response` on the tree of 3b014d8 wrote every row of doc/sweeps/if_response.csv as it stood, in 609 s against 1049 s, with the sweep's model testbenches at one deck at a time. The same three targets on the tree after the Python was shortened (53c90fe) gave the same datasheet, the same model-iip3 table and the same rows of if_response.csv (650 s).

A `.ci/run` on a clean clone of 3b014d8 on 2 of the guest's cores (`taskset -c 0,1 bash .ci/run`, an empty HOME and CI=true) passed in 3164 s, 3021 s of it in the sign-off runs with 67 core-minutes, within the 120 minutes that a 2-core machine has. The leaves ran first, two at a time, and signoff/fenmix.toml followed with `-j 2` and one model deck at a time (its spec check 1902 s, its faults check 901 s). It gave the verdicts, the spec/values.csv and model.json figures and the 5,278,363 time points of the 8-core run. The other six cores ran `make if-response` (pinned to them) and the shortening of the Python below beside it.

The tree after the Python was shortened (47b7883, the run that the README names) passed a clean-clone `.ci/run` on 8 cores in 985 s, 842 s of it in the sign-off runs with 63 core-minutes (spec check 530 s, faults check 311 s), with 654 tests, the same verdicts, every value of spec/values.csv and every number of each model.json equal to the run of 3b014d8, and the same 5,278,363 time points. The same code on 2 of the cores (a clean clone of 667efdd, whose commits after 47b7883 change only documents, `taskset -c 0,1`) passed in 3000 s, 2852 s of it in the sign-off runs with 64 core-minutes, with the same verdicts, figures and time points, and nothing else running on the machine.

The Python of fenmix/, scripts/ and tests/ held 14,237 lines before this step and holds 14,193 now (fenmix 5,141 to 4,977, scripts 3,354 to 3,291, tests 5,742 to 5,925), with 654 tests against 614. The split into modules, the pool and its tests first took it to 14,695 lines. One helper in fenmix/spice.py now prints every post script's figures and refusals, ngspice is started and checked in one place for spice.run and the pool alike, every sweep CSV is written and every model record of a corner read through scripts/records.py, and tests that repeated one body are parametrized with every case kept. `duplicates --change --base c96818a` lists no pair that this step adds.

## The noise re-centred

The stretch noise figure estimate read 14.59 dB at fast against its 14 dB, and 13.40 and 12.03 dB at tt and slow (model testbench of the clean-clone CI run of 47b7883). The transconductor is now degenerated by five 0.55 um res_high_po units a side (Rs 20.8 ohm at tt, most of it in the heads) in series with 8.25 nH coils, against five 2.2 um units (39.5 ohm) and 8.75 nH before. The replica's head resistor in fenmix_cm follows the shorter units, and its common-mode shift resistor is 3.3 um long instead of 3.2 um. The estimate now meets 14 dB at every corner, and the IIP3 keeps at least +4.5 dBm at every corner.

The mixer's IIP3 is set after the pair, by the quad, the injectors and the buffer, so every dB of conversion gain that the transconductor adds costs IIP3, while the noise after the pair falls with the same gain. The levers differ in how much IIP3 they cost for each dB of gain and in the noise that they remove on their own. No lever adds current, because the supply rows leave almost none (R49).

### Attempts

Each attempt was judged with `signoff sim signoff/fenmix.toml model --corner fast` for the noise figure, whose block decks take the changed schematic leaves with the drawn macro's wiring, and with `signoff sim signoff/fenmix.toml twotone --corner slow --schematic` for the IIP3, the whole macro as schematics. There the tree before read 6.199 dB and +5.315 dBm, against 4.862 dB and +5.676 dBm extracted. The coil attempts change no leaf, so their two-tone ran on the extracted macro. Each attempt had a scratch clone of its own with the build of the CI run of 47b7883. Sign-off refuses the model testbench when the macro's schematic no longer matches its extraction, so the model runs kept the drawn macro's schematic and took the changed leaves alone.

| Attempt | Change | NF at fast (dB) | Gain at slow (dB) | IIP3 at slow (dBm) | Result |
| --- | --- | --- | --- | --- | --- |
| before | Rs 39.5 ohm, 8.75 nH, injector drop 0.106 V | 14.59 | 6.199 sch, 4.862 ext | +5.315 sch, +5.676 ext | |
| 1a | coil 7.5 nH | 14.11 | 5.752 ext | +4.731 ext | refused, 0.47 dB of noise figure for 0.95 dB of IIP3 |
| 1b | coil 7.0 nH | 13.94 | 6.106 ext | +4.347 ext | refused, IIP3 under +4.5 dBm |
| 2 | the injectors' source units and the diode's 17.6 um long, a drop of about 0.15 V | 14.46 | 6.233 sch | +5.077 sch | refused, 0.13 dB of noise figure for 0.24 dB of IIP3 |
| 3a | Rs units 1.1 um (27.0 ohm) | 14.14 | 6.808 sch | +4.910 sch | a step on the way |
| 3b | Rs units 0.8 um (23.6 ohm) | 14.02 | | | a step on the way, no two-tone |
| 3c | Rs units 0.55 um (20.8 ohm) | 13.92 | 7.109 sch | +4.727 sch | 14 dB met by 0.08 dB only |
| 3d | Rs 27.0 ohm, coil 10 nH | 14.68 | 5.976 sch | +5.817 sch | refused, the coil's lost gain costs more noise than the resistor saves |
| 3e | Rs 27.0 ohm, coil 8.0 nH | 13.83 | 7.323 sch | +4.368 sch | refused, IIP3 |
| 3f | Rs 20.8 ohm, coil 8.0 nH | 13.59 | 7.654 sch | +4.149 sch | refused, about +4.5 dBm once the extraction's offset at slow is added, no margin |
| 3g | Rs 20.8 ohm, coil 8.25 nH | 13.70 | 7.471 sch | +4.345 sch | kept |
| 4 | 3g with the replica's head resistor 0.55 um and the shift resistor 3.3 um | 13.68 | 6.188 ext | +4.694 ext | kept, for the headroom (below) |

Per dB of gain the coil costs about 1.07 dB of IIP3 and buys 0.53 to 0.63 dB of noise figure, while a shorter Rs costs about 0.64 dB of IIP3 and buys about 0.72 dB, because it also takes out part of the resistors' own noise (their share at fast fell from 4.7% to 3.0%). The injectors' drop buys little, because their resistors' own noise stays. The wide mode's IIP3 at slow, the schematic macro with `twotone_wide --schematic`, read +5.102 dBm before, +4.103 dBm with attempt 3g, +4.091 dBm with 3g and a 3.4 um shift resistor, and +3.909 dBm with attempt 3f.

The estimate at fast does not reach 13.5 dB with these levers while the IIP3 keeps +4.5 dBm. Along the Rs and coil attempts the noise figure falls about 0.7 dB for each 0.75 dB of IIP3, so the 1.08 dB that 13.5 dB needs from the tree before costs about 1.2 dB of IIP3, which leaves about +4.4 dBm at slow. The noise that no gain lowers is the source's own image and the transconductor's noise at the image (4.9% and 15.5% of the output noise at fast), because nothing in front of the pair filters 1.7 GHz. The coil (attempt 1), the injectors' drop (attempt 2) and the shorter Rs with the coil (attempt 3) are the three recorded attempts at 13.5 dB, which stays open in signoff/pending with its best figure.

### Noise shares

The shares of the output noise in percent, from the model testbench. The tree before is the clean-clone CI run of 47b7883, attempts 1a, 1b and 2 are the design runs above, and the tree after is the clean-clone CI run of 218e5d4.

At tt:

| Group | before | 1a | 2 | after |
| --- | --- | --- | --- | --- |
| source | 4.6 | 5.1 | 4.7 | 5.7 |
| source_image | 5.3 | 5.7 | 5.4 | 6.7 |
| transconductor_image | 16.5 | 18.2 | 17.1 | 16.8 |
| quad | 18.6 | 17.2 | 19.3 | 17.9 |
| pair | 6.0 | 7.4 | 6.2 | 7.6 |
| degeneration | 5.9 | 6.5 | 6.1 | 3.9 |
| coils | 1.8 | 1.7 | 1.9 | 2.1 |
| load | 14.9 | 13.8 | 15.5 | 14.3 |
| injectors | 18.8 | 17.4 | 16.1 | 18.0 |
| buffer | 7.4 | 6.9 | 7.7 | 7.1 |
| noise figure (dB) | 13.402 | 12.926 | 13.255 | 12.420 |

At slow:

| Group | before | 1a | 2 | after |
| --- | --- | --- | --- | --- |
| source | 6.3 | 7.0 | 6.5 | 7.9 |
| source_image | 7.3 | 8.0 | 7.6 | 9.4 |
| transconductor_image | 17.3 | 18.9 | 18.0 | 17.1 |
| quad | 14.5 | 13.3 | 15.1 | 13.8 |
| pair | 5.4 | 6.6 | 5.6 | 6.9 |
| degeneration | 7.1 | 7.8 | 7.4 | 4.7 |
| coils | 1.9 | 1.8 | 2.0 | 2.3 |
| load | 14.0 | 12.8 | 14.6 | 13.3 |
| injectors | 19.8 | 18.1 | 16.6 | 18.7 |
| buffer | 6.3 | 5.8 | 6.5 | 5.9 |
| noise figure (dB) | 12.028 | 11.550 | 11.858 | 10.997 |

At fast:

| Group | before | 1a | 1b | 2 | after |
| --- | --- | --- | --- | --- | --- |
| source | 3.5 | 3.9 | 4.0 | 3.6 | 4.3 |
| source_image | 3.9 | 4.3 | 4.4 | 4.1 | 4.9 |
| transconductor_image | 15.0 | 16.7 | 17.4 | 15.5 | 15.5 |
| quad | 21.8 | 20.4 | 19.8 | 22.4 | 21.0 |
| pair | 6.1 | 7.6 | 8.2 | 6.3 | 7.7 |
| degeneration | 4.7 | 5.3 | 5.5 | 4.9 | 3.0 |
| coils | 1.6 | 1.5 | 1.5 | 1.7 | 1.8 |
| load | 15.9 | 14.9 | 14.4 | 16.4 | 15.3 |
| injectors | 18.0 | 16.8 | 16.4 | 15.6 | 17.4 |
| buffer | 9.2 | 8.6 | 8.4 | 9.5 | 8.9 |
| noise figure (dB) | 14.585 | 14.113 | 13.936 | 14.459 | 13.676 |

### Drawn

In the core only the degeneration units changed (layout/fenmix_core.tcl, degen_size). The shorter units leave the tail and degeneration band as high as the tail, so nothing else in the core moved. In fenmix_cm the replica's head resistor got shorter and the shift resistor 0.1 um longer. A 3.4 um shift resistor put its ICM strap 0.14 um from a metal1 neighbour (met1.2), so 3.3 um was drawn. The core, the cm block and the macro are DRC clean and match LVS, and the macro keeps its 248.43 x 144.00 um and its LEF. The coil is outside the macro, so the testbench fixture, the datasheet's pin table and the README name the new 8.25 nH.

RF_CM is set by the replica's headroom nfet alone, and the replica's head resistor only sets that nfet's drain. With the core's Rs shorter and the replica's head left at 39.5 ohm, TAIL sat about 19 mV above the replica's head, and the headroom nfet became the tightest device at ss. The head resistor now follows the core's units (one unit at a fifth of the current, as before). The shift resistor raises LO_CM by about 4 mV (1038 ohm against 1015 ohm at tt, with about 190 uA of ICM), which gives the pair the margin that its larger swing took at ff.

### Headroom

The least Vds - Vdsat over a beat on the whole extracted macro (`signoff sim signoff/fenmix.toml headroom --corner slow` and `--corner fast`, each with `--at vdd=1.62,1.98 --at temp=-40,85`). Before is a clone of 47b7883 with its CI run's build, the middle column attempt 3g drawn, and after attempt 4 drawn.

| Point | Before (mV) | Attempt 3g (mV) | After (mV) | Tightest device before / after |
| --- | --- | --- | --- | --- |
| ss, 1.62 V, -40 C | 68.07 | 70.29 | 82.35 | tail / tail |
| ss, 1.98 V, -40 C | 69.36 | 69.69 | 84.74 | tail / tail |
| ss, 1.62 V, 85 C | 39.57 | 42.42 | 55.05 | tail / tail |
| ss, 1.98 V, 85 C | 41.03 | 41.44 | 57.39 | tail / tail |
| ff, 1.62 V, -40 C | 73.67 | 73.41 | 76.10 | pair / pair |
| ff, 1.98 V, -40 C | 85.74 | 92.08 | 95.08 | tail / pair |
| ff, 1.62 V, 85 C | 43.54 | 43.02 | 45.96 | pair / pair |
| ff, 1.98 V, 85 C | 60.91 | 60.40 | 63.62 | pair / pair |

With attempt 3g the replica's headroom nfet limited every ss point, and three ff points fell by 0.26 to 0.52 mV, where the pair limits (on the schematic macro by 0.42 to 0.58 mV). With attempt 4 every point is higher than before. On the schematic macro a 3.4 um shift resistor gave the pair 5 mV at ff, 85 C, and the injectors, which carry the larger IF swing, then limited at ff, 1.62 V, -40 C with 69.07 mV against the pair's 69.40 mV before. Extracted, the injectors keep about 89 mV there.

### Gain corner and fault

At ff, 1.62 V, 85 C (`twotone --corner fast --at vdd=1.62`, `gain_wide --corner fast --at vdd=1.62` and `twotone_wide --corner fast --at vdd=1.62`) the direct mode's gain reads 3.931 dB with attempt 3g drawn and 3.935 dB with attempt 4 drawn, and the wide mode's 3.657 and 3.661 dB, every figure over the 3.0 dB aim. The wide two-tone there reads 3.432 dB and +5.66 dBm with attempt 4.

The planted fault degeneration_quarter now sets the schematic's Rs to 5.2 ohm (twenty 0.55 um units). On a copy of the tree of attempt 3g with its patch applied and `make netlists` run, `signoff sim signoff/fenmix.toml model --corner tt` read a gain error of 0.596 dB (model 6.209 dB against the transistors' 5.613 dB), and the faults check of the clean-clone CI run of 218e5d4 read 0.526 to 0.655 dB at the three corners (0.6545 dB at slow). A quartered Rs moves the gain less now that Rs is smaller, so the fault is caught by less than the 0.47 dB by which it was caught before. The quad is unchanged, so the LO buffer's coupling caps keep their 230 fF, and the faults check caught lobuf_half_driver at 0.6247 V at slow and -16 dBm against the band's 0.63 V, as before (0.6249 V).

### The model's IIP3 and the buffer's cubic

The model's IIP3 read +0.25 / +0.55 / -0.13 dB from the iip3 row at tt, slow and fast on the run of 218e5d4, so its aim of 0.5 dB was missed at slow. The chain of the model's own core deck, which holds the same schematic leaves, read 0.14 to 0.16 dB under the model at every corner, so about a third of the miss lay in the model and the rest between the schematic leaves and the extraction. The records of that run's model testbench were read again offline (the core's base and high records, the load and buffer decks) to find where:

| Check, slow | Deck | Model |
| --- | --- | --- |
| IM3 of the quad's output current, lower and upper side (dBc) | -64.11 and -64.00 | -64.03 and -63.95 |
| IM3 at OUTP less OUTN (dBc) | -63.18 and -63.01 | -62.97 and -63.11 |
| IM3 at the IF (dBc) | -60.98 and -60.67 | -60.99 and -61.11 |
| IIP3 of each side at the deck's own -25.25 dBm (dBm) | +5.234 and +5.081 | +5.244 and +5.304 |

The model is evaluated at the deck's tone level here. The quad's output and the load agree within 0.2 dB, but from OUTP and OUTN to the IF the deck's IM3 rises 2.2 to 2.3 dB and the model's 2.0 dB, and on the upper side the model read 0.44 dB too little IM3. A cubic of each side for the transconductor and the quad, taken from the base record, moved the model's IIP3 the wrong way (+5.32 and +5.34 dBm), and the load's cubic fitted from the core's own records instead of the load deck moved it by 0.004 dB. The buffer's cubic fitted from the core's base record (vout to vif, A1 taken out at the IM3 frequencies) was 12 to 34% larger and 3 to 7 degrees off the buffer deck's at every corner, because in the core the followers also see the quad's ripple at twice the LO on OUTP and OUTN, while the buffer deck drives them with a clean two-tone.

The model now takes the buffer's cubic from the core's base and high records (fenmix.buffer.fit_buffer_cubic), weighted by their floors as the transconductor's and the quad's are, and keeps the buffer deck for A1, the IM2 and the offset terms. The high record dominates the weights (22 to 27 dB of floor margin against 2.5 to 4.8 dB in the base record), and its cubic is 0.4 to 1.2 dB larger than the base record's, so the model now reads its IIP3 0.06 to 0.08 dB under the deck chain instead of 0.14 to 0.16 dB over it. Offline on the records of 218e5d4:

| Corner | Model before (dBm) | Model after (dBm) | Deck chain (dBm) | Transistors, iip3 row (dBm) | After less transistors (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | +6.247 | +6.040 | +6.108 | +6.002 | +0.04 |
| slow | +5.245 | +4.998 | +5.081 | +4.694 | +0.30 |
| fast | +6.601 | +6.401 | +6.457 | +6.727 | -0.33 |

The model's gain at -25 dBm moves by at most 0.0004 dB, and its P1dB falls by 0.17 to 0.32 dB. The buffered and wide modes' model IIP3 at tt fall from +7.14 to +6.96 dBm and from +6.24 to +6.06 dBm. tests/test_buffer.py fits a known cubic in both orders of its sides with IM3 already on the output, refuses a flat A1, weights the record farther from its floor, refuses a cubic under a spur and fails on a record without the IF.

### Sweeps on the re-centred circuit

Every make target of doc/sweeps ran again on the tree of 4763f4d, whose circuit and testbenches are those of 218e5d4 (the commit between them changes a schematic comment, the fault patch's context, the datasheet generator and documents), two targets at a time with SWEEP_JOBS=4. sweep-temperature began while the faults check of the CI run of 67ece83 was still running, and the other targets had the machine to themselves.

| Target | Wall time | What it read |
| --- | --- | --- |
| sweep-temperature | 399 s | the IIP3 lowest at -40 C at every corner (+5.28, +4.69 and +5.86 dBm at tt, slow and fast), the headroom least at slow, 85 C (55.05 mV, the tail) |
| sweep-lo | 748 s | at slow the IIP3 lowest at the nominal LO drive (+4.80 dBm with its 200 ns of settling), +5.24 and +5.40 dBm 2 dB under and over it |
| twotone-tolerance | 254 s | the IM3 at tt moves 0.024 dB and the IIP3 -0.003 dB with reltol and the step halved |
| sweep-power | 76 s | the gain at tt falls from 5.39 to 5.23 dB from -30 to -15 dBm a tone |
| sweep-lo-buffer | 398 s | the buffered IIP3 within 0.04 dB of its -10 dBm value at every corner (+7.08, +5.67 and +7.52 dBm) |
| coil-capacitance | 278 s | 100 fF a side at slow costs 0.97 dB of gain and adds 1.04 dB of IIP3, and 200 fF at fast leaves 2.22 dB of gain |
| degeneration-resistance | 144 s | 2.8 ohm more a path costs 0.14 dB of gain at fast and adds 0.08 dB of IIP3 at slow |
| if-response | 594 s | the model's 1 dB IF bandwidth at 208 and 234 MHz in the default mode and 290 and 323 MHz in the wide mode at tt and fast, and the transistors' gain at a 300 MHz IF at 4.91 and 4.01 dB wide against 3.30 and 2.69 dB default |
| iip2-check | 300 s | +87.60 dBm on the transistors with the 2 mV step on quad switch M1, against +85.54 dBm from the model |
| iip2-spread | 523 s | the layout's own IIP2 by difference at +80.95 dBm against the model's +82.90 dBm (the aim of 1 dB missed, so the target exits 2), and two of the 8 samples under their floor |
| iip2-lobuf | 271 s | the buffered macro's own IIP2 at +72.31 dBm, with -86.76 dBm of LO at the RF pins, and a median of +58.77 dBm over the 8 samples against +69.67 dBm with the direct LO |
| sweep-wide | 143 s | the wide IIP3 at a 300 MHz IF at +5.97, +4.42 and +6.73 dBm at tt, slow and fast |

### Runs

| Run | 67ece83 (attempt 3g) | 218e5d4 (attempt 4) | b9dde12 (the buffer's cubic from the core, the run named in the README) |
| --- | --- | --- | --- |
| `.ci/run` on a clean clone, empty HOME, CI=true, 8 cores | rc 0, 1132 s, with design runs and then sweep-temperature beside it | rc 0, 1018 s, nothing else on the machine | rc 0, 960 s, nothing else on the machine |
| sign-off wall time, CPU time | 960 s, 66 core-minutes | 870 s, 63 core-minutes | 813 s, 60 core-minutes |
| accepted time points | 5,278,408 | 5,279,483 | 5,279,483 |
| tests | 654 passed | 656 passed | 661 passed |
| verdicts | SIGNOFF PASS on every leaf and the macro, SIGNOFF OPEN on signoff/fenmix.toml with only lobuf_lo_edge open | the same | the same |
| faults | 5 of 5 caught | 5 of 5 caught | 5 of 5 caught |
| noise_figure (dB) | 12.422 / 10.996 / 13.685 | 12.420 / 10.997 / 13.676 | the same |
| iip3 (dBm) | +6.015 / +4.700 / +6.724 | +6.002 / +4.694 / +6.727 | the same |
| conversion_gain (dB) | 5.382 / 6.191 / 4.254 | 5.382 / 6.188 / 4.257 | the same |
| wide_iip3 and lobuf_iip3 at slow (dBm) | +4.434 and +5.680 | +4.424 and +5.670 | the same |
| saturation at slow (mV) | 70.29 | 82.35 | 82.35 |
| supply_enabled and lobuf_supply at tt (mA) | 4.441 and 7.467 | 4.439 and 7.465 | the same |
| the model's IIP3 less the iip3 row (dB) | +0.24 / +0.56 / -0.12 | +0.25 / +0.55 / -0.13 | +0.04 / +0.30 / -0.33 |

Each cell gives tt / slow / fast where it holds three figures. Against the run of 47b7883 the direct mode's enabled current rose by 16 uA and the buffered mode's by 16 uA, because the tail sits about 19 mV higher on its output curve. lobuf_supply keeps 35 uA under its 7.5 mA and supply_enabled stays under the 4.47 mA that R49 allows the direct mode. In the run of b9dde12 every value of every configuration's spec/values.csv equals that of 218e5d4 but the model gain rows, which moved by at most 0.0004 dB. `make model-iip3` on it reads the model +0.04 / +0.30 / -0.33 dB from the iip3 row at tt / slow / fast, within the aim of 0.5 dB, which has left signoff/pending. `make datasheet` on that run wrote the datasheet with the sweeps above. A `.ci/run` of 7401813 on 2 of the cores was stopped by hand after about 12 minutes, when the model's buffer cubic changed, and its figures are not used. A `.ci/run` on a clean clone of 1da292a, whose commits after b9dde12 change only documents, on 2 of the cores (`taskset -c 0,1`, nothing else running) passed in 2865 s, 2725 s of it in the sign-off runs with 61 core-minutes (spec check 1665 s, faults check 853 s), with 661 tests, the same verdicts, every value of spec/values.csv and every number of each model.json equal to the 8-core run of b9dde12, and the same 5,279,483 time points. The two commits after 1da292a share the per-side cubic estimate, the floor-weighted mean and the agreement figure between the core, load and buffer fits, and one bar helper between the datasheet's two noise plots. Every fitted value on the records of b9dde12's run stayed equal to the digit, and the datasheet and its two noise pictures came out byte for byte as before. A `.ci/run` on a clean clone of fdd3e5c (8 cores, empty HOME, CI=true) then passed in 1024 s, 870 s of it in the sign-off runs with 63 core-minutes, with 661 tests, the same verdicts and every value of spec/values.csv and every number of each model.json equal to the run of b9dde12.

## The behavioural view

view/fenmix_view.va is a Verilog-A view of the macro for chip teams who simulate a whole receiver, with the macro's 17 pins in the subcircuit's order. OpenVAF compiles it into build/view/fenmix_view.osdi, and ngspice 45 loads it. It is continuous-time only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so the EN, LOBUF and IFW pins act through a tanh of their voltage about half the supply, 50 mV wide.

### The equations

| Part | Equation |
| --- | --- |
| input pins | each of RFP, RFN, LOP, LON, LOBP and LOBN: a conductance gdc to its DC level beside a series rs and cs to VSS |
| transconductor | i_d = isat tanh(gm v_rf / isat), with v_rf = V(RFP, RFN) and isat of the mode |
| commutation | i_if = i_d (kc tanh(V(LOP, LON) / vk_lo)) with LOBUF low, i_d (kc_lobuf s) with LOBUF high, where s is tanh(V(LOBP, LOBN) / 5 mV) through one pole of tau_lob |
| load | rl beside cl, or rl_wide beside cl_wide with IFW high, differential |
| followers | a_if (or a_if_wide) half of the load voltage a side through one pole of tau_if (or tau_if_wide), held within v_swing of v_if by a smooth limiter, driving IFP and IFN through ro (or ro_wide) from VDD; with EN low, r_off to VSS |
| supply, tail and reference | idd, idd_lobuf or idd_wide from VDD, idd_off with EN low; half of i_tail out of DEGP and of DEGN, back in at TAIL, which sits at v_tail; IREF at v_ref for 10 uA |

A commutation that is a function of the LO alone is linear in the signal, so the only nonlinearity below the limiters is the transconductor's tanh. Its cubic term is -gm^3 / (3 isat^2), and isat is fitted for each mode and corner so that the view's IM3 at -25 dBm on its worse side gives the model's whole IIP3 (R51). The transconductor's own cubic would read the IIP3 3.6 to 5.7 dB high: the model's IM3 with the transconductor's cubic alone lies 7.2 to 11.5 dB under its whole IM3 over the three modes and corners (im3_by_block of the model records below), because the quad gives more at tt and slow. The limiter beyond the tanh keeps the outputs within the supply when the view is driven beyond its range. Its deviation from a straight line is (x / v_swing)^8 / 8, under 1e-6 at -25 dBm.

### Parameters

`make view-parameters` runs, with `signoff sim signoff/fenmix.toml` at tt, slow and fast, the model testbench in each mode (model, model_lobuf, model_wide), the supply testbench of each mode, the one-tone gain testbench with the LO source at 0.3177, 0.4 and 0.5036 V, the buffered gain testbench, and view_ports, a testbench of the pins (scripts/view_runs.py, 33 runs, 974 s on 4 cores on the tree of 83ca5ec). view/parameters.py then writes one card a corner into view/fenmix_view.lib.

| Parameter | Where it comes from |
| --- | --- |
| pin networks | view_ports: the admittance of each pin in antiphase drive at its frequency (1.9 GHz for RF, 1.8 GHz for both LOs) and at 1 MHz, the real part at 1 MHz as gdc and the rest at the frequency as rs and cs, the pair averaged; the LO pins at the switches' balanced point, because AC linearises at the operating point |
| gm | the model's Y1 at 1.900 GHz in the direct mode |
| vk_lo | the least-squares fit of tanh's conversion to the gain testbench at the three LO levels, through the LO pins' network |
| tau_lob | the buffered gate LO's 10 to 90% edge from the buffered gain testbench, over ln 9 |
| rl, cl, tau_if and the wide ones | a least-squares fit of the load pole and the follower pole, with ro and the fixture's IF load, to the shape of the model's IF response from 20 to 600 MHz; rl is the model's load at 20 MHz |
| a_if | the model's buffer gain into the fixture at 100 MHz, less the follower pole and the output divider |
| kc, kc_lobuf, a_if_wide | each mode's gain set to the extracted macro's gain in its model testbench's comparison run, one tone at 1.900 GHz landing at 100 MHz (300 MHz in the wide mode) |
| isat, isat_lobuf, isat_wide | the model's whole IM3 at -25 dBm on its worse side, through the view's IF response at the IM3 and tone frequencies (R51) |
| ro, ro_wide, v_if, v_if_wide, r_off, i_tail, v_tail, v_ref | view_ports: the output impedance's magnitude at 100 and 300 MHz without the fixture's IF load, the IF levels, the IF resistance to ground with EN low, the coils' current, TAIL's level and IREF's level |
| idd, idd_lobuf, idd_wide, idd_off | idd_on_ma of the supply testbench of each mode with its LO running, and idd_off_ua of the direct mode's |

The gains are drawn to the transistors and not to the model's own gain, because the model_gain row reads the model 0.14, 0.21 and 0.08 dB high at tt, slow and fast, and a view drawn to it would spend most of its own 0.5 dB against the transistors. The model's IF response carries the gain from there. The comparison run's gain at 1.900 GHz and 100 MHz, moved to 1.920 GHz and 120 MHz by the model's IF response and its Y1 at the two tones, lies within 0.008 to 0.020 dB of the gain testbench at every corner. The view's transconductor is flat with frequency, while the model's Y1 falls 0.06 to 0.08 dB from 1.900 to 1.920 GHz, so at 1.920 GHz the view reads 0.04 to 0.07 dB above the macro.

| Corner | gm (mS) | isat, direct / buffered / wide (mA) | vk_lo (mV) | tau_lob (ps) | rl (ohm) | cl / cl_wide (fF) | tau_if / tau_if_wide (ps) | ro / ro_wide (ohm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5.89 | 2.65 / 2.95 / 2.67 | 189 | 49.2 | 682 | 544 / 294 | 209 / 201 | 68.8 / 55.6 |
| slow | 5.90 | 2.36 / 2.57 / 2.30 | 153 | 70.3 | 755 | 614 / 293 | 186 / 221 | 66.3 / 55.8 |
| fast | 5.88 | 2.76 / 2.99 / 2.83 | 228 | 39.2 | 600 | 425 / 295 | 255 / 177 | 70.8 / 55.2 |

The IF response fits within 0.10 dB of the model's over 20 to 600 MHz in both modes at every corner. One pole alone, the load's, missed it by 0.61 dB at tt, because the model's response falls as a second-order one with a Q of about 0.51 (the load and the followers), so the followers got a pole of their own. The LO knee fits the three LO levels within 0.002 dB.

### Step

The transistor decks keep their own maximum step. The view's was set by a tolerance run of the view alone at tt (`scripts/view_step.py 8p 4p` on the tree of 83ca5ec with these parameters, which `make view-step` runs), each step against its half:

| Step (ps) | Gain (dB) | Move | Wide gain (dB) | Move | IIP3 (dBm) | Move | Time points, gain / two-tone / wide |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 8 | 5.4473 | -0.0104 | 4.9120 | +0.0131 | refused | | 7,408 / - / 2,511 |
| 4 | 5.4577 | -0.0061 | 4.8989 | -0.0055 | 5.9888 | -0.0563 | 11,783 / 80,022 / 5,011 |
| 2 | 5.4638 | | 4.9044 | | 6.0451 | | 20,533 / 160,022 / 10,011 |

At 8 ps the two-tone's upper IM3 rose 10.29 dB for the 3 dB step and its IIP3 read +5.72 dBm, against +6.04 dBm at 1 ps, because the integration error of the strong sum-frequency currents at the load folds into an IM3 that lies 62 dB under its tones. So the gain and wide decks run the view at 8 ps and the two-tone at 4 ps. A run at 1 ps read +6.044 dBm, the model's +6.04 dBm.

### Against the transistors

`signoff run -j 3 signoff/fenmix_view.toml` on the tree of 83ca5ec with these parameters gave SIGNOFF PASS, its spec check in 149 s and its faults check in 14 s on 3 cores, and the view's figures less the extracted macro's:

| Row | Limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| view_gain, 1.920 GHz to 120 MHz (view / macro, dB) | within 0.5 dB | +0.055 (5.447 / 5.392) | +0.072 (6.275 / 6.203) | +0.041 (4.306 / 4.264) |
| view_iip3 (view / macro, dBm) | within 1 dB | -0.013 (+5.989 / +6.002) | | |
| view_wide_gain, 1.900 GHz to 300 MHz (view / macro, dB) | within 0.5 dB | -0.001 (4.912 / 4.913) | | |
| view_if_off, the view's IF with EN low | at most 100 mV | 1.6e-12 mV | 4.3e-11 mV | 0 mV |

The wide row's stimulus is that of model_wide's comparison run, to which a_if_wide is drawn, so that row judges the view's equations, its step and the freshness of its parameters rather than a prediction. The direct row runs at another tone and IF than the comparison run that kc is drawn to, and the IIP3 row against the model's IM3, so those two also judge the model's IF response and its IM3. The IM3 rose 8.91 dB on the view and 8.98 dB on the macro for the 3 dB step of the two-tone. The planted fault view_poles_swapped, the two IF modes' load poles swapped in the .va, moved the wide gain by -1.17 dB, so view_wide_gain caught it. With the buffered LO at -16, -10 and -4 dBm across the termination, the view alone read 5.928, 5.932 and 5.926 dB (tests/test_view_example.py), against the transistors' 5.977 dB at -10 dBm that kc_lobuf was drawn to. Driven at +6 dBm the view's gain falls to 0.3 dB with the IF pins within the supply.

### Runs

A `.ci/run` on a clean clone of 4e288f6 (8 cores, empty HOME, CI=true, with other simulations on the machine for its first 10 minutes) passed in 1091 s, 925 s of it in the sign-off runs with 73 core-minutes, with 716 tests. signoff/fenmix_view.toml gave SIGNOFF PASS, with every figure of the table above, in the leaves' queue beside signoff/fenmix.toml. Its runs made 312,663 of the 5,592,146 accepted time points against the budget of 5,850,062: 57,573 for the gain part at three corners, 240,046 for the two-tone at tt (160,024 of them the macro's), 7,522 for the wide part and 7,522 for the fault. Every value of the other configurations' spec/values.csv and every number of each model.json equalled those of the clean-clone run of fdd3e5c.

The commit after it takes the reference's 10 uA out of the view's VDD branch, because the supply testbench counts the IREF pin's current in idd_on_ma and the view's IREF draws it from its own source, and gives IREF with EN low 1 pS to VSS instead of 1 nS, which drew 1.8 nA against the macro's 0.37 nA of disabled current at tt. Neither touches a figure that a row reads. A `.ci/run` on a clean clone of 876535a, the run named in the README (8 cores, empty HOME, CI=true, nothing else running), passed in 1111 s, 918 s of it in the sign-off runs with 72 core-minutes, with 736 tests and the same 5,592,146 time points. Every value of every configuration's spec/values.csv, the view's among them, and every number of each model.json equalled those of the run of 4e288f6, and the datasheet generator on its outputs wrote doc/datasheet.md and its pictures byte for byte as committed. Its queue of the macro, the leaves and the view ended at 659 s, before signoff/fenmix.toml at 918 s, so the view's configuration does not lengthen CI on 8 cores. A time point of the view costs about a fiftieth of the macro's: the view's two-tone made 80,022 points in 1.3 s of ngspice time, the macro's 160,024 in 138.8 s.

A `.ci/run` on a clean clone of 876535a on 2 of the cores (`taskset -c 0,1`, nothing else running) passed in 3544 s, 3364 s of it in the sign-off runs with 74 core-minutes, with 736 tests, the same verdicts, every value of spec/values.csv and every number of each model.json equal to the 8-core run, and the same time points. The leaves and the view ran first in two slots and ended at 450 s, and signoff/fenmix.toml took the rest (spec check 2022 s, faults check 892 s, against 1665 and 853 s in the 2-core run of 1da292a, on a host that also gave 72 core-minutes on 8 cores against 60 to 63 before).

## The LO pins' DC, the supply ramp and a LOBUF fall

The pin tables of the README and the datasheet called LOP and LON AC-coupled on chip, said nothing of when EN may rise against the supply, and gave no time for a change of LOBUF. Each of the three led a user astray. Runs of the whole extracted macro outside the project's testbenches found them, with the fixture's coils of Q 10, 2 pF per side and 1 kohm across at the IF, RF and LO from 50 ohm per side, and EN, LOBUF and IFW driven by kit buffers from VDD. Those runs are not kept in the project and were not repeated for these notes, so their figures below are as they were found and none of them stands in the README or the datasheet. The devices and their connections below were read in xschem/fenmix_cm.sch, and the testbenches' conditions in benches/wakeup.sp, benches/toggle_lobuf.sp, fenmix/toggle.py and benches/fixture.spice. The causes are reasoned from the schematic, and no run of the project's own checked them.

### LOP and LON are DC-coupled

Each pin is the source of a pin-side direct LO switch, M6 and M7 (nfet_01v8_lvt 40 / 0.15 um, gate on DIRECT_ON at the LO_CM level), which reaches its coupling cap's plate through the plate-side switch M18 or M19. In the direct mode M15 holds PLATE_BIAS at VSS, so the plates sit at the pins' DC only while the pins have none. A DC level on the pins takes the switches' Vgs down and turns them off. The fixture drives the LO with no DC level, so no testbench met the case. At tt, with one tone of -25 dBm at 1.900 GHz and the direct LO at 0.4 V peak a side, those runs read:

| DC level on LOP and LON | Conversion gain, 190 to 200 ns after the operating point |
| --- | --- |
| 0 V | 5.60 dB |
| 0.3 V | 5.31 dB |
| 0.5 V | 2.96 dB |
| 0.9 V | -27.07 dB |

The behavioural view read 5.60 dB on 0.9 V as well, because it commutates on LOP less LON alone.

### EN rising with the supply

The wakeup row is judged by benches/wakeup.sp, which raises EN at 20 ns from the disabled operating point with VDD settled. With EN low, M4 (pfet_01v8 1 / 0.15 um on EN) presets LO_CM to VDD, so an EN edge only brings it down to ICM through M3. With EN tied to VDD as the supply ramps, LO_CM must instead charge up from ICM through M3 alone (pfet_01v8 40 / 0.35 um, source at ICM, n-well at VDD), whose body effect leaves it little overdrive at slow, and DIRECT_ON, taken from LO_CM, holds the direct LO switches off until LO_CM is nearly up. With the supply ramped from 0 in 1 ns, the LO and one tone running and EN tied to VDD, the IF came within 1 dB of its final amplitude 524 ns (tt), 1194 ns (slow) and 1764 ns (ss, 1.98 V, -40 C) after the ramp, and 224 ns at slow with EN raised 100 ns after the same ramp.

### A LOBUF fall

When LOBUF falls with EN high, the direct switches close, the plates discharge into them and kick LO_CM down, and LO_CM recharges through M3 as above. benches/toggle_lobuf.sp compares the operating points 500 to 600 ns after the fall at tt, where the return is complete, and no row reads the IF amplitude after it. In those runs the IF came within 1 dB of the direct mode's amplitude 341 ns (tt) and 845 ns (slow) after LOBUF fell, and at slow it stayed about 35 dB down for the first 700 ns.

### The documents

The pin tables of both documents now say that LOP and LON are DC-coupled to the direct LO switches and must be driven with no DC level, that EN must rise after VDD has settled, and that after LOBUF falls the direct LO takes longer than a wake-up from EN to reach the IF. The README names the wake-up row by its start, the datasheet's section Results over corners says when the wakeup row is timed from, and its table of what the behavioural view leaves out holds the LO pins' DC level. No circuit, testbench, row or limit changed, and no testbench of the project drives a DC level on the LO pins, EN on a supply ramp or the IF after a LOBUF fall.

A `.ci/run` on a clean clone of 1d51619, which carries the new words (8 cores, empty HOME, CI=true, nothing else running), passed in 1134 s, 942 s of it in the sign-off runs with 73 core-minutes, with 736 tests, the same verdicts and the same 5,592,146 accepted time points. `make datasheet` on its outputs wrote doc/datasheet.md again with only the new words changed and every picture byte for byte as committed, so every figure of the datasheet equals that of the clean-clone run of 876535a that the README names.

## Design failures

| Failure | Cause | Fix |
| --- | --- | --- |
| Transients of the whole mixer stopped with "timestep too small" at internal source nodes (first at the IF pull-downs). | The schematic default nrd = nrs = 0.29 / W puts a few fF behind tens of ohms at every small device, a node far stiffer than the 2 ps step. | nrd = nrs = 0 on every MOSFET. The diffusion resistance of these multi-finger devices is a few ohms and comes back with the extracted layout. |
| The disabled operating point did not converge. | The testbench's IREF source was clamped to its rail by a kit diode, which took the whole 10 uA the moment the pin opened. | The testbench reference is a 10 uA source that folds back to zero within about 0.1 V of its own rail (a tanh compliance), so an open pin draws nothing. |
| IM3 at the IF moved by up to 10 dB between time steps, and the IM3 step read 6.7 to 14 dB. | The series-resistance node of the kit's p-well to deep n-well diode (pw2dn) at each IF pin, about 0.1 ps against a 2 ps step. | The two pw2dn diodes are left out of fenmix_buffer. Each is about 25 fF against the 2 pF IF load, so gain moves by under 0.01 dB. The deep n-well to substrate diodes stay, between VDD and VSS. |
| With the diodes out, IIP3 at the IF sat 1.1 dB below the core's. | The common node of the quad rises about 0.3 V at every LO peak, and the current that charges it puts about 150 mV peak to peak at twice the LO on OUTP and OUTN. The followers, which drive 2 pF, then swing between 0.4 and 2.3 mA. | A 0.5 pF MIM cap from each of OUTP and OUTN to VSS in fenmix_load (a pole near 680 MHz), which gave 0.5 dB of IIP3 at tt for 0.1 dB of gain. |
| IIP3 of +2.3 dBm at slow with the 4.5 nH coils (without the filter caps). | The pair's degeneration left too little margin once the quad and buffer added their IM3. | 6.5 nH coils, for +3.65 dBm at slow and 2.50 dB of gain at fast (the attempts are in the table above). |
| The tail gave 1.84 mA at a Vds of 0.25 V with 40 fingers. | Output conductance of the L = 0.5 um tail. | 44 fingers, 22 times the bias diode. |
| In the direct mode the quad gates lost 1.4 dB of LO with the LO buffer in the macro, and the noise figure estimate rose by 0.33 dB at tt and 0.46 dB at fast. | The idle buffer's pull-downs held each 271 fF coupling cap at VSS through about 200 ohm, and a weaker pull-down let the LVT driver nfet turn on below VSS. | Pull-downs of 2 / 4 um and the driver inputs held at VSS by BUFENB. |
| The direct two-tone testbench at slow was refused with its IM3 8.8 dB over the empty bins. | The quad gates' DC drifts by about 10 mV with a 45 ns time constant as the LO starts, and the macro with the buffer has 1.5 dB more IIP3, so less IM3 over the drift's sidebands. | 60 ns of settling. |
| The tail carried 0.59 mA at slow. | An nfet_01v8 IREF series switch with Vgs 0.88 V and Vsb 0.74 V does not conduct at slow. | An nfet_01v8_lvt switch, 4/0.5. |
| 0.88 uA disabled current at fast from the LO_CM pull-up alone. | A pfet_01v8 at L = 0.15 um leaks about 0.9 uA per 20 um at ff, 85 C, 1.98 V. | The stack switch is 40/0.35 and the buffer headers are 60/0.35. |
| The first headroom element of the replica stack (a triode nfet) sat at -0.8 mV of saturation margin at slow. | A triode device cannot hold the specification's saturation at slow. | A saturated nfet_01v8 4/0.15 with its gate on RF_CM. |
| `ac lin 2 1.90e9 1.92e9` gave a single point in ngspice 45 and the characterisation transient then stalled. | Unclear. | `ac lin 3 1.88e9 1.92e9`. |
| The offset testbench measured nothing. | `meas ... avg v(ifp, ifn)` is not valid measure syntax. | The difference is taken with `let` first. |
| Characterisation decks and scratch copies read 0.3 dB more gain and up to 0.7 dB more IIP3 than sign-off for the same netlist. | They ran without the kit's ngspice start-up file (`set ngbehavior=hsa`), whose binning of multi-finger devices gives about 10% less drain current in a 30-finger pair at a fixed Vgs. | The characterisation decks and the tolerance run were given the kit's start-up file, and every characterisation figure above was made again with it. Every run now goes through sign-off, whose start-up file sets the same mode. |
| The oxide goal read no figure. | A [[goal]] is given only the row figures, not the supply testbench's vox_quad_v. | The bound is a row of the project's own, quad_oxide (at most 1.98 V at every corner), and the post script that stood in for it is gone. |
| The first injector bias plan, a 40 uA feed into a diode of an eighth of an injector, would have slewed PB_LOAD for about 300 ns after EN (a hand estimate). | The injectors and their diode put about 10 pF of gate on PB_LOAD. | A 100 uA feed into a diode of a third of an injector, about 120 ns at slow. |
| The load characterisation deck read the drop over 1 mA as the load resistance. | With injection the resistors carry only about two thirds of the quad current. | The deck subtracted the injector current before dividing, and printed the injector's current, gm/Id and margin. |
| The load impedance at 100 MHz (669 ohm at tt) was first read as a pole near 270 MHz. | The injector's output resistance, about 19 kohm, sits across the 713 ohm load. | An AC run that reads the admittance gives 687 ohm and 0.55 pF at tt, a pole near 420 MHz. |
| With injection and the 6.5 nH coils the IIP3 at slow fell to +3.03 dBm. | The 3 dB of extra gain puts a larger swing on the quad and the buffer, and the core output alone read +3.81 dBm. | 8.75 nH coils, for +4.74 dBm at slow and 3.77 dB of gain at fast. |
| A probe of a device that did not exist gave no figure and no failure. | ngspice printed "no such vector", wrote no record, and still exited with 0. | The headroom script refuses any ngspice log line that holds "error", and any expected vector missing from its record. |
| The first draft of the layout put 68 fF on DP and 270 fF on OUTP. | Metal 1 ran the full length of every drain finger of the pair, the quad and the injectors. | Metal 1 covers the drain fingers only where their straps land, for 53 fF and 209 fF. It adds a little li resistance on the drain side only. |
| `make coil-capacitance` and `make twotone-tolerance` started together, and one stopped with "another run is using build/signoff/fenmix_core.extract.fenmix_core". | Both first built the extracted core with `signoff extract`, which refuses a second run in the same folder. | The targets now run `signoff sim` with an --out folder of their own, where sign-off extracts the core for that run, so they can run at once (they did, for the runs in these notes). |
| The first threshold steps of the block decks read a follower DC gain of +6.6 mV/mV at slow and -8.2 mV/mV at fast. | `alter @m...[delvto] = 0.002` writes over the corner's own threshold shift, which the kit puts into the delvto of every MOSFET (+35 mV on an nfet_01v8_lvt at ss, -35 mV at ff, none at tt). | The step is added to the value in place and restored through a variable afterwards, in fenmix/blocks.py and in benches/twotone_iip2.sp. |
| A block deck whose first line was a plain title stopped ngspice when it was included. | The first line of an included file is read as a card. | The block decks of model/ begin with a comment line. |
| The second run of the two-tone, wake-up and supply testbenches saved every vector of the extracted core. | `reset` drops the save list. | Each testbench names its vectors again after `reset`. |
| The drain IM3 of the core deck at -25 dBm lay only 12.5 to 13.5 dB above the deck's numerical floor. | The transconductor is far more linear than the whole mixer, so its own IM3 is small against the integration error. | y3 and c3 are fitted from the -25 dBm run and a run with the source EMFs doubled, each weighted by its floor-limited uncertainty. |
| The records of the mismatch decks were refused by the record reader. | wrdata after a DC sweep writes a v-sweep scale, and the reader took only time or frequency. | fenmix.spice.read_wrdata takes a sweep scale and an exact row count when asked, so every record goes through one reader. |
| The whole-mixer IIP2 check at -25 dBm a tone was refused. | The IM2 that the 2 mV step adds lies only 6.4 dB above the floor of the difference of the two records. | The check drives -15 dBm a tone, where the IIP2 of a second-order product is the same (the two agree to 0.07 dB). |
| The first IIP2 check read +86.5 dBm on the transistors against +70.5 dBm from the model. | The check's deck named the schematic switch, so it ran only on the schematic core, which has no wiring capacitance and reads this IIP2 13 dB above the drawn core. | twotone_iip2 is a command bench that finds switch M1, or its 12 fingers, in the simulated netlist, so it runs on the extracted core. |
| The first headroom run of the quieter load read -23 mV at the buffer sinks at slow. | build/lvs/fenmix_core.spice, the core's schematic, had not been made again after the load changed, so the old pfet_01v8 injectors sat on the new LVT diode's PB_LOAD and carried almost nothing. | The core's schematic is made from the leaf netlists by `make all`, and the run was repeated with it (57 mV at slow). |
| The injectors of 400 / 0.35 um cost 0.55 dB of gain at fast in the model. | A degenerated LVT injector of that length has only about 7 kohm of output resistance across the 629 ohm load. | 600 / 0.7 um, whose 4 kohm device output resistance gives about 15 kohm degenerated. |
| The model testbench refused the redrawn core ("capacitor cw48 ends on net xload_injn, which no block deck holds"). | The injectors' sources INJP and INJN lie inside fenmix_load, which the block decks take as a schematic. | Their wiring is lumped to VDD, behind which each sits through about 630 ohm and the injector's 1/gm. |
| With the bias, cm and buffer blocks drawn, the model testbench took about 1,300 s of ngspice CPU time at each corner, six times as long. | Their flat extractions, one device a finger, sat in every block deck. | The block decks take each drawn leaf as its schematic with the wiring capacitors of its extraction (fenmix_bias_model and the others), about 410 s a corner. |
| The gain testbench with `--at t_record=5e-08` was refused ("the deck of bench gain never uses {t_record}"). | The record length entered the deck only inside an expression, {40n + t_record}. | `.csparam record_run={t_record}`, added to the settling time in the control block. |
| Two-tone runs of the whole mixer stopped after 30 minutes. | Eighteen ngspice runs shared the 8 cores, and a two-tone with every leaf extracted takes about 20 minutes of one core. | The two-tone testbench may take 90 minutes and the wake-up, headroom and model testbenches 60, and CI gives each leaf's configuration one core beside the mixer's. |
| Every mismatch sample of the whole mixer read an IIP2 of about +44 dBm, 24.6 dB under the model. | The wiring of the first cm drawing was not mirror-symmetric (section IIP2 over mismatch samples). | fenmix_cm redrawn with every mirror pair's couplings matched. |
| The buffer's pull-down drains shorted to ENB, with IFP, IFN and NB_BUF, in the first LVS. | The output strap ran over the pull-downs' gate contacts. | The strap is narrowed over the pull-down drain stripe. |
| m2.2 and m3.2 spacing in the buffer. | Magic writes a gate via's metal2 0.28 um tall, not the 0.26 um drawn, and the outer IF verticals sat too close to the NB_BUF riser. | Clearances taken from the written via, and the verticals moved in by 0.5 um. |
| capm.2b_a, capm.11 and met3.3d in the cm redraw, and via4 refused on a MIM top plate. | Metal3 of another net within 1.2 um of a bottom plate, and the MIM contact is not stackable in the kit's Magic rules. | A 3.0 um gap before the third column for the LO drops, and every via4 in the capm-free gap between two facing plates. |
| licon.2, and VDD, EN and ENB open at the cm pfets. | Two abutted resistor guard rings with unaligned contacts, and lane taps on bars under the 0.26 um via1 minimum. | 0.5 um between the rings, and a metal1 pad of at least 0.36 um under every lane tap. |
| ct.2, mcon.2, m1.1, m1.2 and m1.6 in the bias block. | Ring vias on two sides of one generated device met its corner contacts, and a lone gate contact of a 0.15 um device is under the metal1 area minimum. | Ring vias on one side only, and each unused gate contact grown to 0.29 x 0.35 um. |
| EN shorted to PB_LOAD in the bias block, and three pfets reached VDD only through their n-well. | A stub at the height of the EN line, and `stack ... 1 2`, which makes via1 alone, where a via2 was needed. | The stub inside XM18's drain stripe, and `stack ... 1 3`. |
| The degenerated injectors took the IIP3 at slow from +4.89 to +3.84 dBm. | The 0.2 V of source drop left the injector 0.06 to 0.18 V of Vsd above Vdsat, where its output conductance is nonlinear (section The injectors re-centred for IIP3). | Source units of 1.41 x 12.1 um, about 0.1 V of drop, for +4.66 dBm at slow. |
| The bias block's first LVS with the shorter diode units shorted VDD to VSS and NB_BUF. | Top-aligned with the diode, the shorter array put its lower heads on the pfet mirror's band. | The array sits 2.2 um lower, and its upper heads reach PB_S on metal2. |
| One `.ci/run` on a clean clone failed the model rows at every corner ("im2_systematic_floor_margin_db is 6.8 dB, under the 10 dB that a fit needs"). | With the checkerboard cm block the layout's systematic IM2 lies under the floor of the core deck's difference run at -25 dBm a tone, and the fit refused every term under its floor. | The core deck reads the layout's IM2 at -15 dBm a tone, and the model carries that one term as a bound, with its margin printed, where it still lies within 10 dB of the floor (section The model's load cubic and the layout's own IM2). |
| The model testbench at slow refused the switch step's IM2 at the IF, 7.9 dB above its floor. | The step's IM2 at the IF nearly cancels (below), so the step run cannot carry the IM2 that an output offset turns differential. | The output offset's IM2 comes from a run of its own with a 1 uA differential DC test current into the outputs (im2_offset_floor_margin_db 37 to 46 dB). |
| Scratch copies of the core deck read another operating point (LO common mode 20 mV higher) and a difference floor 20 dB lower than the same deck inside the testbench. | They were run with a bare `ngspice -b`, without the kit's start-up file that sign-off gives through SPICE_USERINIT_DIR (ngbehavior=hsa among others). | Scratch decks are run with SPICE_USERINIT_DIR set to a sign-off run's spice folder; the first two scratch readings were thrown away. |
| The left dummy of the injectors' resistor array was unconnected in LVS. | The array's ring contacts are on the right side only, so that the INJP and INJN buses can cross the left ring, which leaves that side without metal1. | The dummy heads are tied to the ring in li. |
| The buffer-enable fault's run was refused: the merged netlist was not an extraction of the patched macro. | The fault's build rebuilt the layout and the LVS schematic but not build/merged/fenmix.spice, so the copy held the merged netlist of the healthy layout. | The fault's build names build/merged/fenmix.spice too. |
| A test of the IIP2 spread's scratch configuration found two `extracted` lines under the macro. | signoff/fenmix.toml now names the merged netlist itself, and the scratch copy added its own. | The scratch copy replaces the configuration's `extracted` line. |
| `make degeneration-resistance` could not run its copy of the tree. | The copy took build/netlist, build/lvs and build/layout but not build/merged, which signoff/fenmix.toml now simulates. | scripts/degeneration_resistance.py copies build/merged too. |
| Sign-off reported an error under the edge and peak rows: no file named by their out_of_reach lists. | The lists held a description of each attempt, and sign-off reads each entry as the path of a record. | Each attempt's record, with its printed figures and its netlist, is a file in doc/attempts, and the lists name those files. |
| The power sweep refused its -30 dBm point, and the LO sweep its +2 and +4 dB points. | The point testbench settled 40 ns, and the two-tone testbench's 60 ns is too short above the nominal LO, while the quad gates' DC drifts. | The point testbenches settle as their two-tone testbenches do, and the LO sweep settles 200 ns. |
| With LOBUF high, a direct LO running at 0.8 V peak a side took the buffered gain to -78.4 dB at slow and the quad oxide to 2.013 V at fast. | The open series switch's gate sat at VSS and its pin side at 0 V DC, so it conducted at each negative peak of the pin and the rectified current dragged the plate and LO_CM down. | Each direct LO path is series-shunt-series, its middle node held at VSS by a shunt in buffered mode (section The path held open against a running direct LO). |
| With standard-Vt series switches the model testbench at fast refused its switch step (3.3 dB over the floor) and the two-tone testbench at slow its record (8.9 dB). | The quad gates' DC settled more slowly as the LO started, and the sidebands of that drift filled the records' empty bins. | nfet_01v8_lvt series switches, with 19.3 dB and 24.1 dB of margin. |
| headroom_lobuf read -201.6 mV at slow on the shunts, and the direct mode judged two more instances than before. | The shunts' gate hung on PLATE_BIAS, which carries the plate resistors, so the testbench did not count it as a net that the enable gates form and judged a closed switch. | The shunts have a gate net of their own, SHUNT_ON, from an inverter of DIRECT_ON at the LO_CM level. |
| `make twotone`, the first command of the README, stopped on a fresh clone with ".venv/bin/python: No such file or directory". | make built `all` before `venv`, and the rule of build/merged/fenmix.spice runs the venv's Python without the venv as a prerequisite. CI ran `make venv` first and never saw it. | The rule takes .venv/.done as an order-only prerequisite, and .ci/run builds with `make all` before anything else creates .venv. |
| The stability testbench found attempt 17 ringing in common mode at 2.25 GHz at tt and fast, and its swap had read 0.776 V of gate LO peak at slow where it gives 0.597 V. | The swap kept the extraction's couplings between two of the drawn buffer's nets, and in the variant they joined the first stage's output and input to the pre-driver's output (2.84 fF from AMPP to LIMP, 0.36 fF from INP to LIMP), which closed a ring and, at slow, added gain. | The swap moves every coupling between two of the buffer's own nets to VSS at both ends, and the records of attempts 15, 17 and 19 say what they read run again that way. |
| The limiter rang in common mode at 1.98 V and -40 C at ss and tt (326 and 253 mV on the gates), though it was stable at the three corners. | The four front headers share one gate net, BUFENB, driven by the enable NAND, so one stage's rail ripple reached every other stage's header through their gate capacitance and closed a loop around the chain's low-frequency gain. | 0.6 pF more from BUFENB to VDD, three of the drivers' rail decoupling units turned into an nfet cap; every point of the three process corners at -40 and 85 C and 1.62 and 1.98 V is then stable. |
| The first drawing of the limiter had 1.06 fF from ACP to DRVP. | The driver's drains sat under the AC cap's bottom plate, two inversions after ACP, which is positive feedback around about 70 of gain. | A VSS wall on metal3 and metal4 between the AC cap and the coupling cap and the driver moved 1 um right: 0.031 fF. |
| The wide IIP3 at slow fell from +3.56 to -7.69 dBm on an edited extraction with 2 mA follower sinks. | The 60 um headers dropped 0.48 V, and the followers' drains fell below their gates on the LO ripple's troughs. | Headers of 120 um in both modes, and sinks of 1.75 mA (section The wide-IF mode). |
| With IFW and LOBUF high and EN low the schematic macro drew 0.234 uA at fast. | The wide mode's logic gates of L 0.15 um leak when off at ff, 1.98 V and 85 C. | Every gate of the mode logic at L 0.35 um, 0.0024 uA. |
| The first droop testbench read 1.31 dB on the drawn macro, over its 1.3 dB row. | It moved the RF from 1.70 to 1.85 GHz, so it added the RF path's slope to the IF droop. | The RF stays at 1.900 GHz and the LO moves, 0.78 dB. |
| The macro failed DRC (met3.2) at the buffer's left edge after the logic's gates were lengthened. | The buffer grew 1.2 um to the left, and the macro script placed it by its old edge. | The macro script takes the buffer's new size and left edge. |
| The model testbench of a design clone with a shorter Rs in fenmix_gm stopped before its first deck, naming xcore/xgm/XR1 as L=1.1 in the schematic and L=2.2 in the layout. | Sign-off matches the macro's schematic against the merged extraction before each run, and the clone's macro schematic carried the changed leaf while its extraction did not. | Design runs of a changed leaf keep the drawn macro's schematic and extraction and take the changed leaf netlists alone, and the two-tone of the changed macro runs with `--schematic` (section The noise re-centred). |
| A 3.4 um shift resistor in fenmix_cm failed DRC (met1.2). | Its ICM strap came within 0.14 um of a metal1 neighbour above the resistor. | The resistor is 3.3 um long, which still raises LO_CM by about 4 mV. |
| The view's IF response missed the model's by 0.61 dB over 20 to 600 MHz at tt. | One pole, the load's, against a response that falls as a second-order one with a Q of about 0.51, the load and the followers. | The followers have a pole of their own (tau_if, tau_if_wide), fitted with the load's; the fit holds within 0.10 dB at every corner. |
| The view's two-tone read its IIP3 0.3 dB low and its upper IM3 rose 10.29 dB for the 3 dB step, so the two-tone check refused it. | A maximum step of 8 ps, at which the integration error of the strong sum-frequency currents at the view's load folds into an IM3 62 dB under its tones. | The view's two-tone runs at 4 ps, where halving the step moves the IIP3 by 0.056 dB, and its gain and wide decks at 8 ps. |
| The pin tables called LOP and LON AC-coupled on chip, and the macro stopped converting with the LO on a DC level of 0.9 V (section The LO pins' DC, the supply ramp and a LOBUF fall). | Each pin is the source of a direct LO switch whose gate sits at the LO_CM level, and the plates behind it are held at VSS, so a DC level on the pin turns the switch off. | The pin tables say that LOP and LON are DC-coupled to the direct LO switches and must be driven with no DC level (centred on VSS), and the datasheet's view section says that the view still converts there. |
| With EN tied to VDD as the supply ramped, the IF took longer than 500 ns to settle. | LO_CM is preset to VDD only while EN is low, and otherwise charges from ICM through M3 alone, which has little overdrive at slow. | The pin tables say that EN must rise after VDD has settled, and both documents say that the wake-up row is timed from EN rising with VDD settled. |
| After LOBUF fell with EN high, the direct LO took longer than a wake-up to reach the IF. | The closing direct switches discharge the plates into LO_CM, which recharges through M3. | The pin tables' LOBUF rows say so. |

## CPU time

Each figure is the wall time of one single-threaded ngspice run with the extracted core, read from the time stamps of its run folder. The runs come from one `signoff run signoff/fenmix.toml` and one `signoff run signoff/fenmix_core.toml` started together on 8 cores, which kept about 10 ngspice runs going at once, so each figure is up to about a quarter above the CPU time of its run.

| Testbench | tt (s) | slow (s) | fast (s) |
| --- | --- | --- | --- |
| twotone (both records), signoff/fenmix.toml | 730 | 775 | 752 |
| twotone (both records), signoff/fenmix_core.toml | 728 | 751 | 733 |
| supply (both runs) | 21 | 22 | 26 |
| wakeup (both runs) | 426 | 391 | 388 |
| offset, each of 30 samples | 13 to 28 | 12 to 22 | |
| headroom | | 330 | |

The two runs took 802 s and 767 s of wall time. One `.ci/run` on a clean clone with an empty HOME took 1800 s in all, 1668 s of it in the two sign-off runs, because the machine ran each ngspice run about twice as slowly then (the first two-tone record alone took 17 minutes against 6 before, with the same deck and netlist). The figures in the table were taken before the testbenches saved only the vectors that their figures read. A 20 ns piece of the two-tone run at tt on the extracted core took 87 s saving every vector and 67 s with the four that the figures need, so the decks now save only those. With the saves the whole two-tone run at tt took 610 s beside four other runs, with the same figures to the last printed digit, and the supply, wake-up and offset runs at tt gave their figures unchanged too. With the saves, one `.ci/run` on a clean clone with an empty HOME took 1146 s in all, and the row figures of its two sign-off runs equal the extracted columns of the table in the section on the extracted core, to the printed digit. The extracted core has 288 MOSFETs, one for each finger, against 23 devices in the core's schematic, and every testbench runs about 13 times longer than on the schematic (twotone took 53 to 56 s there). On the schematic with the first circuit, the whole `signoff run signoff/fenmix.toml` took 63 s of wall time. The transconductor's characterisation deck took about 50 s for the three corners and the bias deck about 5 s, both on the schematic. `make layout` takes about 6 s, and `signoff run signoff/fenmix_core.toml --only drc,lvs,pex` about 12 s.

The model testbench takes 223, 232 and 227 s of ngspice CPU time at tt, slow and fast (model.json of each run). It runs the comparison beside the block decks, so one corner takes about 100 s of wall time on an idle machine. One `signoff run signoff/fenmix.toml` and one `signoff run signoff/fenmix_core.toml` started together on 8 cores, on this tree with the model testbench and the planted degeneration fault, took 789 s of wall time, of which the spec check of signoff/fenmix.toml took 683 s and its faults check 106 s. The three reruns of the model testbench for the degeneration fault are most of the faults check.

Two `.ci/run` on clean clones, each with an empty HOME and CI=true on 8 cores, took 1023 s and 1264 s in all. The second ran on the tree of these notes, in which the model testbench logs its fit margins, and its spec checks took 1063 s (signoff/fenmix.toml) and 1037 s (signoff/fenmix_core.toml) at once, with 132 s of faults check. Both runs passed 280 tests and gave SIGNOFF PASS on both configurations, and every row figure of both equals those of the run above, in which the two-tone, wake-up and supply testbenches did not yet name their vectors again after `reset`.

With every leaf drawn, one `.ci/run` on a clean clone of this tree with an empty HOME and CI=true took 2012 s in all on 8 cores, while `make iip2-spread` ran beside it (about 16 ngspice runs at once), and passed 307 tests. Its five sign-off runs took 1895 s of wall time and 8,632 s of CPU time, which the script prints from the shell's `times` (144 core-minutes, against the budget of 180), and every configuration gave SIGNOFF PASS. The spec check of signoff/fenmix.toml took 1696 s and its faults check 197 s, and the slowest leaf, signoff/fenmix_core.toml, took 1034 s for its gain rows beside them. The model testbench took 354, 324 and 297 s of ngspice CPU time at tt, slow and fast (model.json), against about 1,300 s a corner with the flat extractions of the drawn leaves in its block decks. The wake-up testbench now records 600 ns past the edge instead of 1000 ns, which still shows a wake-up at the 500 ns limit with the 100 ns of settled amplitude that its post script asks for. A two-tone run with every leaf extracted took about 20 minutes of one core, against about 12 with the core alone drawn. A second `.ci/run` on a clean clone, on the tree of these notes and alone on the machine, took 1210 s in all, 1145 s of it in the sign-off runs with 7,291 s of CPU time (122 core-minutes), passed 307 tests and gave SIGNOFF PASS on every configuration, with every row figure equal to the first run's. A third, also alone on the machine, took 1002 s in all, 949 s of it in the sign-off runs with 6,207 s of CPU time (104 core-minutes), with the same verdicts and row figures.

### Sharing the cores

`.ci/run` used to start every configuration at once: signoff/fenmix.toml with `-j $(nproc)` and each leaf's configuration with `-j 1`, so twelve simulations shared the 8 cores, and a thirteenth while the model testbench ran its comparison beside its block decks. It now keeps the sum of the -j values at or under `nproc` at every moment. On 4 or more cores one slot in eight (at least one) serves the leaves' configurations, which run from a queue with `-j 1` each, fenmix_core first because its gain runs are the longest. One core is kept for the model testbench's comparison run, and signoff/fenmix.toml takes the rest, so on 8 cores it runs with `-j 6` beside one leaf at a time. On fewer cores the leaves run first, as many at once as there are cores, and signoff/fenmix.toml follows with every core. Each configuration's log is printed in the old order, and a configuration that fails or leaves no exit status fails CI. The script prints its CPU figure against a budget of 150 core-minutes, warns past 150 and fails past 220.

The scheduling part was tested by itself, from a copy of the script's loop in /tmp in which a stand-in for `signoff run` logged its start, its end and its -j into a shared file and slept (6 s for fenmix, 3 s for fenmix_core, 1 s for each other leaf, with fenmix_cm exiting 1). With `nproc` at 8 the mixer's run started with `-j 6` beside fenmix_core, and fenmix_bias, fenmix_buffer and fenmix_cm followed one at a time, so the sum of the -j values never passed 7. With `nproc` at 4 it was `-j 2` beside one leaf (at most 3). With `nproc` at 2 the leaves ran two at a time and the mixer's run followed with `-j 2`, and the sum never passed 2. In every case the logs came out in the order of the configurations, the failing leaf made the exit status 1, and `times` counted the stand-ins' CPU time through the queue's subshell. The whole of CI was not run on this tree, so its printed figure under this scheme is not known yet.

### Testbench steps and KLU

Each run below is one `signoff sim signoff/fenmix.toml BENCH --corner CORNER --out /tmp/cpu/RUN` with every leaf extracted, and each CPU time is the ngspice process's own (utime + stime, read from /proc every 2 s, so a run's last 2 s may be missing). The machine was shared with other workers, with about five ngspice runs going at first and eight or more later, so the times are only comparable between the two runs of one pair, which ran together. The two-tone testbench keeps its 2 ps step and its records, because halving that step moves its IM3 by 0.35 dB (section Simulation accuracy of the two-tone testbench).

The gain and wake-up decks now hold `.param tran_step` with `.csparam`, as the two-tone deck does, so `--at tran_step=4p` moves their maximum step. The step runs were `signoff sim -j 2 signoff/fenmix.toml gain --corner tt,slow,fast --at tran_step=2p,4p --out /tmp/cpu/gain_step` and the same for wakeup with `--at tran_step=20p,40p`.

| Testbench | Corner | Step | Figure | CPU time (s) |
| --- | --- | --- | --- | --- |
| gain | tt | 2 ps / 4 ps | 4.235 / 4.234 dB | about 308 / 170 (wall time, before the CPU times were read) |
| gain | slow | 2 ps / 4 ps | 4.918 / 4.917 dB | 322 / 181 |
| gain | fast | 2 ps / 4 ps | 3.239 / 3.238 dB | 305 / 180 |
| gain, signoff/fenmix_core.toml | tt | 2 ps / 4 ps | 4.231 / 4.229 dB | 226 / 129 |
| gain, signoff/fenmix_bias.toml | tt | 2 ps / 4 ps | 5.397 / 5.398 dB | 61 / 31 |
| wakeup | tt | 20 ps / 40 ps | 78.49 / 77.49 ns | 590 / 341 |
| wakeup | slow | 20 ps / 40 ps | 102.49 / 102.49 ns | 561 / 296 |
| wakeup | fast | 20 ps / 40 ps | 57.49 / 57.49 ns | 457 / 251 |

The gain moves by 0.002 dB at most against the 0.02 dB allowed, so the gain testbench now runs at 4 ps. The wake-up moves by one 1 ns hop of its envelope at tt and not at all at slow and fast, within the 1 ns allowed, so the wake-up testbench now runs at 40 ps. Its final IF amplitude reads 1.5 to 2.0% lower at 40 ps (40.07 against 40.77 mV at tt), which the wake-up does not see, because it is read against the final amplitude of the same run.

KLU was tried from a scratch copy of the tree (/tmp/cpu/klu_tree) in which every transient deck, and the decks that fenmix/headroom.py and fenmix/iip2.py write, held `.options klu`, and each run's log read "Using KLU as Direct Linear Solver". Each pair below ran together, with the gain and wake-up decks at their new steps.

| Testbench | Corner | Figures, default solver / KLU | CPU time (s) |
| --- | --- | --- | --- |
| twotone | tt | gain 4.221 / 4.221 dB, IIP3 +4.760 / +4.760 dBm, IM3 step 9.066 / 9.066 dB, every printed figure equal | 1500 / 1341 |
| twotone_point | tt | every printed figure equal (gain 4.221 dB, IIP3 +4.760 dBm) | 793 / 653 |
| twotone_iip2 | tt | IIP2 +68.528 / +68.528 dBm, IM2 7.994 / 7.995 uV, floor margin 44.50 / 44.58 dB | 1556 / 1313 |
| headroom | slow | 59.15 / 59.15 mV, and every device's margin in the log equal | 656 / 569 |
| offset, 6 samples | tt | every sample equal to six digits (-7.638 to -1.310 mV) | 212 / 177 for the six |
| wakeup | tt | 77.49 / 77.49 ns, final amplitude 40.066 / 40.066 mV | 341 / 221 (not run together) |
| gain | tt | 4.234 / 4.234 dB | about 170 / 163 (not run together) |
| gain | slow, fast | 4.917 / 4.917 dB, 3.238 / 3.238 dB | 241 / 190, 227 / 180 (a later pair, beside about nine other runs) |
| supply | tt | idd_off_ua 0.25508 / 0.25339, if_off_mv 0.15082 / 0.15062, vox_quad_v 0.55195 / 0.55165 | 33 / 28 |

Every figure that is judged against a tolerance is unchanged, so the two-tone, two-tone point, gain, wake-up and offset decks and the decks of the headroom and IIP2 testbenches now carry `.options klu`. The supply testbench keeps the default solver, because its disabled figures move in the third digit and it saves 5 s a run. No deck with a .noise analysis takes KLU. The wake-up and gain decks of this tree, at their new steps with KLU, gave 102.49 and 57.49 ns and 4.917 and 3.238 dB at slow and fast (`signoff sim -j 2 signoff/fenmix.toml gain wakeup --corner slow,fast --out /tmp/cpu/adopted_slow_fast`), the figures of the runs above.

### The model testbench's own runs

The load cubic, the output offset's run and the -15 dBm pair of the core deck (section The model's load cubic and the layout's own IM2) took the model testbench from about 320 s to about 650 s of ngspice CPU time a corner, and the faults check runs it three times more, so its six runs would have cost about 65 core-minutes of one CI. Its comparison run, about 360 s of it, is a one-tone gain run of the whole extracted mixer like the gain testbench, so it now takes the gain testbench's 4 ps step and KLU. The tolerance run took each corner's comparison deck of `signoff sim signoff/fenmix.toml model --corner tt,slow,fast --out build/sweeps/model` and ran it again at 4 ps with KLU, with that run's kit start-up file:

| Corner | Transistor gain, 2 ps / 4 ps with KLU (dB) | CPU time (s) |
| --- | --- | --- |
| tt | 4.4757 / 4.4750 | 352 / 200, the second beside about twelve other runs |
| slow | 5.1716 / 5.1710 | 360 / 205 |
| fast | 3.4925 / 3.4916 | 367 / 202 |

The gain moves by under 0.001 dB against the row's 0.5 dB. The core deck's six transients take KLU too, in the deck that fenmix/blocks.py writes and not in model/core.sp, which the noise deck also reads. The same testbench at tt, slow and fast with both changes (`signoff sim signoff/fenmix.toml model --corner tt,slow,fast -j 3`) printed every model figure of the run before them to the printed digit, but the transistor gain, which moved by under 0.001 dB, and one floor margin, by 0.001 dB. The testbench then took 428, 451 and 423 s of ngspice CPU time at tt, slow and fast, beside about ten other runs, against 652, 651 and 627 s.

The core deck then fitted its cubic terms from a -19 dBm run and read the layout's IM2 from a -15 dBm pair. The -19 dBm run is gone, and the -15 dBm run serves both (section The model's load cubic and the layout's own IM2), which took the testbench to 381, 374 and 374 s (`signoff sim signoff/fenmix.toml model --corner tt,slow,fast -j 3 --out build/sweeps/model`, the run that the model's figures come from). The model's IIP3 moved by -0.02, +0.06 and -0.07 dB and every other model figure by under 0.01 dB.

The offset testbench's 60 runs take its maximum step from 20 to 40 ps. The tolerance run was `signoff sim signoff/fenmix.toml offset --corner tt,slow --samples 8 --seed 7 --at tran_step=2e-11,4e-11 -j 8`, every leaf extracted:

| Corner | \|mean\| + 3 sigma of 8 samples, 20 ps / 40 ps (mV) | Largest change of one sample (mV) | Wall time of one run, 20 ps / 40 ps, 8 runs at once on 8 cores (s) |
| --- | --- | --- | --- |
| tt | 8.194 / 8.176 | 0.028 | 32 to 34 / 21 to 30 |
| slow | 8.509 / 8.493 | 0.027 | 47 to 56 / 24 to 32 |

The figure moves by under 0.02 mV against 6.2 mV of margin to the 15 mV limit, so the testbench now runs at 40 ps.

### What moves the figure

The signoff/fenmix.toml configuration holds nearly all of the CPU time. Counting each testbench's runs in one CI (the faults check reruns the model testbench and the supply testbench at every corner) at the times above gives the split below. The two-tone runs at slow and fast are taken at the tt figure, and the model testbench at the 297 to 354 s of ngspice time that its model.json recorded in the clean-clone runs above.

| Testbench | Runs in one CI | CPU time before (s) | CPU time now (s) |
| --- | --- | --- | --- |
| twotone | 3 | 4,500 | 4,020 |
| offset | 60 | 2,120 | 1,770 |
| model, with the degeneration fault | 6 | about 1,950 | about 1,950 |
| wakeup | 3 | 1,610 | about 710 |
| headroom | 1 | 660 | 570 |
| supply, with the buffer-enable fault | 6 | 200 | 200 |
| gain, signoff/fenmix_core.toml | 3 | 680 | 390 |
| gain, the other three leaves | 9 | 550 | 280 |
| all | | 12,270 (205 core-minutes) | about 9,890 (165 core-minutes) |

These sums are higher than any CI figure, because every run here had four to eight other ngspice runs beside it, but their ratio holds: the changes take about a fifth off, which would bring the 184 core-minutes of the twelve-at-once run to about 148 and the 104 of the quietest run to about 84. The leaves' configurations hold only about 7% of it now, and the fenmix_core configuration, whose gain runs simulate the whole extracted core, is the longest leaf.

The rest of the spread between runs of one tree comes from what shares the machine. `times` counts only the CI shell's own descendants, so a sweep started beside CI (`make iip2-spread` beside the 144 core-minute run) adds none of its own time, but it slows every CI simulation, and the clean runs alone on the machine printed 122 and 104. The same held in these runs: the two-tone testbench at tt took 1,500 s of CPU time with about five ngspice runs on the 8 cores, against about 1,200 s recorded on a quieter machine. Simulations at once on the shared cache and memory raise each other's CPU time even when none waits for a core, which is why the same tree took 184 core-minutes with twelve at once and 161 with two. The model testbench's two ngspice runs, the comparison and the block decks, both count in `times`, because they are children of its command, and its comparison adds one simulation beyond the configuration's -j for part of each of its six runs, which the kept core now absorbs on 4 or more cores (on 2 cores it still shares them). The machine is a KVM guest, and its steal time stayed under 1% of the CPU time during these runs, so it does not explain the spread here.

### Clean-clone runs of this tree

Six `.ci/run` on clean clones with an empty HOME and CI=true on 8 cores gave SIGNOFF PASS on all five configurations and passed 365 tests (366 in the last three). The first four have equal row figures, and all but the third ran alone on the machine:

| Tree | Wall time in all (s) | Sign-off wall time (s) | Sign-off CPU time (s) | Core-minutes |
| --- | --- | --- | --- | --- |
| the model's comparison at 4 ps with KLU, the core deck with KLU, the cubic fit from a -19 dBm run, the offset testbench at 20 ps | 1896 | 1772 | 10,924 | 182 |
| the cubic fit from the -15 dBm run, the offset testbench at 40 ps (this tree) | 1865 | 1752 | 10,447 | 174 |
| the same, with only documents changed and the 6-minute headroom step run below beside it | 1987 | 1841 | 10,988 | 183 |
| the same, with one floor constant shared and the datasheet's sample rows read once, alone on the machine | 1786 | 1664 | 9,691 | 161 |
| the gain, comparison and offset runs settling 10 ns and the headroom run 20 ns at 4 ps (section Settling before the records), alone on another machine of the same kind, see below | 1030 | 960 | 5,031 | 83 |
| the same testbenches, with the IIP2 spread's systematic gap derived and one deck comment mended, on the same machine, alone | 948 | 876 | 4,601 | 76 |

The first four miss the 150 core-minutes that CI budgets for a 2-core machine, and the last three, of one circuit and one set of testbenches, show how far the figure moves with what else the host runs (161 to 183). Read from the run folders of the first (wall times of runs that shared the cores with seven others), the two-tone testbench's three runs took about 4,100 s, the model testbench's six runs (three for the degeneration fault) about 2,800 s, the offset testbench's 60 runs about 1,560 s, the wake-up testbench's three about 850 s, the headroom run 636 s, and the leaves' twelve gain runs and the supply runs the rest. The model testbench took 423 to 499 s a run in CI against 374 to 381 s alone with five other runs, and the two-tone run about 1,350 s against about 1,200 s on a quieter machine, so about a tenth of the figure is the eight simulations at once on one machine. The two-tone testbench keeps its step and records. A scratch copy of this tree with the headroom testbench at 4 ps (`signoff sim signoff/fenmix.toml headroom --corner slow`, beside a CI run) read 67.88 mV against 68.02 mV at 2 ps in 359 s of CPU time, which would take about 4 core-minutes off. That change is not made on this tree, because no CI run has shown its figure yet, and it would leave the figure near 170. The row ci_cpu_time_aim of signoff/pending holds the figure.

### Settling before the records

Every transient testbench starts from the DC operating point with the LO and RF sources running from t = 0, and settles before it records. The settling times were read from runs that record from t = 0: a scratch copy of this tree whose gain, two-tone and offset decks started their records at 0 (`signoff sim signoff/fenmix.toml gain --corner tt,slow,fast`, the same for twotone, `signoff sim signoff/fenmix.toml offset --corner tt,slow --samples 8 --seed 7`, and the gain testbench of each leaf's configuration at every corner, every leaf extracted in signoff/fenmix.toml). Each record was cut into windows of the testbench's own length that start 10 to 40 ns in, and each window was read by the testbench's own post script or measure. A window is what a run with that settling time records, because the run is the same up to the window's end; the gain testbench as changed below gave 4.266, 4.909 and 3.330 dB at tt, slow and fast, against 4.2658, 4.9092 and 3.3298 from the windows that start at 10 ns.

| Testbench, figure | Corner | Window from 10 ns | 20 ns | 30 ns | 40 ns |
| --- | --- | --- | --- | --- | --- |
| gain, gain_db (dB), signoff/fenmix.toml | tt / slow / fast | 4.2658 / 4.9092 / 3.3298 | 4.2650 / 4.9087 / 3.3287 | 4.2645 / 4.9083 / 3.3281 | 4.2640 / 4.9079 / 3.3276 |
| gain, signoff/fenmix_core.toml | tt / slow / fast | 4.2710 / 4.9699 / 3.2841 | 4.2701 / 4.9694 / 3.2829 | 4.2695 / 4.9690 / 3.2821 | 4.2690 / 4.9685 / 3.2815 |
| gain, signoff/fenmix_bias.toml | tt / slow / fast | 5.4223 / 6.1859 / 4.3756 | 5.4217 / 6.1855 / 4.3746 | 5.4212 / 6.1851 / 4.3739 | 5.4208 / 6.1848 / 4.3734 |
| gain, signoff/fenmix_cm.toml | tt / slow / fast | 5.3976 / 6.2018 / 4.3089 | 5.3970 / 6.2014 / 4.3079 | 5.3966 / 6.2011 / 4.3073 | 5.3962 / 6.2008 / 4.3068 |
| gain, signoff/fenmix_buffer.toml | tt / slow / fast | 5.3923 / 6.1812 / 4.3165 | 5.3916 / 6.1808 / 4.3155 | 5.3912 / 6.1805 / 4.3148 | 5.3907 / 6.1802 / 4.3143 |
| twotone, iip3_dbm (dBm) | tt / slow / fast | +5.537 / +4.381 / +6.207 | +5.754 / +4.534 / +6.504 | +5.795 / +4.564 / +6.561 | +5.916 / +4.656 / +6.694 |
| twotone, gain_db (dB) | tt / slow / fast | 4.2552 / 4.8962 / 3.3195 | 4.2547 / 4.8957 / 3.3190 | 4.2547 / 4.8957 / 3.3189 | 4.2547 / 4.8958 / 3.3189 |
| twotone, im3_step_db (dB) | tt / slow / fast | 8.68 / 8.77 / 8.50 | 8.90 / 8.91 / 8.80 | 8.94 / 8.94 / 8.84 | 9.07 / 9.03 / 9.03 |

The windows that start at 40 ns give the two-tone figures of the clean-clone run on this circuit to the printed digit (+5.92, +4.66, +6.69 dBm). The one-tone gain moves by at most 0.0026 dB between 10 and 40 ns of settling at any corner of any configuration, against the 0.02 dB that a change of the gain testbench may move it, so the gain testbench now settles 10 ns, and the model testbench's comparison run, which is the same one-tone run at 1.900 GHz, does too. Its transistor gain read 4.4768, 5.1723 and 3.4940 dB at tt, slow and fast (`signoff sim signoff/fenmix.toml model --corner tt,slow,fast`), against 4.4750, 5.1710 and 3.4916 dB with 40 ns, and every model figure stayed to the printed digit. The IF-response sweep (`make if-response`, doc/sweeps) ran the gain testbench with its 40 ns of settling before this change and was not run again; at the 120 MHz IF of these windows the change moves the gain by at most 0.003 dB. The two-tone testbench keeps its 40 ns: its IIP3 still rises by 0.06 to 0.13 dB over the last 10 ns of settling and by 0.12 to 0.19 dB from 20 to 40 ns, while its gain stays within 0.001 dB, so its IM3 bins still hold some of the start-up transient at 40 ns. The row's reading therefore lies on the low side of the settled IIP3, by an amount that this run does not bound; a longer settling time was not tried.

The two-tone testbench was run once more with 80 ns of settling on the drawn macro (commit 1f254bb, `signoff sim signoff/fenmix.toml twotone --corner tt --at t_settle=8e-8` and the same at slow, with `t_settle` a .param of the deck, records from 80 to 180 ns, the whole macro extracted):

| Corner | iip3 row, 40 ns of settling (clean-clone run of 5f11e95) | 80 ns of settling | gain_db, 40 / 80 ns | im3_step_db at 80 ns |
| --- | --- | --- | --- | --- |
| tt | +5.89 dBm | +5.789 dBm | 4.19 / 4.194 dB | 8.80 dB |
| slow | +4.69 dBm | +4.593 dBm | 4.83 / 4.831 dB | |

With 80 ns of settling the IIP3 reads 0.10 dB under the row's figure at both corners, although it had risen by 0.06 to 0.13 dB over the last 10 ns before 40 ns. The IM3 therefore still moves with the settling time at 40 ns, in either direction, by about 0.1 dB. The row kept its 40 ns then, and its margin of 1.69 dB at slow held that 0.1 dB. With the LO buffer in the macro the testbench settles 60 ns (section The idle buffer's load on the direct LO, and the two-tone settling).

The offset testbench's windows gave the |mean| + 3 sigma of the 8 samples as below, each window averaged over whole LO periods:

| Corner | 20 to 40 ns (the testbench before, mV) | 10 to 20 ns (mV) | 15 to 25 ns (mV) | Largest change of one sample, 10 to 20 ns (mV) |
| --- | --- | --- | --- | --- |
| tt | 8.1759 | 8.1784 | 8.1770 | 0.0078 |
| slow | 8.4930 | 8.4943 | 8.4934 | 0.0079 |

So the offset testbench now averages over 18 LO periods from 10 to 20 ns, and its run as changed gave 8.1785 and 8.4945 mV at tt and slow for the same samples (`signoff sim signoff/fenmix.toml offset --corner tt,slow --samples 8 --seed 7 --out /tmp/cpu/off10`). Its 40 ps step stays: the same samples at 80 ps (`--at tran_step=8e-11`) read 7.640 and 8.674 mV, 0.54 and 0.18 mV away.

The headroom testbench simulates one whole 50 ns beat of the two tones after settling. Three runs at slow side by side (`signoff sim signoff/fenmix.toml headroom --corner slow`, the second and third from scratch copies with the constants changed):

| Settling, step | sat_margin_mv at slow | CPU time of the ngspice run (s) |
| --- | --- | --- |
| 40 ns, 2 ps (the testbench before) | 68.02 | 300 |
| 40 ns, 4 ps | 67.88 | 192 |
| 20 ns, 4 ps (the testbench now) | 67.96 | 168 |

The least margin moves by 0.06 mV against its 68 mV, so the headroom testbench now settles 20 ns at a 4 ps step.

On the machine of the clean-clone run below, each pair here ran side by side, as the decks of one run folder with the deck's settling as before and as now (`/usr/bin/time`, the run's own kit start-up file): the gain testbench at tt took 104 s and 58 s, one offset sample 10.0 s and 5.6 s, and the comparison run of the model testbench 15,011 and 7,511 time points (91 s and 47 s).

The tree of this section first ran `.ci/run` on a clean clone with an empty HOME and CI=true, alone on an 8-core KVM guest that reports an AMD EPYC of family 25 (lscpu): SIGNOFF PASS on all five configurations, 366 tests, 1030 s in all, 960 s of it in the sign-off runs with 5,031 s of CPU time (83 core-minutes). A second run there, on the tree with the IIP2 spread's systematic gap derived and one deck comment mended, took 948 s in all, 876 s of it in the sign-off runs with 4,601 s of CPU time (76 core-minutes), with every row figure equal to the first's to the last digit of values.csv. The first run's row figures equal those of the four runs above to the printed digit but saturation, 67.96 against 68.02 mV (the headroom run above), the model gain, 0.16, 0.25 and 0.08 dB against 0.17, 0.25 and 0.09 dB (the comparison's transistor gain rose by 0.002 dB), and the leaves' conversion_gain_extracted, which rose by at most 0.003 dB (fenmix_bias at fast 4.376 dB, printed 4.38 against 4.37). The IF offset of the 30 samples read 8.311 and 8.744 mV at tt and slow, as before to the printed digit.

This machine runs ngspice about twice as fast as the ones of the four runs above: the two-tone testbench at tt took about 10.5 minutes of wall time here beside five other runs, against about 20 to 25 minutes there, and one offset sample 8.6 s alone and 9.4 to 10.8 s with eight at once, against 21 to 30 s with eight at once there. So the 76 and 83 core-minutes of these two runs and the 161 to 183 of the runs above are not comparable, and the machine that a CI run lands on moves the figure more than anything else found. The cuts of this section, counted from the pairs above (the leaves' twelve gain runs at 46 s less each, the offset testbench's 60 runs at 4.4 s, the headroom run at 132 s and the model testbench's six comparison runs at about 44 s), take about 1,200 s off the 6,200 s that this tree would have taken here before them, about a fifth. On the slower machines of the four runs above, where the same share would bring 161 to 183 core-minutes to about 130 to 148, the tree is expected under the 150 of the budget, but no run there has shown it.

## Sweeps on the drawn macro

Every datasheet sweep ran again on the whole macro extracted as one layout, with its fingers merged, on the tree after 75f19ce (the circuit and layout of the clean-clone run named in the README), through `signoff sim` with SWEEP_DIR=build/sweeps and up to about fourteen simulations on the machine at once. The point testbenches now settle as long as their two-tone testbenches do: 60 ns in benches/twotone_point.sp and the IIP2 testbench (fenmix/iip2.py), and 100 ns in benches/twotone_point_lobuf.sp, instead of 40 ns. Each CSV in doc/sweeps names its commands.

| Target | Result | Wall time |
| --- | --- | --- |
| `make sweep-temperature` | gain 4.48, 4.20, 3.95 dB at tt, 4.90, 4.56, 4.26 dB at slow, 3.66, 3.42, 3.20 dB at fast (-40, 27, 85 C); IIP3 +5.93 to +7.60 dBm, least at slow and -40 C; saturation margin over a beat at least 40.0 mV (slow, 85 C) | 1638 s |
| `make sweep-lo` | gain 3.79 to 4.44 dB at tt and 4.64 to 5.09 dB at slow from -4 to +4 dB of LO; IIP3 +7.01 to +8.08 dBm at tt and +6.02 to +7.43 dBm at slow, least at -2 dB and slow | 1156 s |
| `make sweep-power` | gain 4.21, 4.20, 4.17, 4.09 dB and IIP3 +6.89, +6.98, +6.97, +6.87 dBm at -30, -25, -20 and -15 dBm a tone, tt | 477 s |
| `make if-response` | 1 dB IF bandwidth 209 MHz at tt and 235 MHz at fast (model); transistors 4.74, 4.42, 2.11 dB at 20, 100 and 300 MHz at tt against the model's 4.87, 4.57, 2.34 dB | 1819 s |
| `make twotone-tolerance` | IM3 moves 0.12 dB with reltol and the maximum step halved, IIP3 +6.93 against +6.98 dBm | 983 s |
| `make coil-capacitance` | with 0, 100 and 200 fF more at each coil terminal: gain 4.90, 3.94, 2.69 dB at slow and 3.20, 2.29, 1.11 dB at fast; IIP3 +5.93, +6.98, +8.22 dBm at slow | 2389 s |
| `make degeneration-resistance` | with 2.8 ohm more in each degeneration path, gain at fast 3.07 against 3.20 dB and IIP3 at slow +6.01 against +5.93 dBm | 1047 s |
| `make iip2-check` | +81.29 dBm on the transistors with 2 mV on quad switch M1, 24.7 dB above the floor of the difference, against +80.93 dBm from the model (-0.36 dB) | 640 s |
| `make iip2-spread` | the layout's own IM2 lies under the difference's floor (below) and the model reads +87.52 dBm; the samples' median IIP2 +68.30 dBm against +71.18 dBm for the model's draws, LO at the IF 0.358 against 0.400 mV | 1354 s, then read again |
| `make sweep-lo-buffer`, `make iip2-lobuf` | section The buffered two-tone, LO drive and IIP2 | 304 s, 245 s |

The LO sweep first ran with the two-tone testbench's 60 ns of settling, and its records were refused at +4 dB at tt (IM3 only 2.6 dB above the empty bins) and at +2 and +4 dB at slow (4.3 and -2.2 dB), with 16 to 59 uV in the bins 10 MHz from the tones. Those are the sidebands of the quad gates' DC, which settles through the cm block's gate resistors and drifts further with a larger LO, so the LO sweep now settles 200 ns (`--at t_settle=2e-07`). The floor then lies 20 to 63 dB under the IM3 at every point. At the nominal drive that run reads +7.01 dBm at tt and +6.06 dBm at slow, against +6.98 and +5.93 dBm for the iip3 row after 60 ns, so the row reads the IIP3 0.03 and 0.14 dB low. The power sweep's -30 dBm point was refused the same way with 40 ns of settling (9.8 dB), and reads 22.3 dB above the floor with 60 ns.

With 100 fF more at each coil terminal the gain at fast falls to 2.29 dB, over the 2 dB row, and with 200 fF to 1.11 dB, under it. The tolerance run's IM3 move of 0.12 dB stays under its 0.5 dB limit.

The IIP2 spread's difference of the runs with and without the macro's 29 RF-to-LO capacitors holds 0.19 uV at 20 MHz, only 2.5 dB above its floor of 0.145 uV, so the layout's own IM2 cannot be read. An IM2 10 dB above that floor would have been read, so it lies under 0.46 uV, and the layout's own IIP2 is above +93.4 dBm. scripts/iip2_spread.py records that bound in a column of its own, iip2_above_dbm, with the status bound, and the datasheet gives it. `make iip2-spread` was run again on the tree of 4bbe277 for that column (559 s of wall time, SWEEP_JOBS=6, alone on the machine), and every figure of doc/sweeps/iip2_spread.csv read as before. With the records settled 40 ns, on a scratch copy of the tree, the same difference reads 0.19 uV over a floor of 0.61 uV, so the +81.35 dBm recorded before belongs to the tree before the LO buffer and the direct LO switches, whose LO at the RF pins read -88.6 dBm against -92.7 dBm now. The model reads +87.52 dBm, at least 5.9 dB under the bound. The mismatch samples come from other draws than before, because the merged netlist makes one draw for each transistor (section The extraction with its fingers merged), and three of the eight (120001, 120003 and 120006) hold no IM2 clear of their own floor.

The 2 mV step now gives +81.29 dBm on the transistors against +96.77 dBm before, and the model +80.93 against +91.36 dBm. The step's IM2 at the IF is the residual of two terms that cancel by about 31 dB (section The quad's IM2 against the 2 mV step), so a small change in either term moves it by many dB, and the step and plain records now carry 9.41 and 7.58 uV of IM2 against 3.91 and 3.60 uV before. The model lies 0.36 dB from the transistors in this run, within the 1 dB of its aim.

## The extraction with its fingers merged

Magic extracts every finger of a transistor as a device of its own, so the flat extraction of the macro holds 721 MOSFETs, and ngspice evaluates each of them at every time point. With C-only extraction the fingers of one transistor share all four nets, so fenmix/merge.py writes them as one instance with `m` equal to the finger count, which multiplies the instance in ngspice, and `mult` equal to it too, which the kit's models use only to divide each mismatch draw by sqrt(l w mult). It merges fingers only where the model, the drain and source (either way round), the gate, the bulk, w, l and nf all agree, and takes the mean of their junction areas and perimeters, each finger turned to the group's drain first, so the totals stay the same. Resistors and capacitors are kept as they are. The macro's 721 MOSFETs become 85 instances. `make build/merged/fenmix.spice` takes Magic's netlist from `signoff extract signoff/fenmix_macro.toml fenmix` and merges it, and signoff/fenmix.toml names the result as the macro's `extracted` netlist. Sign-off then matches it against the layout before every run and refuses one that is not an extraction of the drawn cell. It refused a stale copy in the first run of the buffer-enable fault, whose build did not yet write the merged netlist of the patched layout, so the fault's build now names that target too. signoff/fenmix_macro.toml and the leaves' configurations keep Magic's own netlists.

The merged netlist gives the same waveforms. The gain testbench at tt (the run folder of `signoff sim signoff/fenmix.toml gain --corner tt`, once with Magic's netlist and once merged) accepted 8,761 time points in both runs, and the differential IF differed by at most 0.11 uV in a record of 28 mV rms, while the run took 9.5 s instead of 131 s. tests/test_merge.py compares the drain current and the 1 GHz admittance of a few fingers with their merged instance in ngspice. For mismatch, 60 fixed seeds of two 16-finger nfet_01v8 of 2 / 0.15 um at 0.7 V gave a current difference of 6.10% sigma as fingers and 6.09% merged.

`signoff run -j 6 signoff/fenmix.toml` on this tree, beside up to two other simulations on the machine, took 1,246 s of wall time and 76.6 core-minutes of CPU time (`time`), the spec check 712 s and the faults check 532 s. Its row figures equal those of the clean-clone run of 0223856 within 1e-5 of each value, but for these:

| Row | Magic's netlist | Merged |
| --- | --- | --- |
| iip3 at tt (dBm) | +6.974 | +6.977 |
| lobuf_iip3 at slow (dBm) | +6.098 | +6.040 |
| if_offset, 3 sigma of 30 samples, tt / slow (mV) | 5.48 / 5.62 | 7.79 / 8.02 |

The buffered two-tone moves by 0.06 dB, within the tolerance of the two-tone testbench (section Simulation accuracy of the two-tone testbench). The offset's samples change because the merged netlist makes one mismatch draw for each instance where Magic's made one for each finger, so the same seeds give other samples. The 30 samples gave a sigma of 2.63 mV at tt against 1.82 mV before, and two further draws of 30 (`signoff sim signoff/fenmix.toml offset --corner tt --samples 30 --seed 2`, and `--seed 3`) gave 1.81 and 2.11 mV. A sigma from 30 samples has a standard error of about 13%.

| Testbench | ngspice time, merged (s) | Time points | ms a point | Before (s) |
| --- | --- | --- | --- | --- |
| model, three corners | 2,121 | 1,505,349 | 1.41 | 2,111 |
| model, degeneration_quarter fault | 2,327 | 1,505,349 | 1.55 | 1,747 |
| twotone, three corners | 956 | 480,072 | 1.99 | 9,250 |
| model_modes, tt | 678 | 501,783 | 1.35 | |
| wakeup, three corners | 198 | 54,252 | 3.64 | 1,306 |
| twotone_lobuf, slow | 132 | 100,013 | 1.32 | 1,854 |
| offset, 60 samples | 116 | 30,660 | 3.78 | 1,303 |

The "before" column is the clean-clone run of a05a445. The model testbench's block decks simulate the schematic leaves, which carry `m` already, so only its comparison run changed. These ngspice times are the runs' elapsed times beside other runs (section The CI count budget).

`.ci/run` on a clean clone of 75f19ce (empty HOME, CI=true, 8 cores, with up to six other simulations beside it for part of the run) passed the 529 tests and gave SIGNOFF PASS on fenmix_bias, fenmix_buffer, fenmix_cm, fenmix_core, fenmix_lobuf and fenmix_macro, and SIGNOFF OPEN on signoff/fenmix.toml with only lobuf_lo_peak and lobuf_lo_edge open. It took 2121 s in all, 1837 s of it in the sign-off runs with 6,383 s of CPU time (106 core-minutes, against 328 and 366 for the two clean-clone runs with Magic's netlist and 123 for the linearity tree), and counted 4,438,693 time points against the budget of 5,850,062. signoff/fenmix.toml took 910 s for its spec check and 924 s for its faults check, whose three reruns of the model testbench for the degeneration fault took 1,413 s of ngspice time. At 106 core-minutes a 2-core machine of this kind needs under an hour for the sign-off runs. A second `.ci/run` on a clean clone of 42a8f25 (the sweeps run again, the point testbenches' settling, the IIP2 bound), alone on the machine, passed 531 tests with the same verdicts and every row figure of values.csv equal to the first run's. It took 2279 s in all, 1991 s of it in the sign-off runs with 6,991 s of CPU time (116 core-minutes), signoff/fenmix.toml 1024 s for its spec check and 965 s for its faults check, and it counted the same 4,438,693 time points. That run reported an error under the edge and peak rows, whose out_of_reach lists then held words instead of the paths of records; they now name the records in doc/attempts. The leaves' and the macro's own configurations keep Magic's netlists, so a time point of fenmix_macro's gain testbench costs 14.65 times the run's average against 1.19 for the merged two-tone.

### The clean-clone run on the AMD EPYC host

`.ci/run` on a clean clone of 5f065c2 (empty HOME, CI=true, 8 cores of an AMD EPYC guest under KVM, lscpu, alone on the machine) passed the 531 tests and gave SIGNOFF PASS on fenmix_bias, fenmix_buffer, fenmix_cm, fenmix_core, fenmix_lobuf and fenmix_macro, and SIGNOFF OPEN on signoff/fenmix.toml with only lobuf_lo_peak and lobuf_lo_edge open, both recorded as out of reach. Every row figure of its values.csv equals that of the clean-clone run of 75f19ce, and `make datasheet` on its sign-off runs wrote doc/datasheet.md and its plots unchanged. The tree differs from 42a8f25 only in the finger merge's number reader, the IIP2 spread's bound column and documents, and no testbench that a row reads.

It took 1011 s in all, 832 s of it in the sign-off runs with 3,136 s of CPU time (52 core-minutes), and counted the same 4,438,693 time points against the budget of 5,850,062. signoff/fenmix.toml took 458 s for its spec check and 374 s for its faults check. The same testbenches took 116 core-minutes on the Intel Xeon guest at 2.0 GHz, so this host runs them about 2.2 times as fast, and CI here is well inside its 30 minutes on 8 cores while on that host it is not (signoff/pending keeps the aim with both figures). The ngspice time of each testbench in this run (scripts/ci_count.py):

| Testbench | Runs | Time points | ngspice time (s) | s a point against the run's mean |
| --- | --- | --- | --- | --- |
| model, three corners | 39 | 1,505,349 | 855.6 | 0.85 |
| model, degeneration_quarter fault | 39 | 1,505,349 | 555.7 | 0.56 |
| model_modes, tt | 13 | 501,783 | 245.4 | 0.74 |
| twotone, three corners | 3 | 480,072 | 428.3 | 1.34 |
| twotone_lobuf, slow | 1 | 100,013 | 86.5 | 1.30 |
| wakeup, three corners | 3 | 54,252 | 74.3 | 2.06 |
| offset, 60 samples | 60 | 30,660 | 80.6 | 3.95 |
| fenmix_macro gain, Magic's netlist | 3 | 26,283 | 242.3 | 13.87 |
| fenmix_core gain, Magic's netlist | 3 | 26,283 | 108.3 | 6.20 |

A time point costs 0.56 to 3.95 times the run's mean in the testbenches of signoff/fenmix.toml and 1.75 to 13.87 times in the leaves' and the macro's own configurations, so the count still does not follow each testbench's CPU time within 20% (signoff/pending, ci_count_tracking_aim).

## The CI count budget

CI gates the sign-off runs on the accepted transient time points of their ngspice runs, because the CPU time that `.ci/run` prints follows the host: one tree read 76 core-minutes on one 8-core host and 123 on another. The count depends on the netlists, the decks and the ngspice build, and not on how fast the host runs them. Every deck in benches/ and model/ and every deck that a command testbench writes (fenmix/headroom.py, fenmix/iip2.py, fenmix/blocks.py, and model/ through fenmix/spread.py and fenmix/modelbench.py) runs `rusage accept totalcputime` at the end of its control block and before every `reset`, because a reset loads the circuit again and clears the count. ngspice then prints two lines:

```
Accepted timepoints = 70011
Total elapsed time (seconds) = 593.462
```

A run with no transient (the mismatch decks' DC sweeps and the noise decks' operating point and .noise) prints a count of 0, so every ngspice run of the sign-off runs prints at least one count. Sign-off judges lines of the form name = number, and it ignored both of these lines, whose names hold spaces: `signoff sim signoff/fenmix.toml supply --corner tt --out build/sim/count_supply` on the linearity tree (below) printed the same figures as before (idd_on_ma 4.4262, idd_off_ua 0.24947, if_off_mv 0.14928, vox_quad_v 0.55089) and met the same four rows, and neither line came out among its figures or in spec/values.csv. The same command could not run on this tree while its macro was drawn without LOBP, LOBN and LOBUF, so the first run of these decks here with the count lines is the clean-clone CI run named in the README.

scripts/ci_count.py reads every ngspice log under build/signoff after the sign-off runs. A log is the NAME.log beside each deck NAME.sp: sign-off's run.log beside run.sp in CONFIG/spec/BENCH/CORNER (CORNER_sample_N for a mismatch sample) and in CONFIG/faults/FAULT/run/spec/BENCH/CORNER, and the logs that fenmix/spice.py writes beside the decks of the command testbenches, in the run folder (headroom.sp, iip2.sp) and in the model testbench's blocks/, compare/, mismatch/ and noise/. It sums the counts of each log and prints a row for each testbench (`--by corner` and `--by deck` split them further), then the line `ci_count: sum N accepted time points in M ngspice runs`. It exits with 1, and gives no sum, when any of these holds:

- a deck has no log beside it, or a log that holds ngspice's own lines has no deck
- a log holds no count, or a count that is not a whole number
- a log holds fewer or more counts than its deck loads the circuit (once, and once more for each `reset`)
- a deck that runs a transient counts 0, or a deck that runs none counts more
- a log holds no ngspice time beside its count
- a configuration's folder holds no ngspice run, or is missing

`.ci/run` passes it the names of the configurations that it ran, prints the sum beside the budget and fails when the sum passes the budget or the script fails. It still prints the CPU time of the sign-off runs from `times`, which gates nothing now.

Note that ngspice 45 on this machine measures its time as elapsed time, not CPU time, although the keyword is totalcputime. A small test deck pinned to one core beside a busy loop read 14.95 s of transient analysis time where its process took 7.48 s of CPU time in 14.98 s, and alone it read 6.71 s against 6.71 s of CPU time. On a machine with free cores the two agree: the 79 command-testbench runs of the measurement below printed 1,799.9 s of ngspice time against 1,798.5 s of CPU time, which fenmix/spice.py prints for each run from wait4.

### The measurement

The budget is 1.6 times the count of the linearity tree (commit 77f1bc1). On the slowest 8-core host measured, an Intel Xeon guest at 2.0 GHz, CI of that tree took 1608 s on 8 cores with 123 core-minutes of sign-off CPU time, and 3956 s on 2 cores of the same host with 120. CI has 120 minutes on a 2-core machine, so the sign-off runs must stay under about 1.6 times that tree's work. Its count was taken on a clean clone (`git clone /work/main /work/linearity-count`, `git checkout 77f1bc1`) with the count lines of its decks and command testbenches and scripts/ci_count.py as an uncommitted change, built with `make venv all`. `make lock` also copied three limits files from the shared lock that the tree's configurations do not include. Its five configurations were then run as its `.ci/run` runs them, but with at most 2 simulations at once, on a machine shared with other workers (load average 1.2 to 5.9, with up to 7 ngspice runs on the machine in all):

```
nice -n 10 signoff run -j 1 signoff/fenmix.toml
nice -n 10 signoff run -j 2 signoff/fenmix_core.toml
nice -n 10 signoff run -j 2 signoff/fenmix_bias.toml
nice -n 10 signoff run -j 2 signoff/fenmix_buffer.toml
nice -n 10 signoff run -j 2 signoff/fenmix_cm.toml
.venv/bin/python scripts/ci_count.py fenmix fenmix_core fenmix_bias fenmix_buffer fenmix_cm
```

The model testbench runs its comparison beside its block decks, so signoff/fenmix.toml with `-j 1` had two simulations at times. The host showed 8 cores (`nproc`) and the model name Intel(R) Xeon(R) Processor @ 2.00GHz (`lscpu`). Every configuration gave SIGNOFF PASS, and the runs took 7220 s of wall time (7037 s of it in signoff/fenmix.toml). The script read 163 ngspice runs:

| Figure | Value |
| --- | --- |
| accepted time points of the linearity tree | 3,656,289 |
| ngspice time of those runs | 7,594 s (127 core-minutes) |
| budget in .ci/run, 1.6 times the count | 5,850,062 |

This tree was measured the same way after it. Its configurations signoff/fenmix.toml and signoff/fenmix_macro.toml stopped before any simulation, because the drawn macro does not carry the LOBP, LOBN and LOBUF pins yet, so the script refused their folders. The four leaves gave SIGNOFF PASS with 105,132 time points in 12 runs (225 s), equal to the leaves of the linearity tree, whose gain testbench is the same deck.

The figures here come from this machine's runs.

### Count against ngspice time

The table splits the linearity tree's run by testbench and corner, and the model testbench by deck. The last column is each group's ngspice seconds per time point over the whole run's (7,594 s over 3,656,289 points, 2.08 ms).

| Testbench | Runs | Time points | ngspice time (s) | Share of the points (%) | Share of the time (%) | Seconds per point, relative |
| --- | --- | --- | --- | --- | --- | --- |
| twotone, tt | 1 | 140,022 | 1,554.9 | 3.8 | 20.5 | 5.35 |
| twotone, slow | 1 | 140,022 | 1,183.6 | 3.8 | 15.6 | 4.07 |
| twotone, fast | 1 | 140,022 | 1,428.6 | 3.8 | 18.8 | 4.91 |
| wakeup, every corner | 3 | 54,090 | 666.2 | 1.5 | 8.8 | 5.93 |
| headroom, slow | 1 | 17,511 | 206.2 | 0.5 | 2.7 | 5.67 |
| offset, 30 samples at tt and 30 at slow | 60 | 30,660 | 539.8 | 0.8 | 7.1 | 8.48 |
| supply, every corner | 3 | 9,066 | 123.9 | 0.2 | 1.6 | 6.58 |
| supply, buffer_header_enable fault | 3 | 9,066 | 70.6 | 0.2 | 0.9 | 3.75 |
| model, core block deck | 3 | 1,050,120 | 422.5 | 28.7 | 5.6 | 0.19 |
| model, buffer block deck | 3 | 360,048 | 57.2 | 9.8 | 0.8 | 0.08 |
| model, load two-tone deck | 3 | 72,024 | 16.6 | 2.0 | 0.2 | 0.11 |
| model, load deck | 3 | 624 | 1.5 | 0.0 | 0.0 | 1.19 |
| model, comparison run | 3 | 22,533 | 200.8 | 0.6 | 2.6 | 4.29 |
| model, mismatch and noise decks | 24 | 0 | 20.4 | 0.0 | 0.3 | |
| model, degeneration_quarter fault, every deck | 39 | 1,505,349 | 874.7 | 41.2 | 11.5 | 0.28 |
| gain, fenmix_core | 3 | 26,283 | 120.4 | 0.7 | 1.6 | 2.21 |
| gain, fenmix_bias, fenmix_buffer and fenmix_cm | 9 | 78,849 | 106.5 | 2.2 | 1.4 | 0.65 |

The count follows the ngspice time within about 20% only between runs of one deck on one netlist: the two-tone corners lie within 15% of their mean, the wake-up corners within 2%, and the three corners of each leaf's gain testbench within 23%. Between testbenches it does not. A time point costs 0.08 to 8.5 times the run's average, and every group but the load deck strays by more than 20%:

- The model's block decks simulate the schematic leaves with the wiring lumped by net (the core's schematic holds 23 devices against 288 in its extraction), so their points are cheap (0.08 to 0.28). With the fault's reruns they make 81% of the count and 15% of the time.
- The two-tone, wake-up, headroom and comparison runs simulate the whole mixer with every leaf extracted (579 MOSFETs and their wiring), so their points cost 4 to 6 times the average. The headroom run also saves three vectors of every device.
- The offset samples (511 points each), the supply runs (1,511 points a load, with the default solver and not KLU) and the mismatch and noise decks (no transient at all) are short, so the netlist, the kit's models and the operating point, which the count does not see, take much of their time.
- The gain testbench of fenmix_core simulates the extracted core and the other leaves' gain testbenches a single small extracted leaf, so the same 8,761 points a run cost 2.2 and 0.65 times the average.
- The supply reruns of the buffer_header_enable fault took 57% of the time of the supply testbench for the same points on a netlist of the same size. These runs do not show why.

So the budget bounds the sum of the points, not the CPU time. Because 81% of the linearity tree's points are the model's cheap block-deck points, a tree can stay under the budget while its CPU time rises far more than 1.6 times: 0.6 times 3,656,289 points more at the two-tone's cost of 9.9 ms a point would add about 21,800 s to the 7,594 s, about 3.9 times. The same points added to the model's block decks at their cost of 0.38 ms would add about 11%.

### What was not measured

- No other host: the count depends on the netlists, the decks and the ngspice build, but no run here shows that another host gives the same sum.
- No whole `.ci/run`, and no run on 2 cores.
- The configurations signoff/fenmix.toml and signoff/fenmix_macro.toml of this tree before the macro carried the LO buffer's pins; the whole tree's sum is the one that the clean-clone CI run named in the README prints.
- The IIP2 testbench (twotone_iip2) and the datasheet sweeps, which print the count too but are not part of the sign-off runs.
- No count weighted by the size of the circuit, and no budget for each testbench, both of which the table suggests.

### The options' runs counted

The runs that the two options add to one CI run are counted here from the per-run counts of the table above (a one-tone gain run about 8,800 time points, a two-tone record 70,000, a wake-up run 18,000, a headroom run 17,500, a supply run 3,000 a transient, the model testbench's block decks about 480,000 and its comparison run 7,500):

| Runs | Option | Count, about |
| --- | --- | --- |
| gain_lobuf at three corners in signoff/fenmix.toml and again in signoff/fenmix_lobuf.toml | LO buffer | 53,000 |
| twotone_lobuf at slow, one record after 100 ns of settling | LO buffer | 100,000 |
| supply_lobuf at tt and fast, wakeup_lobuf and headroom_lobuf at slow | LO buffer | 48,000 |
| model_modes at tt, the buffered mode | LO buffer | 490,000 |
| the half-strength driver fault, gain_lobuf at three corners | LO buffer, once entered | 26,000 |
| gain_wide at three corners, twotone_wide at slow, supply_wide at tt and fast, droop_wide at tt, the stuck-switch fault | wide IF | about 130,000 |
| the wide mode's figures in model_modes | wide IF | about 490,000 |

The two options add about 1.3 million time points to the linearity tree's 3.66 million and the macro's own few tens of thousands, about 5.0 million against the budget of 5.85 million. The model testbench's block decks are most of it, and their time points cost about a fifth of the average, so the CPU time rises less than the count.
