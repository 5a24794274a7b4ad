# zansar

zansar is a 10-bit differential SAR ADC hard macro on SKY130 for the housekeeping channel of a power-management chip, converting a 1.8 V peak-to-peak differential input at 1 MS/s in fast mode and 250 kS/s in quiet mode. The results of its last sign-off run are listed in the table below, each with its limit, its worst figure over the corners, that corner and the netlist it was simulated on. All come from `bash .ci/run` with an empty HOME on a clean clone of commit 7eb24e5 (SIGNOFF PASS for both configurations, 59.0 minutes on 8 cores), except the last two lines, which are make targets outside CI named in section 2.

| Row | Limit | Worst figure | Corner | Netlist |
|---|---|---|---|---|
| noise_quiet, comparator noise in quiet mode (estimate from .noise) | at most 0.5 mV rms | 0.359 mV rms | ff_hot | extracted comparator |
| delay_fast, delay_quiet, at 1 mV | at most 5 ns, 20 ns | 4.23 ns, 16.76 ns | ss_cold, ss_hot | extracted comparator |
| t0_fast, t0_quiet, t0 over its equation | 0.7 to 1.3 | 0.793 to 1.051, 0.936 to 1.027 | | extracted comparator |
| offset_fast, offset_quiet, untrimmed | at most 5 mV sigma | 3.10 mV, 3.10 mV | tt, 40 samples | extracted comparator |
| kickback_fast, kickback_quiet | at most 1 mV | 0.424 mV, 0.162 mV | ff_hot | extracted comparator, schematic DAC and switches |
| linearity_fast, eight DC codes from their line | at most 3 LSB | 0.66 LSB | ss_cold | transistors |
| linearity_quiet | at most 3 LSB | 0.43 LSB | tt | transistors |
| power_fast, analog plus logic | at most 100 uW | 93.5 uW | tt | transistors, controller's kit cells extracted with its routed wires |
| sndr_quiet, mean of eight seed pairs | at least 57 dB | 59.07 dB | ff_hot | model |
| model_agreement, noiseless model against transistor codes | at most 1 LSB | 0 LSB | every corner | model and transistors |
| model_residue, top-plate difference before the last decision | at most 0.25 LSB | 0.038 LSB | ss_cold | model and transistors |
| switch_ron | at most 4 kOhm | 2.46 kOhm | ss_hot | schematic switch |
| switch_stress, largest device voltage | at most 2.08 V | 2.058 V | ff_hot | schematic switches |
| switch_sfdr, held samples near Nyquist | at least 72 dB | 76.8 dB | ss_hot | schematic switches and DAC |
| hold_droop, over a quiet-mode conversion | at most 0.1 LSB | 0.0015 LSB | ff_hot | schematic switches |
| switch_startup, first gate drive after power-up over settled | at least 0.95 | 0.9990 | ff_hot | transistors |
| memory, 0.1 V after full scale against 0.1 V from reset | at most 1 LSB | 0 LSB | every corner | transistors |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL and routed netlist |
| flow slack, setup and hold, slow and fast views | at least 0 ns | 0.27, 0.37, 1.38, 0.16 ns | | routed controller |
| flow_routed, violations | 0 | 0 | | routed controller |
| sndr_quiet_stretch (stretch) | at least 59 dB | 59.07 dB, met | ff_hot | model |
| noise_quiet_stretch (stretch) | at most 0.35 mV rms | 0.359 mV rms, missed | ff_hot | model |
| transistor spectrum, 64 samples in fast mode (`make spectrum`) | none | SNDR 62.07 dB, SFDR 69.5 dB, ENOB 10.02 | tt | transistors |
| front end at the crossing corners (`make crossings`) | the rows' | every comparator row met, every switch row but switch_stress met; switch_stress fails | ss_low | as above |

The datasheet, `doc/datasheet.rst`, describes the macro for its users: pins, timing, every row with its figure, corner, source and run, and the main curves.

## 1. Design

The signal path and the controls between the blocks are shown below.

```
 VINP ─┐
 VINN ─┴─► sample_switch ─► TOPP, TOPN ─► comparator ─► DOUT ─► sar_logic ─► D[9:0], READY
                 ▲               ▲  ▲         ▲   ▲                 │  ▲
                 │    zero_switch┘ dac       bias  │                 │  └── CLK, START, MODE, RST_N
                 │          ▲     ▲   ▲       ▲    │                 │
                 │          │     │  VREF   IBIAS  │                 │
                 └─ SAMPLE ─┴ ZERO┴─ CTLP, CTLN ───┴── STROBE, FAST ─┘
```
Each input is sampled through a bootstrapped standard-threshold NMOS switch, `cells/sample_switch.spice`. In hold a 24 um by 24 um MIM boot capacitor is charged to VDD while a two-device stack, its upper gate at VDD, holds the switch's gate at VSS. While SAMPLE is high the capacitor sits between the input and the gate through a PMOS whose n-well rides on the boosted node, so the gate stays 0.93 VDD or more above the input, and the on-resistance and channel charge barely follow it. A 190 kOhm poly resistor in the gate feed slows the gate's rising edge to 3 ns or more, and no device sees more than 2.08 V at any corner. A zeroing switch, `cells/zero_switch.spice`, returns both top plates to VREF in cycles 14 and 15, while idle and in reset, and the controller samples only in cycles 0 to 3. So every sample starts from VREF, the switch's gate-drain voltage stays within its rating, the boot capacitors charge while RST_N is low, and no sample remembers the previous one.

The comparator has a static preamplifier on the top plates, a low-threshold NMOS pair with PMOS current-source loads and poly resistors to VREF (gain 4.7 to 6.8), so that no device whose source moves with the strobe hangs on a plate. It drives a StrongARM latch with two tails at the common source of its input pair: a clocked switch whose current follows the input common mode, and a mirror of the bias current that STROBE and FAST switch, off in quiet mode. Only the outputs are reset, the outputs carry explicit MIM loads, and a NAND SR latch holds each decision through the reset phase. The comparator is drawn by `layout/comparator.py` (3,520 um2, both input pairs in two-by-two common centroid with dummies and guard rings), and every comparator figure comes from its extraction.

The controller, `rtl/sar_logic.sv`, drives SAMPLE, ZERO, STROBE, FAST and the DAC lines from flip-flops on the rising clock edge. Registers that load only once or twice a conversion (each DAC bit pair, the code, READY with the latched mode, and the reset synchroniser) are clocked through the kit's integrated clock gates, so only the cycle counter and the SAMPLE, ZERO and strobe flops see every edge. It is synthesised by Yosys and placed, clock-tree synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`). The converter runs simulate the routed netlist, without its fill and tap cells, with every kit cell extracted by signoff from the kit's layout (junction areas and the cell's own wiring) and every routed net loaded with its wire capacitance from the flow's parasitics, so what converts on transistors is what is routed.

The real-number model, `rtl/zansar_model.sv`, carries the front end as its equations: sampled kT/C, the DAC's unit counts and MIM mismatch, the gain, offset and bow of the switches, DAC and comparator together, measured on plates zeroed before every sample as in the converter, and the comparator's offset, noise and delay in each mode, with a random decision when the overdrive is too small to resolve in the half period. It drives the same sar_logic RTL. `zansar/model.py` takes every parameter from block simulations at the corner being judged, on the netlists that the sign-off simulates, the extracted comparator included, and runs the model in Icarus. Its quiet-mode SNDR is the mean of eight fixed pairs of mismatch and noise seeds, and the model_residue row checks it below one LSB: the noiseless model replays each transistor code's first nine decisions and its top-plate difference before the last decision is held against the transistors' to 0.25 LSB.

## 2. Results

Every row of the specification that is built is met. The figures of the table above, with the codes, the model's parameters and the switch's figures at every corner, are in the datasheet, section 5, and come from one run: `bash .ci/run` with an empty HOME on a clean clone of commit 7eb24e5, on 2026-12-26, which ended in SIGNOFF PASS for both configurations and took 59.0 minutes of wall time (409 CPU minutes) on 8 cores. The commits after it change only documents.

CI misses its 30-minute aim by a factor of two. The converter runs fill the sign-off, and the controller's kit cells, extracted with their junction areas and wiring, make each of them about 1.7 times slower than on the kit's plain cell netlists (a deck of two conversions at tt took about 29 minutes against 17.7). No input, corner or row was dropped to win the time back.

power_fast simulates the controller's kit cells from their extracted layouts, with the routed wire capacitance on every net, and reads 93.5 uW at tt. The registers that load once or twice a conversion are clocked through twelve clock gates, and the preamplifier's load-bias branch takes 2 uA. The supply at every corner is in the datasheet, section 5.

The bootstrapped switch and the zeroing changed the converter's figures. The gain, 1.021 to 1.037 in the first build, is now 1.013 to 1.021, so the fitted codes stay inside 0 to 1023 up to +-0.880 V at every corner (datasheet, section 5). The model's quiet-mode SNDR is now the mean of eight seed pairs: 60.17 dB at tt, 60.82 dB at ss_hot, 60.64 dB at ss_cold and 59.07 dB at ff_hot. The first build gave 59.03 dB at ss_cold with one pair. With the gate drive nearly constant over the input, the front end's bow has a smaller third-order part (the model's SFDR at tt rose from 64.3 dB to 70.5 dB), and the first pair's SNDR rose by 1.1 to 1.7 dB at tt, ss_hot and ss_cold. At ff_hot it stayed within 0.2 dB of its 59.30 dB, because the comparator's noise (0.359 mV rms) and kT/C (0.053 mV) set it there, so ff_hot is now the worst corner. There the mean meets the 59 dB stretch row by 0.07 dB, and the least of the eight pairs gives 58.70 dB. The comparator noise stretch row (0.35 mV) is still missed at ff_hot by 2.7%. A stretch row gates nothing, and both are printed in every run.

The model_residue row was checked on the adc_fast runs of the CI run of commit f54e548, before the clock gates and the extracted kit cells (0.034 LSB at worst then, 0.038 LSB now), by running the noiseless model again from the same block runs with its measured bow scaled by 0 and by 2, in a script outside the project. The table below lists model_lsb and residue_lsb for each.

| Corner | Bow as measured | Bow scaled by 0 | Bow scaled by 2 |
|---|---|---|---|
| tt | 0 LSB, 0.025 LSB | 1 LSB, 0.264 LSB | 1 LSB, 0.249 LSB |
| ss_hot | 0 LSB, 0.023 LSB | 0 LSB, 0.150 LSB | 1 LSB, 0.162 LSB |
| ss_cold | 0 LSB, 0.034 LSB | 1 LSB, 0.261 LSB | 0 LSB, 0.2502 LSB |
| ff_hot | 0 LSB, 0.016 LSB | 0 LSB, 0.230 LSB | 1 LSB, 0.218 LSB |

model_agreement catches neither change at any corner. model_residue catches the missing bow at tt and ss_cold, by about 0.01 LSB, and the doubled bow only at ss_cold, by 0.0002 LSB. So a run with either error fails, but only just, and a smaller error of the bow would pass. The bow is now 0.32 to 0.55 mV, close to the row's 0.25 LSB (0.44 mV), and at the eight converter inputs it is smaller still, so the row cannot see a bow error much smaller than the whole bow.

`make spectrum` on commit 7eb24e5 converted 64 samples of a -0.5 dBFS sine in bin 29 back to back in fast mode at tt, as eight decks of eight conversions side by side, in 31.8 minutes on 8 cores. It gave an SNDR of 62.07 dB, an SFDR of 69.5 dB and an ENOB of 10.02 bits on transistors, against 61.09 dB, 67.7 dB and 9.85 bits for the noiseless model on the same record. The held samples lag the input by about 8.5 ns, so the transistors quantize the tone at another phase, and on 64 samples an ideal quantizer alone varies by 2 dB with that phase (datasheet, section 6). The datasheet shows both spectra.

`make crossings` on commit 7eb24e5 met every comparator and switch row where the passives cross the transistors (ff_high and ss_low), but for switch_stress at ss_low, which fails there because the discharge stack's upper device exceeds 2.08 V for about 0.2 ns as SAMPLE falls (datasheet, section 7, and `signoff/pending`).

The start-up offset calibration, and the drawing of the DAC, the switches, the bias cell and the whole macro, are not built yet, and stand in `signoff/pending`. The DAC, the sampling and zeroing switches and the bias cell are simulated from their schematics. The design review's findings, DR14 and DR18 of the bootstrapped switch among them, and the runs that answer them are in the design review of zansar.

## 3. Running it

The project needs the machine's EDA tools on the PATH: `signoff`, ngspice, Yosys (with read_slang built in), Icarus Verilog and OpenROAD, with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default) and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. `signoff run signoff/zansar.toml` judges every row over the corners, and only SIGNOFF PASS, its last line, is signed off. Python 3 with numpy, pytest, matplotlib and cocotb does the code capture, the fit, the spectra, the plots and the logic bench, and the commands below install them from `requirements.txt`.

The tests (the controller testbench on the RTL and on the routed netlist, and the pytest tests of the measurement code) are run by:

```
make test
```

`make all` builds the synthesised and routed controller with its SPICE netlist, the DAC netlist and the comparator's GDS. The main job converts the eight DC inputs at the typical corner on transistors and prints the codes, the straight-line fit, the supply power and the noiseless model's codes:

```
make convert
```

`bash .ci/run` installs the tools' packages, builds everything, runs the tests and then both sign-offs: `signoff run signoff/comparator.toml` judges the drawn comparator alone (DRC, LVS, extraction, its noise row and its planted layout fault), and `signoff run signoff/zansar.toml` every row of the switches, the converter, the model, the logic bench and the flow, with its planted faults. The other targets are kept out of CI. `make datasheet` redraws the datasheet's curves and its table of characteristics from the output of the last sign-off run. `make plots` draws the comparator's delay against overdrive and its layout picture. `make crossings` runs every comparator and switch bench where the passives cross the transistors and writes the table Front end at the crossing corners. `make burst` runs the eight conversions back to back in one deck, about 20 minutes at tt. `make spectrum` converts 64 samples of a coherent -0.5 dBFS sine in fast mode at tt on transistors, as eight decks of eight back-to-back conversions that run side by side, prints SNDR, SFDR and ENOB, and draws `doc/transistor_spectrum.png` beside the noiseless model's spectrum of the same record. The layout script runs under the Python that has KLayout's module, `$PYTHON_EXE`.

## 4. Repository

The repository is laid out by view, as the table below shows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top level, and `make_dac.py`, which writes `dac.spice` |
| benches/ | ngspice decks, one a bench, the deck bodies of the command benches and the model's Icarus testbench |
| rtl/ | `sar_logic.sv`, the real-number model `zansar_model.sv`, and the script that writes the controller's SPICE netlist |
| flow/ | the Yosys synthesis script with its clock-gate and DAC-pair maps, and the OpenROAD flow's configuration, constraints, hooks, run script, timing report and wire-capacitance script |
| layout/ | the klayout.db script that draws the comparator, and the script that pictures it |
| tb/ | the cocotb bench with its SAR reference, the Icarus reset test, and the older controller testbench |
| zansar/ | Python code for the converter runs, the power-up and memory runs, the switch's SFDR, the transistor spectrum, the model, the logic and flow benches, code capture, fit, spectra, the crossing table and the datasheet curves |
| tests/ | pytest tests, test inputs under tests/cases/, and planted faults under tests/faults/ |
| signoff/ | the sign-off configurations, the copied limits, the controller's kit cells, and `pending` |
| doc/ | the datasheet, the design review table, the notes on design failures, the crossing table and PNG plots |

Generated files (the synthesised and routed controller and its SPICE netlist, the flow's results, the comparator's GDS and its extraction) go to build/, which is not committed. `cells/dac.spice` is generated by `cells/make_dac.py` and committed beside it, and `make dac` checks that the two agree. `signoff/kit_cells.toml` is generated by `rtl/netlist_spice.py` from the routed controller and committed, because the sign-off reads it, and `make kit` checks it and the kit cells listed in `signoff/zansar.toml` against the routed netlist. `doc/characteristics.rst` and the datasheet's PNG curves are generated by `make datasheet` from a sign-off run and committed.
