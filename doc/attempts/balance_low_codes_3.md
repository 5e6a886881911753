# balance_low_codes, attempt 3

Change: N1, N2 and the source array's units at 4 and at 16 times their area, search at code 31.

Run: model study, `make montecarlo` (simtrode/low_codes.py), block figures of the model bench at tt without mismatch, extracted core, commit 4cac0a5, 1,000 draws.

Result: 0.86% and 0.59% sigma, 48% and 60% of the draws within 0.6%, and +0.57% at code 1 with no mismatch in both, since the drift of the ratio with code is not mismatch. Not met.
