# edge_charge, attempt 1

Change: the N10 pair conducts only through source switches driven by sw_cath or test_conn, and the PR10 pair and trim units only through rail switches driven by the anodic or test_conn shifter outputs, so K and S no longer fall to the rails in the pre-enable clock.

Run: settling bench, tt, schematic (design notes, "Outputs pulled to the rails during the pre-enable clock").

Result: 0.0001% (cathodic) and -0.038% (anodic) of a 100 us phase, from 0.12% and 0.18%. Not met.
