# Hand-made sign-off outputs for the datasheet

The folder datasheet holds a small tree in the layout of `build/signoff` and `doc/sweeps`, written by hand for the datasheet generator's tests. Its figures are plausible but come from no run, and every spec item of its reports reads "hand-made". The fenmix report and values hold the rows of both options, the buffered LO and the wide IF.

| Path | Content |
| --- | --- |
| signoff/NAME/report.json, signoff/NAME/spec/values.csv | the verdict, spec items and row figures of each configuration, and the area and wiring of each leaf and of the macro (fenmix_macro) |
| signoff/fenmix/spec/model/CORNER/model.json | the model testbench's record at each corner |
| signoff/fenmix/spec/supply/CORNER/run.log | the supply testbench's printed figures, among them the IF common mode |
| signoff/fenmix/spec/twotone/CORNER/post.log | the two-tone post script's progress lines and figures, with an LO at the RF pins of -48.40, -47.90 and -49.10 dBm at tt, slow and fast, near the -48.26 dBm that `signoff sim signoff/fenmix.toml twotone --corner tt` gave with every leaf extracted |
| sweeps/NAME.csv | one small record of each datasheet sweep |
| sweeps/if_response.csv | both IF modes in its mode column, on the macro's schematic as the committed record, with the wide mode's model lines within 3 dB to their end at 300 MHz (beyond 300) and one failed default point at fast |
| sweeps/wide_mode.csv | the wide mode's two-tone at every corner and its one-tone gain at tt with LOBUF high, every aim met |
| fenmix.lef | a 200 x 120 um macro in the layout of Magic's `lef write`, with every port of spice/fenmix.spice on the edge on met1 to met5, each supply strap running into a corner (VDD in two rectangles), IFP drawn as a polygon, IFN with a rectangle inside the outline and IFW on met3 2 um right of EN |

The two-tone base record at tt is not kept here. The tests write it at run time into their own copy of the tree.
