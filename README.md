# zansar

zansar is a 10-bit differential SAR ADC hard macro on SKY130 for the housekeeping channel of a power-management chip. It converts a 1.8 V peak-to-peak differential input around 0.9 V at 1 MS/s in fast mode and at 250 kS/s in quiet mode, where its dual-tail comparator integrates longer for less noise. The input is sampled on the top plates of a split binary MIM capacitor DAC through transmission gates, and a synchronous controller resolves one bit per clock cycle.

## 1. Block diagram

The signal path and the controls between the blocks are shown below.

```
 VINP ─┐
 VINN ─┴─► sample_switch ─► TOPP, TOPN ─► comparator ─► DOUT ─► sar_logic ─► D[9:0], READY
                 ▲               ▲            ▲   ▲                 │  ▲
                 │              dac          bias  │                 │  └── CLK, START, MODE, RST_N
                 │             ▲   ▲          ▲    │                 │
                 │             │  VREF      IBIAS  │                 │
                 └── SAMPLE ───┴─ CTLP, CTLN ──────┴── STROBE, FAST ─┘
```

The comparator has a static preamplifier on the top plates, a low-threshold NMOS pair with PMOS current-source loads and poly resistors to VREF (gain 4.7 to 6.8), so that no device whose source moves with the strobe hangs on a plate. It drives a StrongARM latch with two tails at the common source of its input pair: a clocked switch whose current follows the input common mode, and a mirror of the bias current that STROBE and FAST switch, off in quiet mode. Only the outputs are reset, the outputs carry explicit MIM loads, and a NAND SR latch holds each decision through the reset phase. The comparator is drawn by `layout/comparator.py` (3,520 um2, both input pairs in two-by-two common centroid with dummies and guard rings), and every comparator figure below comes from its extraction.

## 2. Results

Every row of the specification's limits is listed below with its worst figure over the corners that it names. All figures come from one run, `signoff run signoff/zansar.toml` in `.ci/run` on a clean clone of commit b6be260, on 2026-12-25. That commit's circuits, layout script, benches and configuration are those of this commit, which adds only documents. An earlier CI run of commit 3791da2, before the two noise benches shared one body, gave the same figures to the last digit. The comparator rows, the linearity rows and the power row simulate the comparator's C-only extraction of `layout/comparator.py`. The DAC, the sampling switch and the bias cell are not drawn, so they are simulated from their schematics, and the model rows wait for the model. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with the kit's high passives at ss and low ones at ff.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| noise_quiet, comparator input noise, quiet mode (estimate from .noise) | at most 0.5 mV rms | 0.359 mV rms | ff_hot | extracted layout | met |
| delay_fast, 1 mV overdrive | at most 5 ns | 4.33 ns | ss_cold | extracted layout | met |
| delay_quiet, 1 mV overdrive | at most 20 ns | 17.13 ns | ss_hot | extracted layout | met |
| t0_fast, simulated t0 over C_L \|Vthp\| / (Itail1 + Itail2) | 0.7 to 1.3 | 0.786 to 1.057 | ff_hot, ss_cold | extracted layout | met |
| t0_quiet, simulated t0 over C_L \|Vthp\| / Itail1 | 0.7 to 1.3 | 0.949 to 1.033 | ss_hot, ff_hot | extracted layout | met |
| offset_fast, sigma of 40 samples | at most 5 mV | 3.08 mV | tt | extracted layout | met |
| offset_quiet, sigma of 40 samples | at most 5 mV | 3.07 mV | tt | extracted layout | met |
| kickback_fast, peak, worse of 1 mV and 90% of full scale | at most 1 mV | 0.458 mV | ff_hot | extracted layout, schematic DAC and switch | met |
| kickback_quiet, peak, worse of 1 mV and 90% of full scale | at most 1 mV | 0.211 mV | ff_hot | extracted layout, schematic DAC and switch | met |
| dac_ktc, differential kT/C | at most 0.1 mV rms | 0.053 mV rms | ff_hot | schematic | met |
| dac_mismatch, midscale DNL sigma of 40 samples | at most 0.25 LSB | 0.046 LSB | tt | schematic | met |
| linearity_fast, eight DC codes against their straight-line fit | at most 3 LSB | 0.66 LSB | tt | transistors, extracted comparator | met at every corner |
| linearity_quiet, the same in quiet mode | at most 3 LSB | 0.66 LSB | tt | transistors, extracted comparator | met |
| power_fast, analog plus logic at 1 MS/s | at most 100 uW | 82.4 uW | tt | transistors, extracted comparator | met |
| model_agreement | at most 1 LSB | none | | model | pending, model not built |
| sndr_quiet | at least 57 dB | none | | model | pending, model not built |
| sndr_quiet_stretch | at least 59 dB | none | | model | stretch, model not built |
| noise_quiet_stretch | at most 0.35 mV rms | none | | model | stretch, model not built |
| logic_bench, logic_reset | 0 | none | | RTL | pending, bench not built |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_routed | slack at least 0, 0 violations | none | | routed logic | pending, flow not built |

The project's own rows, from the design review, are met in the same run. They are listed in the table below.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dac_settling, bit-8 step left at the strobe edge | at most 0.25 LSB | 0.0012 LSB | ss_cold | schematic |
| switch_ron, worst on-resistance of the sampling switch | at most 4 kOhm | 0.92 kOhm | ss_cold | schematic |
| preamp_gain, preamplifier gain at 1 mV | 4 to 8 | 4.68 to 6.82 | ff_hot, ss_cold | extracted layout |
| preamp_settling, error 25 ns after a 0.9 V step, referred to the input | at most 0.1 LSB | 0.0042 LSB | ss_cold | extracted layout |
| offset_loads, the PMOS loads' share of the offset sigma | at most 1 mV | 0.76 mV | tt | extracted layout, replica loads |

The drawn comparator is signed off on its own in the same CI run by `signoff run signoff/comparator.toml`, which ended in SIGNOFF PASS. Magic's DRC and the kit's KLayout deck found no error, netgen matched 49 devices and 10 ports, the cell is 3,520 um2 with 281 fF of wiring, the planted layout fault (a dropped source contact on one finger of the preamplifier pair) failed LVS as it must, and the locked noise row, run on the comparator alone with its bias from a kit NMOS diode, gave 0.359 mV rms at ff_hot. The noise benches also print the preamplifier's gain-bandwidth (0.96 GHz at ff_hot, 3.5 times the quiet noise band there), and the noise of one kit poly resistor segment against an ideal resistor of the same value (a ratio of 1.000 at every corner), since the poly resistors carry 8% of the noise power at ff_hot. The comparator's delay against overdrive at tt, from `make plots` on the same extraction, is drawn in `doc/comparator_delay.png` (3.08 ns in fast mode and 10.87 ns in quiet mode at 1 mV, 1.34 ns and 4.05 ns at 100 mV), and the layout in `doc/comparator_layout.png`. Every comparator row is also met where the passives cross the transistors (ff devices with high passives at 1.62 V and 125 C, and ss devices with low passives at 1.98 V and -40 C), in the table Comparator at the crossing corners, written by `make crossings` on the same extraction, where the lowest t0 ratio is 0.754.

The converter's codes at the four corners of the same run are listed below, with the gain of the whole front end (1 at an exact full scale of 1.8 V) and the supply and reference power. At ff_hot the preamplifier's outputs sit 20 mV above VREF, so its poly resistors return a little current into the reference, and the reference power comes out negative.

| Corner | Codes for -116, 810, -579, 347, -810, 116, 579, -347 mV | Fit (LSB) | Gain | Supply (uW) | Reference (uW) |
|---|---|---|---|---|---|
| tt | 443, 985, 173, 715, 38, 580, 850, 308 | 0.66 | 1.028 | 82.4 | 0.48 |
| ss_hot | 444, 983, 174, 714, 40, 579, 849, 309 | 0.37 | 1.024 | 71.2 | 0.98 |
| ss_cold | 444, 982, 175, 713, 41, 579, 848, 310 | 0.13 | 1.021 | 66.8 | 1.50 |
| ff_hot | 443, 989, 170, 716, 34, 580, 853, 307 | 0.13 | 1.036 | 118.9 | -0.31 |
| tt, quiet mode | 443, 985, 173, 715, 38, 580, 850, 308 | 0.66 | 1.028 | 62.9 | 0.03 |

The whole CI run, `bash .ci/run` with an empty HOME on a clean clone of commit b6be260, took 13.4 minutes of wall time and 97 minutes of CPU time on 8 cores, inside the specification's 30 minutes. The converter runs now use KLU, a 5 ns step limit in fast mode and a shorter reset preamble, which cut one conversion from 2.46 to 1.56 CPU minutes at tt with the same codes (converter bench design-failure note). The design review's findings and the runs that answer them are in the design review of zansar, in its sections 1 and 2.

## 3. Pins

The macro's pins are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VINP, VINN | analog in | 0.9 V common mode, 1.8 V peak-to-peak differential full scale |
| VREF | analog in | 0.9 V reference, high rail of the DAC drivers |
| IBIAS | analog in | 2 uA sunk into the bias mirror |
| CLK | digital in | 16 MHz in fast mode, 4 MHz in quiet mode |
| START | digital in | sampled on the rising edge of CLK, accepted when idle or in cycle 15 |
| MODE | digital in | 1 selects quiet mode, latched when START is accepted |
| RST_N | digital in | active low, asserted asynchronously and released synchronously |
| D[9:0] | digital out | offset-binary code, 0 at negative full scale |
| READY | digital out | set when D is updated, cleared when the next START is accepted |

A conversion takes 16 clock cycles: four of sampling, ten decisions and two spare. A held START gives back-to-back conversions.

## 4. Running it

The project needs the machine's EDA tools on the PATH: `signoff`, ngspice, Yosys (with read_slang built in) and Icarus Verilog, with the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. `signoff run signoff/zansar.toml` judges every row over the corners, and only SIGNOFF PASS, its last line, is signed off. Python 3 with numpy and pytest does the code capture and the fit, and both commands below install them from `requirements.txt`.

The main job converts the eight DC inputs at the typical corner on transistors and prints the codes, the straight-line fit and the supply power:

```
make convert
```

The tests (the controller testbench on the RTL and on the synthesised netlist, and the pytest tests of the measurement code) are run by:

```
make test
```

`bash .ci/run` installs the tools' packages, builds everything (the comparator's GDS included), runs the tests and then both sign-offs: `signoff run signoff/comparator.toml` judges the drawn comparator alone (DRC, LVS, extraction, its noise row and its planted layout fault), and `signoff run signoff/zansar.toml` every row of the converter. `make burst` runs the eight conversions back to back in one deck, which takes about 20 minutes at tt and is kept out of CI. `make crossings` runs every comparator bench where the passives cross the transistors and writes the table Comparator at the crossing corners under doc/, and `make plots` draws the comparator's delay curve and its layout picture under `doc/`; both are kept out of CI. The layout script runs under the Python that has KLayout's module, `$PYTHON_EXE`.

## 5. Repository

The repository is laid out by view, as the table below shows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top level, and `make_dac.py`, which writes `dac.spice` |
| benches/ | ngspice decks, one a bench |
| rtl/ | `sar_logic.sv` and the script that writes its SPICE netlist of kit cells |
| flow/ | the Yosys synthesis script |
| layout/ | the klayout.db script that draws the comparator, and the script that pictures it |
| tb/ | the controller's Icarus testbench |
| zansar/ | Python code for the converter runs, code capture and fit, the crossing table and the delay curve |
| tests/ | pytest tests, and planted faults under tests/faults/ |
| signoff/ | the sign-off configuration, the copied limits, and `pending` |
| doc/ | the design review table, the notes on design failures, the crossing table and PNG plots |

Generated files (the synthesised controller and its SPICE netlist, the comparator's GDS and its extraction) go to build/, which is not committed. `cells/dac.spice` is generated by `cells/make_dac.py` and committed beside it, and `make dac` checks that the two agree.
