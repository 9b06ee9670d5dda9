# Crossing runs

This file is written by scripts/crossings.tcl (`make crossings`) from its own runs of signoff sim on crossings/hembi_crossings.toml, at commit 332517b. Each bench ran once at each crossing, on the schematic. The offset bench ran three mismatch samples, so its sigma says only that the latch decides inside the bisection bounds there. Every locked limit applies here as at the corners.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold_passives_low | ss | 1.62 | 0 | res and cap low |
| ff_hot_low_supply | ff | 1.62 | 70 | typical |
| ff_hot_passives_high | ff | 1.98 | 70 | res and cap high |

| Bench | Crossing | Row | Figure | Unit |
| --- | --- | --- | --- | --- |
| access | ss_cold_passives_low | read_access | 5.524 | ns |
| access | ss_cold_passives_low | read_access_fast | 5.524 | ns |
| access | ss_cold_passives_low | body_bias | 0.217379 | V |
| access | ss_cold_passives_low | body_junction | 2.25523e-07 | % |
| access | ss_cold_passives_low | sense_signal | 341.153 | mV |
| access | ss_cold_passives_low | latch_restore | 0.952071 |  |
| access | ss_cold_passives_low | bitline_match | 5.6453 | mV |
| access | ss_cold_passives_low | vclamp_disturbance | 173.701 | mV |
| access | ss_cold_passives_low | latch_decided | 0.637003 |  |
| access | ss_cold_passives_low | latch_reset_order | 1.522 | ns |
| access | ss_cold_passives_low | unselected_wordline_read | 0.000689022 | V |
| access | ff_hot_low_supply | read_access | 4.509 | ns |
| access | ff_hot_low_supply | read_access_fast | 4.509 | ns |
| access | ff_hot_low_supply | body_bias | 0.25026 | V |
| access | ff_hot_low_supply | body_junction | 9.6966e-05 | % |
| access | ff_hot_low_supply | sense_signal | 378.146 | mV |
| access | ff_hot_low_supply | latch_restore | 0.91728 |  |
| access | ff_hot_low_supply | bitline_match | 10.9216 | mV |
| access | ff_hot_low_supply | vclamp_disturbance | 209.022 | mV |
| access | ff_hot_low_supply | latch_decided | 0.250594 |  |
| access | ff_hot_low_supply | latch_reset_order | 1.382 | ns |
| access | ff_hot_low_supply | unselected_wordline_read | 0.000900477 | V |
| access | ff_hot_passives_high | read_access | 2.648 | ns |
| access | ff_hot_passives_high | read_access_fast | 2.648 | ns |
| access | ff_hot_passives_high | body_bias | 0.331195 | V |
| access | ff_hot_passives_high | body_junction | 0.000417439 | % |
| access | ff_hot_passives_high | sense_signal | 472.228 | mV |
| access | ff_hot_passives_high | latch_restore | 0.987571 |  |
| access | ff_hot_passives_high | bitline_match | 11.021 | mV |
| access | ff_hot_passives_high | vclamp_disturbance | 220.435 | mV |
| access | ff_hot_passives_high | latch_decided | 0.790708 |  |
| access | ff_hot_passives_high | latch_reset_order | 0.834 | ns |
| access | ff_hot_passives_high | unselected_wordline_read | 0.00122338 | V |
| refstart | ss_cold_passives_low | reference_startup | 17.5151 | ns |
| refstart | ss_cold_passives_low | reference_current | 2.38485 | uA |
| refstart | ff_hot_low_supply | reference_startup | 13.8562 | ns |
| refstart | ff_hot_low_supply | reference_current | 2.00662 | uA |
| refstart | ff_hot_passives_high | reference_startup | 8.772 | ns |
| refstart | ff_hot_passives_high | reference_current | 1.79544 | uA |
| offset | ss_cold_passives_low | sa_offset | 7.6055934734465875 | mV |
| offset | ff_hot_low_supply | sa_offset | 6.791634713626266 | mV |
| offset | ff_hot_passives_high | sa_offset | 6.314768569261532 | mV |

Runs that ended in an error or with an unmet row: access at ss_cold_passives_low, access at ff_hot_low_supply, access at ff_hot_passives_high.
