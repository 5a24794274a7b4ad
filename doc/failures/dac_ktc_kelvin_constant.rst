kT/C figure read as zero
========================

The first run of the dac testbench at tt printed ``ktc_mv = 0`` on the
schematic (``signoff sim signoff/zansar.toml dac --corner tt --samples 0``),
and the dac_ktc row reported it as met. The deck stored the absolute
temperature in a vector named ``kelvin``. ngspice keeps a constant of that
name (-273.15) in its constants plot, and after the AC analysis the name
resolved to the constant instead of the value taken from the operating point,
so the square root was taken of a negative number.

The temperature is now carried from the operating point into the AC plot as a
string variable under another name. The same run then gave 0.0416 mV rms at
tt, with 4.78 pF measured on each top plate. Vector names in ``.control``
blocks must not reuse ngspice constants (``kelvin``, ``boltz``, ``echarge``,
``pi`` and the like).
