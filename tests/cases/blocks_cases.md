# Block deck test inputs

The block fits of fenmix.blocks read two kinds of input: the cell netlist that sign-off hands the model testbench, and the wrdata records of the block decks. Each file below is small and carries at most one fault, which the tests expect to be refused with a message that names it.

| File | Content |
| --- | --- |
| blocks_cells.spice | A flat fenmix as Magic writes the drawn macro, with 27 wiring capacitors between named nets, the LO coupling caps on the plates behind the direct LO switches, and a schematic fenmix_gm. Top-level nets are lowercase (rfp_g, outp), ports as in the port line, and each block's inner nets carry its instance (xcore_dp, xcm_lo_cm). Two capacitors lie on the load's inner links (net_...), two are continued on a second line, two join nets that both fenmix_cm and the core hold, and three join nets of two blocks (xcm_lo_cm to xcore_dp, xbias_pg to outp, RFN to IFN). The tests know the block of every capacitor and the total on every net. |
| blocks_schematics | Cut-down schematics of fenmix_bias, fenmix_cm, fenmix_buffer and fenmix_lobuf, which name the inner nets of blocks_cells.spice. |
| blocks_schematic_macro.spice | fenmix as its schematic, the top level's five block instances with IFW, as signoff sim --schematic hands it over, beside the schematic fenmix_gm. It holds no wiring and no coupling. |
| blocks_unknown_net.spice | As blocks_cells.spice, with one capacitor ending on a net that no block holds (a_n120_340#). |
| blocks_garbled_capacitor.spice | As blocks_cells.spice, with one capacitor value that is no number (7.5x-14). |
| blocks_no_source.spice | As blocks_cells.spice, with the N pair source of fenmix_gm renamed, so that SN cannot be brought out. |
| blocks_truncated.dat | A buffer record (time vout vif at 1 ns from 20 ns) that stops inside row 61, with no line end. |
| blocks_garbled.dat | The same record with a letter in two values of row 45. |
| blocks_short.dat | The same record ending cleanly at 95 ns, short of the 100 ns window. |

Good records are not kept here. The tests write them at run time from phasors of known answer.

The coupling sum of fenmix.coupling reads three more flat macros and the cm block alone. coupling_macro.spice holds eight RF-to-LO capacitors of known sum on the pins, the LOP plate behind its direct LO switch, the gates, a pair source and a coil pin, beside four capacitors that join no RF net to an LO net. coupling_swapped.spice is the same macro with every LO net swapped, P for N, so its sum has the opposite sign. coupling_missing.spice lacks LON_G, so its sum is refused. coupling_cm.spice is a cut-down fenmix_cm whose four RF couplings to the switched plates cancel, beside one on the gates, one on a pin and two that join no RF net to an LO net.
