# Sign-off folders for the time point count

Each folder stands in for build/signoff after the sign-off runs, cut down to the decks and logs that scripts/ci_count.py reads. A deck keeps only its title line and control block, and a log only the lines that ngspice prints around the count (`rusage accept totalcputime`).

| Folder | Content |
| --- | --- |
| normal | Five ngspice runs of known sum, 12,892 time points and 204.2 s: the supply testbench at tt with two circuit loads (a reset between them), one offset sample (tt_sample_1), a model noise deck with no transient that counts 0, the gain testbench of fenmix_core at slow, and the supply rerun of the buffer_header_enable fault at fast. The model's command.log beside them is no ngspice log and is not counted. |
| no_count | One two-tone run whose deck runs a transient and whose log holds no count. |
| garbled | One two-tone run whose count reads 70x12. |
| no_logs | A configuration folder with a report and an extraction log, and no ngspice run. |

The tests copy the normal folder to make the other faults: a count missing after a reset, a transient that counts nothing, a count without ngspice's time, a deck without its log and a log without its deck.
