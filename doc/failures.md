# Design failures

Each entry is a failure that a simulation showed, with its cause and the fix. The run that showed it is named.

## Read signal cut by the access device's channel charge

The first column bench (one column, controls from sources, tt) gave only +56 mV and -27 mV between the sense nodes before the latch fired, against the 0.2 V of the plan. Integrating the clamp current showed that a stored zero drew 2.1 fC instead of the expected 6 fC. The rest came from the wordline: when the access device turns on, its inversion charge (about 3.5 fC for two fingers of W 0.42 at L 0.5) is taken from the bitline and the storage node, so the wordline edge itself lifts the cell toward the clamp level. The reference half cell had half that channel, so the injection was not common mode either.

Fix: the cell's access device is one finger of W 0.42 at L 0.5, and the reference half cell uses exactly the same device, so the wordline injection is equal on both lines. The reference capacitor was then set to 12 fF (not 10 fF) to sit halfway between a zero and a one once the injection is taken off both. The same bench then gave +94 mV and -79 mV.

## Sense node larger than planned

The plan assumed about 20 fF on each sense node. The clamp drain, the latch NMOS gate of 2 um2, the latch PMOS, precharge, data select and output latch come to about 30 fF, so the signal at the sense node is smaller than planned. The clamps were folded into two fingers to halve their drain on the sense node and the latch PMOS were cut to W 0.42. The access bench at tt now gives about 0.17 to 0.2 V between the sense nodes before sae.

## vclamp pushed around by the clamp gates

The first bias block held vclamp with a diode-connected replica at 2 uA and a 20 fF MIM. In the access bench at tt (16 back-to-back reads) vclamp swung between 0.68 V and 1.19 V, because 32 clamp gates see their sources move on every access. Reads were still correct, but the bitline and reference line were 40 to 55 mV apart when the wordline rose.
