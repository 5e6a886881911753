# edge_charge, attempt 3

Change: one rail switch for each trim group of the source array, and 2 pF on the IREF pin in the bench reference.

Run: settling bench at tt, slow and fast, extracted core, commit 2e6b226 (design notes, "Edge charge of the anodic phase").

Result: from -0.0345% to +0.0347% (fast) of a 100 us phase. The cathodic edge gains charge as the pin's capacitance holds the DAC gate, and the anodic edge loses charge as the source pair turns on from its rail switches in about 130 ns. Not met.
