# zansar

zansar is a 10-bit differential SAR ADC hard macro on SKY130 for the housekeeping channel of a power-management chip. It converts a 1.8 V peak-to-peak differential input around 0.9 V at 1 MS/s in fast mode and at 250 kS/s in quiet mode, where its dual-tail comparator integrates longer for less noise. The input is sampled on the top plates of a split binary MIM capacitor DAC through transmission gates, and a synchronous controller resolves one bit per clock cycle.

The datasheet, `doc/datasheet.rst`, describes the macro for its users: pins, timing, every row of the specification with its figure, corner, source and run, and the main curves.

## 1. Design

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

The comparator has a static preamplifier on the top plates, a low-threshold NMOS pair with PMOS current-source loads and poly resistors to VREF (gain 4.7 to 6.8), so that no device whose source moves with the strobe hangs on a plate. It drives a StrongARM latch with two tails at the common source of its input pair: a clocked switch whose current follows the input common mode, and a mirror of the bias current that STROBE and FAST switch, off in quiet mode. Only the outputs are reset, the outputs carry explicit MIM loads, and a NAND SR latch holds each decision through the reset phase. The comparator is drawn by `layout/comparator.py` (3,520 um2, both input pairs in two-by-two common centroid with dummies and guard rings), and every comparator figure comes from its extraction.

The controller, `rtl/sar_logic.sv`, is synthesised by Yosys and placed, clock-tree synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`). The converter runs simulate the routed netlist, without its fill and tap cells, so what converts on transistors is what is routed.

The real-number model, `rtl/zansar_model.sv`, carries the front end as its equations: sampled kT/C, the DAC's unit counts and MIM mismatch, the gain, offset and bow of the switch, DAC and comparator together, and the comparator's offset, noise and delay in each mode, with a random decision when the overdrive is too small to resolve in the half period. It drives the same sar_logic RTL. `zansar/model.py` takes every parameter from block simulations at the corner being judged, on the netlists that the sign-off simulates, the extracted comparator included, and runs the model in Icarus.

## 2. Results

Every row of the specification is met, and `signoff/pending` is empty. The figures, with their limits, corners and sources, are in the datasheet, section 5, and all come from one run: `bash .ci/run` with an empty HOME on a clean clone of commit cee233d, on 2026-12-25, which ended in SIGNOFF PASS for both configurations and took 19.7 minutes of wall time (135 CPU minutes) on 8 cores. The commits after it change only documents. The same run of commits 3850f9a and 2d88e4c, before the converter, the model and the datasheet script shared one ngspice runner and one reader of printed figures, gave the same figures in 19.0 and 19.8 minutes. The worst figures are a quiet-mode comparator noise of 0.359 mV rms at ff_hot (extracted layout, estimate from .noise, against 0.5 mV), a fast-mode delay of 4.33 ns at ss_cold (against 5 ns), a fit of 0.73 LSB at ff_hot and a supply power of 88.1 uW at tt on transistors with the routed controller (against 3 LSB and 100 uW), and a model SNDR in quiet mode of 59.03 dB at ss_cold (against 57 dB). The noiseless model gives exactly the transistor codes at three corners and differs by one code at ff_hot (model_agreement, at most 1 LSB). The logic bench and the reset test found no failure and no unknown output, and the routed controller has positive setup and hold slack at both Liberty views and no routing violation. The stretch row on the model's comparator noise, 0.35 mV, is missed at ff_hot by 2.6% (0.359 mV). A stretch row gates nothing, and this one is printed as missed in every run. The stretch row on SNDR, 59 dB, is met by 0.03 dB at ss_cold. The DAC, the sampling switch and the bias cell are not drawn, so their figures come from schematics. The design review's findings and the runs that answer them are in the design review of zansar.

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

`bash .ci/run` installs the tools' packages, builds everything, runs the tests and then both sign-offs: `signoff run signoff/comparator.toml` judges the drawn comparator alone (DRC, LVS, extraction, its noise row and its planted layout fault), and `signoff run signoff/zansar.toml` every row of the converter, the model, the logic bench and the flow, with its planted faults. The other targets are kept out of CI. `make datasheet` redraws the datasheet's curves and its table of characteristics from the output of the last sign-off run. `make plots` draws the comparator's delay against overdrive and its layout picture. `make crossings` runs every comparator bench where the passives cross the transistors and writes the table Comparator at the crossing corners. `make burst` runs the eight conversions back to back in one deck, about 20 minutes at tt. `make spectrum` converts 64 samples of a coherent -0.5 dBFS sine in fast mode at tt on transistors, as eight decks of eight back-to-back conversions that run side by side, prints SNDR, SFDR and ENOB, and draws `doc/transistor_spectrum.png` beside the noiseless model's spectrum of the same record. The layout script runs under the Python that has KLayout's module, `$PYTHON_EXE`.

## 4. Repository

The repository is laid out by view, as the table below shows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top level, and `make_dac.py`, which writes `dac.spice` |
| benches/ | ngspice decks, one a bench, the deck bodies of the command benches and the model's Icarus testbench |
| rtl/ | `sar_logic.sv`, the real-number model `zansar_model.sv`, and the script that writes the controller's SPICE netlist |
| flow/ | the Yosys synthesis script, and the OpenROAD flow's configuration, constraints, hooks, run script and timing report |
| layout/ | the klayout.db script that draws the comparator, and the script that pictures it |
| tb/ | the cocotb bench with its SAR reference, the Icarus reset test, and the older controller testbench |
| zansar/ | Python code for the converter runs, the model, the logic and flow benches, code capture, fit, spectra, the crossing table and the datasheet curves |
| tests/ | pytest tests, test inputs under tests/cases/, and planted faults under tests/faults/ |
| signoff/ | the sign-off configurations, the copied limits, and `pending` |
| doc/ | the datasheet, the design review table, the notes on design failures, the crossing table and PNG plots |

Generated files (the synthesised and routed controller and its SPICE netlist, the flow's results, the comparator's GDS and its extraction) go to build/, which is not committed. `cells/dac.spice` is generated by `cells/make_dac.py` and committed beside it, and `make dac` checks that the two agree. `doc/characteristics.rst` and the datasheet's PNG curves are generated by `make datasheet` from a sign-off run and committed.
