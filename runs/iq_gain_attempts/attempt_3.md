# iq_gain_sigma, attempt 3

Random I/Q gain error at the IF, sigma of 30 fixed seeds at tt, against the project's 0.10 %.

| result | figure | run |
|---|---|---|
| 0.321 % to 0.205 % | 0.205 % | signoff sim signoff/daeweavercal.toml iq_gain --corner tt --samples 30, commit 2830381; the same figure in .ci/run on a clean clone of commit 4ffe43c (run H) |

Change: The rfmix I and Q cells share their gate-bias and PMOS reference nodes, the rfmix tail is 912/2 um with 0.15 V of res_high_po degeneration, the quad 40 um.

The row stayed unmet after this attempt. This record was written from the run's printed figure; the
per-seed values of attempts 1 to 3 were not kept.
