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

The comparator is a StrongARM latch with two tails at the common source of its input pair: a clocked switch whose current follows the input common mode, and a mirror of the bias current that is gated off in quiet mode. Only the outputs are reset, the outputs carry explicit MIM loads, and a NAND SR latch holds each decision through the reset phase.

## 2. Results

Every row of the specification's limits is listed below with its worst figure over the corners that it names. All figures come from one run, `signoff run signoff/zansar.toml` in `.ci/run` on a clean clone of the commit that carries this table, on 2026-12-25, and all come from the schematic: no block is drawn yet, so none comes from an extracted layout, and the model rows wait for the model. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with the kit's high passives at ss and low ones at ff.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| noise_quiet, comparator input noise, quiet mode (estimate from .noise) | at most 0.5 mV rms | 0.379 mV rms | ff_hot | schematic | met |
| delay_fast, 1 mV overdrive | at most 5 ns | 3.63 ns | ss_cold | schematic | met |
| delay_quiet, 1 mV overdrive | at most 20 ns | 9.30 ns | ss_hot | schematic | met |
| t0_fast, simulated t0 over C_L \|Vthp\| / (Itail1 + Itail2) | 0.7 to 1.3 | 0.770 to 1.189 | ff_hot, ss_cold | schematic | met |
| t0_quiet, simulated t0 over C_L \|Vthp\| / Itail1 | 0.7 to 1.3 | 0.945 to 1.121 | ss_hot, ss_cold | schematic | met |
| offset_fast, sigma of 40 samples | at most 5 mV | 4.23 mV | tt | schematic | met |
| offset_quiet, sigma of 40 samples | at most 5 mV | 3.96 mV | tt | schematic | met |
| kickback_fast, peak, worse of 1 mV and 90% of full scale | at most 1 mV | 17.3 mV | ff_hot | schematic | not met, pending |
| kickback_quiet, peak, worse of 1 mV and 90% of full scale | at most 1 mV | 11.0 mV | ss_hot | schematic | not met, pending |
| dac_ktc, differential kT/C | at most 0.1 mV rms | 0.053 mV rms | ff_hot | schematic | met |
| dac_mismatch, midscale DNL sigma of 40 samples | at most 0.25 LSB | 0.046 LSB | tt | schematic | met |
| linearity_fast, eight DC codes against their straight-line fit | at most 3 LSB | 0.75 LSB | tt | schematic | met at every corner |
| linearity_quiet, the same in quiet mode | at most 3 LSB | 0.59 LSB | tt | schematic | met |
| power_fast, analog plus logic at 1 MS/s | at most 100 uW | 29.6 uW | tt | schematic | met |
| model_agreement | at most 1 LSB | none | | model | pending, model not built |
| sndr_quiet | at least 57 dB | none | | model | pending, model not built |
| sndr_quiet_stretch | at least 59 dB | none | | model | stretch, model not built |
| noise_quiet_stretch | at most 0.35 mV rms | none | | model | stretch, model not built |
| logic_bench, logic_reset | 0 | none | | RTL | pending, bench not built |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_routed | slack at least 0, 0 violations | none | | routed logic | pending, flow not built |

Two rows of the project's own configuration come from the design review, and both are met on the schematic in the same run. The bit-8 DAC step leaves at most 0.0012 LSB at the strobe edge (dac_settling, limit 0.25 LSB, ss_cold), and the sampling switch's worst on-resistance is 0.92 kOhm (switch_ron, limit 4 kOhm, ss_cold).

The kickback rows miss because of differential spikes shorter than 1 ns at the strobe edges. The step that stays on the top plates 40 ns after a decision is at most 0.20 mV at every corner in the same run, but the rows judge the peak, so they stay open in `signoff/pending`. The converter's codes at the four corners of the same run are listed below, with the gain of the whole front end (1 at an exact full scale of 1.8 V) and the supply and reference power.

| Corner | Codes for -116, 810, -579, 347, -810, 116, 579, -347 mV | Fit (LSB) | Gain | Supply (uW) | Reference (uW) |
|---|---|---|---|---|---|
| tt | 443, 985, 173, 715, 38, 579, 851, 308 | 0.75 | 1.028 | 29.6 | 0.80 |
| ss_hot | 444, 984, 174, 714, 39, 579, 849, 309 | 0.18 | 1.025 | 24.8 | 0.97 |
| ss_cold | 444, 982, 175, 713, 41, 579, 848, 310 | 0.13 | 1.021 | 22.6 | 0.96 |
| ff_hot | 443, 989, 170, 716, 34, 580, 853, 307 | 0.13 | 1.036 | 55.2 | 0.66 |
| tt, quiet mode | 444, 985, 173, 715, 38, 579, 850, 308 | 0.59 | 1.028 | 10.1 | 0.48 |

The CI run on a clean clone of commit 2a3c4e4, whose circuits, benches and configuration are those of this commit, took 41 minutes on 8 cores, above the 30-minute aim and under the 60-minute bound, because one conversion takes twice the CPU time on this machine that it took on the machine of the first measurement (converter bench design-failure note). One comparator row fails outside CI, where the passives cross the transistors (t0_fast is 0.689 at ff devices with high passives, 1.62 V and 125 C), and it is listed in `signoff/pending`. The design review's findings and the runs that answer them are in `doc/design_review.rst`.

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

`bash .ci/run` installs the tools' packages, builds everything, runs the tests and then the whole sign-off. `make burst` runs the eight conversions back to back in one deck, which takes about 20 minutes at tt and is kept out of CI.

## 5. Repository

The repository is laid out by view, as the table below shows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top level, and `make_dac.py`, which writes `dac.spice` |
| benches/ | ngspice decks, one a bench |
| rtl/ | `sar_logic.sv` and the script that writes its SPICE netlist of kit cells |
| flow/ | the Yosys synthesis script |
| tb/ | the controller's Icarus testbench |
| zansar/ | Python code for the converter runs, code capture and fit |
| tests/ | pytest tests, and planted faults under tests/faults/ |
| signoff/ | the sign-off configuration, the copied limits, and `pending` |
| doc/ | the design review table and the notes on design failures |

Generated files (the synthesised controller and its SPICE netlist) go to build/, which is not committed. `cells/dac.spice` is generated by `cells/make_dac.py` and committed beside it, and `make dac` checks that the two agree.
