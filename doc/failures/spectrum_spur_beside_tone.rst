Spectrum analysis refuses a spur beside the tone
================================================

The SNDR and SFDR of a coherent capture are computed without a window, so a
tone off the FFT grid must be refused, because its leakage would be counted
as noise. The first check summed the two bins next to the tone and refused
the capture when they held more than 0.1% of the tone's power. A known-answer
test with a spur 20 dB below a tone of 1,024 samples, one bin above it, was
refused as off the grid, although the tone was exactly on bin 67. A real
spur there, for example from a slow disturbance of the reference, would have
left the converter with no figure at all.

A tone off the grid leaks into both sides, while a spur sits on one. The check
now sums the two nearest bins on each side and judges the quieter side. A
tone 0.05 bin off the grid still leaves 0.28% there and is refused. DC and
Nyquist are left out of the sides, because the mean is removed and a tone's
image can cancel the Nyquist bin. A tone next to either is judged on its other
side alone, so a spur beside a tone in bin 31 of 64 is still refused, and the
transistor spectrum puts its tone in bin 29 of 64. The tests in the spectrum
test file hold both cases. These were synthetic captures only.
