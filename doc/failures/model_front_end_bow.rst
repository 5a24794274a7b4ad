Model misses the transistor codes with a straight front end
===========================================================

The first real-number model carried the front end as one sampling gain, one
top-plate parasitic and one offset, measured by a front-end transient of the
two sampling switches, the DAC and the extracted comparator together. With
its noise, kT/C and mismatch off, it missed the transistor codes of the eight
DC inputs by up to 1 LSB at tt. That is at the model_agreement row's limit,
with no margin.

The front end is not linear. Its apparent gain at tt falls from about 1.0095
at 0.1 V of differential input to 1.0040 at 0.8 V. Two effects cause the
bow. The switches' charge injection depends on the input, and the top-plate
parasitic charge depends on the plates' voltage. A straight line through the
ends of the range misses the middle of it by about one code.

The front-end transient now samples 17 inputs across the range, none of them
a converter input. For each it measures the held voltage, then the voltage
after the DAC pattern of that input's code, and then after a pattern 16 codes
nearer midscale. The small step gives the parasitic near the common mode,
about 110 fF a side. The rest is fitted as a gain, an offset and an
interpolated table of the bow, which the model applies to the held input.
The noiseless model then gives exactly the transistor codes at tt, ss_hot,
ss_cold and ff_hot (model_lsb of 0 at every corner). The bow also sets most of the
model's distortion in quiet mode. In development runs of the model at tt with
its noise sources turned off through its plusargs, which CI does not repeat,
the SNDR was 59.8 dB, against 61.4 dB for the ideal front end, and the third
harmonic was at -64.7 dBFS. With every noise source on, the model bench gives
59.2 dB at tt.
