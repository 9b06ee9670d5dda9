# Crossing runs

This file is written by scripts/crossings.tcl (`make crossings`) from its own runs of signoff sim on crossings/hembi_crossings.toml, at commit 930f28e. Each bench ran once at each crossing, on the schematic. The offset bench ran three mismatch samples, so its sigma says only that the latch decides inside the bisection bounds there. Every locked limit applies here as at the corners.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold_passives_low | ss | 1.62 | 0 | res and cap low |
| ff_hot_low_supply | ff | 1.62 | 70 | typical |
| ff_hot_passives_high | ff | 1.98 | 70 | res and cap high |

| Bench | Crossing | Row | Figure | Unit |
| --- | --- | --- | --- | --- |
| access | ss_cold_passives_low | read_access | 4.651 | ns |
| access | ss_cold_passives_low | read_access_fast | 4.651 | ns |
| access | ss_cold_passives_low | body_bias | 0.219974 | V |
| access | ss_cold_passives_low | body_junction | 1.29519e-07 | % |
| access | ss_cold_passives_low | sense_signal | 219.305 | mV |
| access | ss_cold_passives_low | latch_restore | 0.999965 |  |
| access | ss_cold_passives_low | bitline_match | 7.7746 | mV |
| access | ss_cold_passives_low | vclamp_disturbance | 201.633 | mV |
| access | ss_cold_passives_low | latch_decided | 0.999917 |  |
| access | ss_cold_passives_low | latch_reset_order | 1.305 | ns |
| access | ss_cold_passives_low | unselected_wordline_read | 0.000876006 | V |
| access | ff_hot_low_supply | read_access | 3.61 | ns |
| access | ff_hot_low_supply | read_access_fast | 3.61 | ns |
| access | ff_hot_low_supply | body_bias | 0.254379 | V |
| access | ff_hot_low_supply | body_junction | 4.23086e-05 | % |
| access | ff_hot_low_supply | sense_signal | 244.774 | mV |
| access | ff_hot_low_supply | latch_restore | 1.00002 |  |
| access | ff_hot_low_supply | bitline_match | 3.3702 | mV |
| access | ff_hot_low_supply | vclamp_disturbance | 234.273 | mV |
| access | ff_hot_low_supply | latch_decided | 0.999761 |  |
| access | ff_hot_low_supply | latch_reset_order | 0.994 | ns |
| access | ff_hot_low_supply | unselected_wordline_read | 0.00133289 | V |
| access | ff_hot_passives_high | read_access | 2.564 | ns |
| access | ff_hot_passives_high | read_access_fast | 2.564 | ns |
| access | ff_hot_passives_high | body_bias | 0.336212 | V |
| access | ff_hot_passives_high | body_junction | 0.000212396 | % |
| access | ff_hot_passives_high | sense_signal | 232.763 | mV |
| access | ff_hot_passives_high | latch_restore | 0.999991 |  |
| access | ff_hot_passives_high | bitline_match | 8.5724 | mV |
| access | ff_hot_passives_high | vclamp_disturbance | 240.79 | mV |
| access | ff_hot_passives_high | latch_decided | 0.999761 |  |
| access | ff_hot_passives_high | latch_reset_order | 0.663 | ns |
| access | ff_hot_passives_high | unselected_wordline_read | 0.0017553 | V |
| refstart | ss_cold_passives_low | reference_startup | 17.5151 | ns |
| refstart | ss_cold_passives_low | reference_current | 2.38485 | uA |
| refstart | ff_hot_low_supply | reference_startup | 13.8562 | ns |
| refstart | ff_hot_low_supply | reference_current | 2.00662 | uA |
| refstart | ff_hot_passives_high | reference_startup | 8.772 | ns |
| refstart | ff_hot_passives_high | reference_current | 1.79544 | uA |
| offset | ss_cold_passives_low | sa_offset | 3.8822177403300464 | mV |
| offset | ff_hot_low_supply | sa_offset | 4.5069390943299865 | mV |
| offset | ff_hot_passives_high | sa_offset | 7.036456405748564 | mV |

Runs that ended in an error or with an unmet row: access at ss_cold_passives_low, access at ff_hot_low_supply, access at ff_hot_passives_high.
