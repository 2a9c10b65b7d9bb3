# iq_gain_sigma, attempt 2

Random I/Q gain error at the IF, sigma of 30 fixed seeds at tt, against the project's 0.10 %.

| result | figure | run |
|---|---|---|
| 0.603 % to 0.321 % | 0.321 % | signoff sim signoff/daeweavercal.toml iq_gain --corner tt --samples 30, commit b2a6f09 |

Change: The delay cells' second slow pair AC-coupled from the first, their output loads at 12 times and the ifmix tails (600/3 um from a 40 uA IBIF) and input pairs (24/0.3 um) at 4 times their area.

The row stayed unmet after this attempt. This record was written from the run's printed figure; the
per-seed values of attempts 1 to 3 were not kept.
