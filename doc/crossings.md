# Crossing runs

This file is written by scripts/crossings.tcl (`make crossings`) from its own runs of signoff sim on crossings/hembi_crossings.toml, at commit 2c37c22. Each bench ran once at each crossing, on the schematic. The offset bench ran three mismatch samples, so its sigma says only that the latch decides inside the bisection bounds there. Every locked limit applies here as at the corners.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold_passives_low | ss | 1.62 | 0 | res and cap low |
| ff_hot_low_supply | ff | 1.62 | 70 | typical |
| ff_hot_passives_high | ff | 1.98 | 70 | res and cap high |

| Bench | Crossing | Row | Figure | Unit |
| --- | --- | --- | --- | --- |
| access | ss_cold_passives_low | read_access | 5.427 | ns |
| access | ss_cold_passives_low | read_access_fast | 5.427 | ns |
| access | ss_cold_passives_low | body_bias | 0.2463 | V |
| access | ss_cold_passives_low | body_junction | 5.53715e-08 | % |
| access | ss_cold_passives_low | sense_signal | 103.963 | mV |
| access | ss_cold_passives_low | latch_restore | 0.948151 |  |
| access | ss_cold_passives_low | bitline_match | 6.2907 | mV |
| access | ss_cold_passives_low | vclamp_disturbance | 235.249 | mV |
| access | ff_hot_low_supply | read_access | 4.683 | ns |
| access | ff_hot_low_supply | read_access_fast | 4.683 | ns |
| access | ff_hot_low_supply | body_bias | 0.272033 | V |
| access | ff_hot_low_supply | body_junction | 1.19772e-05 | % |
| access | ff_hot_low_supply | sense_signal | 162.727 | mV |
| access | ff_hot_low_supply | latch_restore | 0.949509 |  |
| access | ff_hot_low_supply | bitline_match | 7.6473 | mV |
| access | ff_hot_low_supply | vclamp_disturbance | 264.984 | mV |
| access | ff_hot_passives_high | read_access | 3.291 | ns |
| access | ff_hot_passives_high | read_access_fast | 3.291 | ns |
| access | ff_hot_passives_high | body_bias | 0.350954 | V |
| access | ff_hot_passives_high | body_junction | 5.31742e-05 | % |
| access | ff_hot_passives_high | sense_signal | 189.842 | mV |
| access | ff_hot_passives_high | latch_restore | 0.958229 |  |
| access | ff_hot_passives_high | bitline_match | 15.4405 | mV |
| access | ff_hot_passives_high | vclamp_disturbance | 255.75 | mV |
| refstart | ss_cold_passives_low | reference_startup | 26.8886 | ns |
| refstart | ss_cold_passives_low | reference_current | 2.38486 | uA |
| refstart | ff_hot_low_supply | reference_startup | 21.416 | ns |
| refstart | ff_hot_low_supply | reference_current | 2.00801 | uA |
| refstart | ff_hot_passives_high | reference_startup | 12.9228 | ns |
| refstart | ff_hot_passives_high | reference_current | 1.79721 | uA |
| offset | ss_cold_passives_low | sa_offset | 6.376349122015931 | mV |
| offset | ff_hot_low_supply | sa_offset | 5.115866862109816 | mV |
| offset | ff_hot_passives_high | sa_offset | 5.029205330202112 | mV |

Runs that ended in an error or with an unmet row: access at ss_cold_passives_low, access at ff_hot_low_supply, access at ff_hot_passives_high.
