# iq_gain_sigma, attempt 1

Random I/Q gain error at the IF, sigma of 30 fixed seeds at tt, against the project's 0.10 %.

| result | figure | run |
|---|---|---|
| 2.38 % to 0.603 % | 0.603 % | .ci/run on a clean clone of commit ac0d509 (run F), signoff run signoff/daeweavercal.toml, iq_gain at tt over 30 seeds |

Change: One shared rfmix tail reference, degenerated bleed and string mirrors, ifmix tails of 300/1.5 um and delay-cell signal pairs at four times their area, each matched device its own instance.

The row stayed unmet after this attempt. This record was written from the run's printed figure; the
per-seed values of attempts 1 to 3 were not kept.
