# Hand-made sign-off outputs for the datasheet

The folder datasheet holds a small tree in the layout of `build/signoff` and `doc/sweeps`, written by hand for the datasheet generator's tests. Its figures are plausible but come from no run, and every spec item of its reports reads "hand-made". The fenmix report and values hold the rows of both options, the buffered LO and the wide IF.

| Path | Content |
| --- | --- |
| signoff/NAME/report.json, signoff/NAME/spec/values.csv | the verdict, spec items and row figures of each configuration, and the area and wiring of each leaf and of the macro (fenmix_macro) |
| signoff/fenmix/spec/model/CORNER/model.json | the model testbench's record at each corner, at tt with the transconductor's y1 at both tones, 0.08 dB apart |
| signoff/fenmix/spec/supply/CORNER/run.log | the supply testbench's printed figures, among them the IF common mode |
| signoff/fenmix/spec/twotone/CORNER/post.log | the two-tone post script's progress lines and figures, with an LO at the RF pins of -48.40, -47.90 and -49.10 dBm at tt, slow and fast, near the -48.26 dBm that `signoff sim signoff/fenmix.toml twotone --corner tt` gave with every leaf extracted |
| signoff/fenmix_view/spec/BENCH/CORNER/command.log | the view testbench's progress lines and printed figures of each part, the view's, the macro's and their difference, with gain differences of +0.044, +0.075 and +0.028 dB at tt, slow and fast, an IIP3 difference of -0.04 dB and a wide gain difference of -0.015 dB at tt, and the same differences in spec/values.csv |
| fenmix_view.lib | one card of the behavioural view at each corner in the layout that view/parameters.py writes, with plausible values, without g_ref_off and v_logic, and a Runs line in its header that says it is hand-made |
| sweeps/NAME.csv | one small record of each datasheet sweep |
| sweeps/if_response.csv | both IF modes in its mode column, on the macro's schematic as the committed record, with the wide mode's model lines within 3 dB to their end at 300 MHz (beyond 300) and one failed default point at fast |
| sweeps/wide_mode.csv | the wide mode's two-tone at every corner and its one-tone gain at tt with LOBUF high, every aim met |
| fenmix.lef | a 200 x 120 um macro in the layout of Magic's `lef write`, with every port of spice/fenmix.spice on the edge on met1 to met5, each supply strap running into a corner (VDD in two rectangles), IFP drawn as a polygon, IFN with a rectangle inside the outline and IFW on met3 2 um right of EN |

The two-tone base record at tt is not kept here. The tests write it at run time into their own copy of the tree.
