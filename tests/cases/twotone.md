# Malformed two-tone records

These records are written in the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` (columns `time vif vrf`, eight significant digits). Each one is built from the same 100 ns record at a 250 ps step and carries exactly one fault, which `fenmix.tones.read_record` must refuse with a `RecordError` that names the file.

| File | Fault |
| --- | --- |
| twotone_truncated.dat | The file stops inside row 301, with no line end. |
| twotone_short_span.dat | The file stops cleanly after 75 ns, which is not a whole number of 50 ns periods. |
| twotone_non_numeric.dat | One vif value on line 125 holds a letter. |
| twotone_wrong_columns.dat | Line 202 has lost its vrf column. |
| twotone_nonuniform.dat | The time step alternates between 200 and 300 ps, as in a record written without `linearize`. |
| twotone_wrong_header.dat | The header names the columns `time vrf vif`, so the IF and RF columns would be swapped. |

Good records are not kept here. The tests write them at run time into their own temporary folders.
