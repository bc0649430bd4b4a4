# Block deck test inputs

The block fits of fenmix.blocks read two kinds of input: the cell netlist that sign-off hands the model testbench, and the wrdata records of the block decks. Each file below is small and carries at most one fault, which the tests expect to be refused with a message that names it.

| File | Content |
| --- | --- |
| blocks_cells.spice | An extracted-style fenmix_core with ten wiring capacitors between named nets, two on the load's inner links (net_...), one continued on a second line, and a schematic fenmix_gm. The tests know the total on every net. |
| blocks_unknown_net.spice | As blocks_cells.spice, with one capacitor ending on a net that no block deck holds (a_n120_340#). |
| blocks_garbled_capacitor.spice | As blocks_cells.spice, with one capacitor value that is no number (7.5x-14). |
| blocks_no_source.spice | As blocks_cells.spice, with the N pair source of fenmix_gm renamed, so that SN cannot be brought out. |
| blocks_truncated.dat | A buffer record (time vout vif at 1 ns from 20 ns) that stops inside row 61, with no line end. |
| blocks_garbled.dat | The same record with a letter in two values of row 45. |
| blocks_short.dat | The same record ending cleanly at 95 ns, short of the 100 ns window. |

Good records are not kept here. The tests write them at run time from phasors of known answer.
