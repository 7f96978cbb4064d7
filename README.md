# Potwell CCIA

A current-conveyor instrumentation amplifier (CCIA) for a battery-powered
biopotential front end on IHP SG13G2, built only from 3.3 V devices. Two
current-controlled conveyors drive a matched triode-resistor pair, so the gain
is set by a 4-bit bias code and by a control voltage, with no passive parts.
The layouts are drawn on a primitive library of the project's own.

## 1. Set-up

On a fresh machine with the EDA tools (KLayout, ngspice with its `vlnggen`
script, OpenVAF, Magic, Netgen, xschem, Icarus Verilog, Verilator) and
the IHP SG13G2 kit under `$PDK_ROOT`, two commands install the rest:

    apt-get install -y make rsync patch
    python3 -m venv .venv && .venv/bin/pip install -e .

Set `PDK=ihp-sg13g2` for ngspice; the Makefile exports it.

## 2. Use

The table lists the make targets.

| target | what it does |
|---|---|
| `make signoff` | builds every layout (`build/gds`), netlist (`build/cells`), the register's shared object (`build/rtl`) and the amplifier's LEF (`build/lef`) from source and runs `signoff run signoff/ccia.toml` |
| `make test` | runs the unit tests, among them one that renders every document under `doc/` with docutils and fails on any error or warning, and the register's testbench under Icarus Verilog |
| `make cells` | writes the generated schematics into `cells/` |
| `make lef` | writes the amplifier's LEF abstract from `build/gds/ccia.gds` into `lef/ccia.lef` |
| `make rtl` | builds the gain register `rtl/gain_reg.v` with Verilator through ngspice's `vlnggen` into `build/rtl/gain_reg.so`, which the codes bench loads through d_cosim |
| `make rows` | after `make signoff`: writes each row's worst figure with its corner or sample and its range, from the run's `values.csv`, as a table for the documents (`build/rows/table.rst`) |
| `make codes-check` | runs the codes bench (gain per code written through the register) and the ac_codes bench at tt, and holds each code's gain within 0.2 dB of the AC figure at 1 kHz (`build/codes/report.md`) |
| `make loop-bench` | extracts `cccii_loop` and runs its Rx and IX/ISS bench at every corner, and at ss_cold at 3.0 V and 3.6 V |
| `make loop-extraction` | runs the loop bench on `cccii_loop` extracted with C only and with R and C |
| `make checks` | runs the own centroid, guard-ring and rule checks (LU.b, wide-metal spacing) on every cell |
| `make fit` | fits the hv device table (EKV, triode and flicker noise) again and compares it with `potwell/analysis/devices.toml` |
| `make loop-sizing` | fails when the sizing file does not hold the loop sizes that the hand analysis derives |
| `make sweeps` | runs the Rx against ISS and RA against VC sweeps and holds the sizing forms within 30% |
| `make analysis` | writes the loop's hand analysis beside the extracted loop at every corner (`build/analysis/report.md`) |
| `make blocks` | runs the conveyor and reference block benches on the schematics per corner and supply, writes RA/RB and the gain per corner, and holds the amplifier's gain, supply current and input bias current at tt to their hand forms (`build/blocks/report.md`) |
| `make cmrr-corners` | after `make extraction`: reads the worst cmrr samples of tt and of all seven corners from the schematic cmrr run of `make extraction` (`build/extraction/cmrr_schematic`), runs the probe deck once at each, and holds each to the K1 - K2 hand form (`build/cmrr/report.md`); the probe takes the schematic's seeds, whose mismatch falls on other devices than the extracted netlist's, and the 40 samples at every corner on the extracted netlist are judged by `make signoff` |
| `make power` | runs the shutdown and startup benches at every corner and the psrr bench in the 40 samples, and holds each to a second simulation or a hand estimate (`build/power/report.md`) |
| `make noise` | runs the noise and thd benches at every corner and the supply bench for the input bias current on the schematic, tables each device's noise at tt by matched group beside the hand sum (within 10% at 1 kHz and from 0.5 Hz to 150 Hz), and holds the triode pair's thermal noise to 4kT/R and HD3 of the DC transfer to the thd bench (`build/noise/report.md`) |
| `make crossings` | outside CI: runs the ac, codes, supply, startup, shutdown, reference and conveyor benches once and the cmrr bench in its rows' 40 samples at tt, ss_cold and ff_hot, each at 3.0 V and 3.6 V, on the extracted cells, and judges each figure against its row. It checks that the kit's res and cap corners reach no device of the design, runs the ac bench for VC from 2.8 V to VDD at tt, ss_hot and ff_cold, fails on a miss that no `plan:crossing:` row of `signoff/pending` keeps, and prints its run count and one-core seconds (`build/crossings/report.md`) |
| `make mismatch-500` | runs the cmrr, ac and codes benches in 500 mismatch samples at tt on the extracted amplifier with `signoff sim --samples 500 -j MISMATCH_JOBS` (2 unless set), pinned to the cores in `MISMATCH_CORES` (0 and 1 unless set), and writes each row's worst sample, mean and standard deviation over the samples, the samples under or over each row, and the run count and one-core seconds (`build/mismatch_500/report.md`); outside CI; 1,506 runs in 31,384 one-core seconds, about 4.4 h on two cores, in the run of Potwell CCIA amplifier, Section 3.4; `python -m potwell.analysis.mismatch_500 --run DIR` writes the report from a finished run folder without simulating |
| `make extraction` | after `make signoff`: runs the conveyor, resistor and reference benches on the schematics and on the drawn blocks extracted with C alone and with R and C, and the amplifier's ac, supply, shutdown and startup benches per corner on the schematic and extracted, with the worst cmrr sample of each corner from the two (`build/extraction/report.md`) |
| `make model` | compiles the Verilog-A model `models/ccia.va` with OpenVAF (`build/models/ccia.osdi`) |
| `make model-check` | after `make signoff`: runs the ac_codes, ac, supply and cmrr benches at tt on the model and holds it to the same benches' runs on the extracted netlist in the run of make signoff: the gain per code within 0.3 dB, the mid code's bandwidth within 10%, the supply current within 5% and the CMRR at seed 1 within 3 dB (`build/model/report.md`) |
| `make datasheet` | after `make signoff`: draws the gain and bandwidth per code at tt, the gain against frequency per code as single-pole curves and the histogram of the CMRR samples from the run as SVG, and renders `doc/datasheet.rst` with them to `build/datasheet/datasheet.html`; the plots are not committed |

The project needs the machine's sign-off command `signoff`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Until every part of the plan is
built, a run ends `SIGNOFF OPEN`, and the open items stand in
`signoff/pending`, which CI prints.

## 3. Layout

The table lists the folders.

| folder | contents |
|---|---|
| `potwell/sizing.toml` | device sizes, matched groups with their terminal nets, lone devices of the blocks, and each cell's own guard rings |
| `potwell/primitives` | one generator per primitive (`cc_pair.py`, `mirror.py`, `triode_pair.py`, `binary_mirror.py`, `guard_ring.py`) |
| `potwell/checks` | the own layout checks (`centroid.py`, `guard_ring.py`, `rules.py`) |
| `potwell/blocks` | block generators (`cccii.py`, `active_res.py`, `bias_gen.py`, the amplifier `ccia.py`, which places the drawn blocks and wires them, the stack of rows that the conveyor and the bias generator share, `stack.py`, and `cccii_loop.py` for the loop bench) |
| `potwell/views` | the netlist writer and its templates, the LEF writer (`lef.py`) and the datasheet's plots and HTML (`datasheet.py`) |
| `potwell/analysis` | the device fit, the paper's equations, the loop sizing, the sweeps, the benches' runners, the one ngspice runner (`ngspice.py`) and the studies' shared readers and report writer (`common.py`) |
| `rtl` | the gain register `gain_reg.v` (CODE[3:0] and PD, active-low reset to PD = 1 and code 8) |
| `cells` | SPICE schematics, generated from the sizing file; each device carries its drawn fingers as `ng`; the amplifier `ccia` is built of instances of the blocks |
| `lef` | the amplifier's LEF abstract, written from its layout by `make lef` |
| `benches` | ngspice decks: the loop and RA sweep decks of the hand analysis, the conveyor and reference block benches that signoff runs through the project's own rows, the amplifier's ac (the mid code), ac_codes (gain and bandwidth at each of the 16 codes), codes (the 16 codes written through the register, gain_monotonic and gain_span), cmrr, supply, shutdown, startup, psrr, noise and thd benches, and the study decks, some with device probes, that run with `signoff sim --schematic` alone |
| `symbols` | the amplifier's xschem symbol (`ccia.sym`) and a testbench that uses it (`ccia_tb.sch`), which `tests/test_symbol.py` netlists with xschem, holds to the port order and runs at one operating point at tt |
| `models` | the Verilog-A model of the amplifier at tt (`ccia.va`), its defaults fitted to the extracted amplifier by `python -m potwell.analysis.model_check --fit` |
| `signoff` | the configuration, the copy of the locked specification, the pending list |
| `doc` | the documents in reStructuredText, listed below |
| `doc/datasheet.rst` | the amplifier's datasheet: pins, operating conditions, electrical characteristics after extraction, application notes and views |
| `doc/amplifier.rst` | the amplifier's design, pins, benches and figures per row and corner |
| `doc/design_review.rst` | the design review table |
| `doc/hand_analysis.rst` | the loop's hand analysis |
| `doc/loop_bench.rst` | the conveyor loop measured on extraction |
| `doc/blocks.rst` | the blocks at schematic level |
| `doc/block_layouts.rst` | the block layouts and the amplifier's layout |
| `doc/layout_checks.rst` | the primitive library and the own layout checks |
| `doc/noise.rst` | the amplifier's noise and distortion, the device noise table and the noise sizing attempts |
| `doc/faults.rst` | the faults on drawn cells |
| `doc/budget.rst` | the run budget |
| `tests` | unit tests; `cases/` for inputs the project writes, `fixtures/` for inputs from elsewhere (the plan's toy-run figures), `faults/` for the sign-off's fault patches, `rtl/` for the register's Icarus testbench |

The plan names scipy, numpy, pytest, jinja2, spicelib and klayout from PyPI,
and each is served there. spicelib is not installed, because the project
reads no ngspice raw file: its benches print figures as "name = value" and
the device fit writes plain tables with wrdata, which the project parses
itself.

CI (`.ci/run`) runs every command pinned to cores 0 and 1 with `taskset` and
prints the minutes of the whole run as its last line before the pending
list. doc/budget.rst counts the ngspice runs of a whole sign-off run.
