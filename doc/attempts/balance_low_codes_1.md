# balance_low_codes, attempt 1

Change: PR1's keep-alive sink off while feed_en is high, so the keep-alive reaches the source once, at the same ratio as the sink, and one search at code 31.

Run: trim_low bench, tt, 8 mismatch samples, extracted core, commit 2e6b226.

Result: 4.88% at sample 6, samples from -1.02% to +4.88%. With no mismatch, 0.77% at code 1, 0.71% at 2, 0.61% at 5 and 0.54% at 10. Not met.
