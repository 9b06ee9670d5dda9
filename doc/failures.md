# Design failures

Each entry is a failure that a simulation showed, with its cause and the fix. The run that showed it is named.

## Read signal cut by the access device's channel charge

The first column bench (one column, controls from sources, tt) gave only +56 mV and -27 mV between the sense nodes before the latch fired, against the 0.2 V of the plan. Integrating the clamp current showed that a stored zero drew 2.1 fC instead of the expected 6 fC. The rest came from the wordline: when the access device turns on, its inversion charge (about 3.5 fC for two fingers of W 0.42 at L 0.5) is taken from the bitline and the storage node, so the wordline edge itself lifts the cell toward the clamp level. The reference half cell had half that channel, so the injection was not common mode either.

Fix: the cell's access device is one finger of W 0.42 at L 0.5, and the reference half cell uses exactly the same device, so the wordline injection is equal on both lines. The reference capacitor was then set to 12 fF (not 10 fF) to sit halfway between a zero and a one once the injection is taken off both. The same bench then gave +94 mV and -79 mV.

## Sense node larger than planned

The plan assumed about 20 fF on each sense node. The clamp drain, the latch NMOS gate of 2 um2, the latch PMOS, precharge, data select and output latch come to about 30 fF, so the signal at the sense node is smaller than planned. The clamps were folded into two fingers to halve their drain on the sense node and the latch PMOS were cut to W 0.42. The access bench at tt now gives about 0.17 to 0.2 V between the sense nodes before sae.

## vclamp pushed around by the clamp gates

The first bias block held vclamp with a diode-connected replica at 2 uA and a 20 fF MIM. In the access bench at tt (16 back-to-back reads) vclamp swung between 0.68 V and 1.19 V, because 32 clamp gates see their sources move on every access. Reads were still correct, but the bitline and reference line were 40 to 55 mV apart when the wordline rose.

The second cut of the bias block (a larger MIM, a stronger recovery path, an error amplifier on the line) was tried in scratch runs and did not yet meet both the 300 ns start-up and a 10 mV line. Those runs showed that about 136 fC leaves vclamp while the latches regenerate, because the clamp source on the falling side follows its sense node to 0 V, and that any restoring path with a time constant between about 15 ns and a few microseconds shifts the level seen at the next access. The first cut stays in, and the line's disturbance is listed as open in signoff/pending.

## Reference wordline ahead of the row

The access bench first drove the reference wordline straight from the timing block, while each row went through its NAND and driver. The reference line started its charge transfer earlier, and at the wordline's 50% point the bitline and reference line were up to 55 mV apart at tt. The reference wordline now goes through its own hembi_wldrv with sel tied high, so it rises with the row. The gap at tt fell to 18 mV (zero) and 33 mV (one). The rest is the one's charge already arriving at the 50% point, and vclamp moving.

## Co-simulation bridge stalled the time step

macro_srf at tt stopped at 64.9 us, inside the refresh burst, with "Timestep too small" on an output bridge of the sequencer wrapper. The bridges drove the kit buffers' gates directly, so each output now leaves the wrapper through 500 ohm, close to a flip-flop's output resistance. That did not cure the stop; see the open entry below.

## Long runs stop near 65 us (open)

Every run of macro_srf and srf_power at tt stops on "Timestep too small" between 64.85 us and 65.15 us, inside the first refresh burst, with a time step of about 1e-20 s. The node named changes from run to run (an output bridge of the sequencer wrapper, the ground source, a host input bridge). It happened with the trapezoidal rule and with Gear, with and without rshunt, with the RTL sequencer and with the synthesised one. A 4 us copy of macro_srf with clk_32k sped up, so that the burst falls at 2.5 us, ran through the whole burst without the error. A step of 1e-20 s is the resolution of a double near 65 us, so we suspect two breakpoints (the host's digital clock and a bridge edge) that fall within rounding of each other, and not the circuit. Until it is traced, function_tt and srf_power give no figure and stand in signoff/pending. The energy block now refuses a window that the run did not reach, because the stopped srf_power run had printed energies for its partial window.
