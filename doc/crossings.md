# Crossing runs

This file is written by scripts/crossings.tcl (`make crossings`) from its own runs of signoff sim on crossings/hembi_crossings.toml, at commit 27015c4. Each bench ran once at each crossing, with the drawn column extracted and the blocks around it as schematics. The offset bench ran three mismatch samples, so its sigma says only that the latch decides inside the bisection bounds there. Every locked limit applies here as at the corners.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold_passives_low | ss | 1.62 | 0 | res and cap low |
| ff_hot_low_supply | ff | 1.62 | 70 | typical |
| ff_hot_passives_high | ff | 1.98 | 70 | res and cap high |

| Bench | Crossing | Row | Figure | Unit |
| --- | --- | --- | --- | --- |
| access | ss_cold_passives_low | read_access | 5.852 | ns |
| access | ss_cold_passives_low | read_access_fast | 5.852 | ns |
| access | ss_cold_passives_low | body_bias | 0.222643 | V |
| access | ss_cold_passives_low | body_junction | 1.68171e-07 | % |
| access | ss_cold_passives_low | sense_signal | 182.258 | mV |
| access | ss_cold_passives_low | latch_restore | 0.99428 |  |
| access | ss_cold_passives_low | bitline_match | 4.8125 | mV |
| access | ss_cold_passives_low | vclamp_disturbance | 269.941 | mV |
| access | ss_cold_passives_low | latch_decided | 0.87585 |  |
| access | ss_cold_passives_low | latch_reset_order | 1.356 | ns |
| access | ss_cold_passives_low | unselected_wordline_read | 0.0156902 | V |
| access | ff_hot_low_supply | read_access | 4.532 | ns |
| access | ff_hot_low_supply | read_access_fast | 4.532 | ns |
| access | ff_hot_low_supply | body_bias | 0.237968 | V |
| access | ff_hot_low_supply | body_junction | 3.38328e-05 | % |
| access | ff_hot_low_supply | sense_signal | 216.908 | mV |
| access | ff_hot_low_supply | latch_restore | 0.994271 |  |
| access | ff_hot_low_supply | bitline_match | 5.2322 | mV |
| access | ff_hot_low_supply | vclamp_disturbance | 238.915 | mV |
| access | ff_hot_low_supply | latch_decided | 0.861273 |  |
| access | ff_hot_low_supply | latch_reset_order | 1.042 | ns |
| access | ff_hot_low_supply | unselected_wordline_read | 0.0169709 | V |
| access | ff_hot_passives_high | read_access | 3.203 | ns |
| access | ff_hot_passives_high | read_access_fast | 3.203 | ns |
| access | ff_hot_passives_high | body_bias | 0.316603 | V |
| access | ff_hot_passives_high | body_junction | 0.000168314 | % |
| access | ff_hot_passives_high | sense_signal | 196.886 | mV |
| access | ff_hot_passives_high | latch_restore | 0.998741 |  |
| access | ff_hot_passives_high | bitline_match | 2.861 | mV |
| access | ff_hot_passives_high | vclamp_disturbance | 292.545 | mV |
| access | ff_hot_passives_high | latch_decided | 0.987687 |  |
| access | ff_hot_passives_high | latch_reset_order | 0.695 | ns |
| access | ff_hot_passives_high | unselected_wordline_read | 0.0212892 | V |
| refstart | ss_cold_passives_low | reference_startup | 17.5151 | ns |
| refstart | ss_cold_passives_low | reference_current | 2.38485 | uA |
| refstart | ff_hot_low_supply | reference_startup | 13.8562 | ns |
| refstart | ff_hot_low_supply | reference_current | 2.00662 | uA |
| refstart | ff_hot_passives_high | reference_startup | 8.772 | ns |
| refstart | ff_hot_passives_high | reference_current | 1.79544 | uA |
| offset | ss_cold_passives_low | sa_offset | 5.636562191028617 | mV |
| offset | ff_hot_low_supply | sa_offset | 4.078494156344144 | mV |
| offset | ff_hot_passives_high | sa_offset | 4.6875 | mV |

Runs that ended in an error or with an unmet row: access at ss_cold_passives_low, access at ff_hot_low_supply, access at ff_hot_passives_high.
