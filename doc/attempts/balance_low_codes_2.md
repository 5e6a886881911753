# balance_low_codes, attempt 2

Change: one search at code 10 in place of code 31.

Run: model study, `make montecarlo` (simtrode/low_codes.py), block figures of the model bench at tt without mismatch, extracted core, commit 4cac0a5, 1,000 draws.

Result: -0.31% at the worst low code with no mismatch, 1.08% sigma, 41% of the draws within 0.6%. Not met.
