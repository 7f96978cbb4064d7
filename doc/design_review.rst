================================
Potwell CCIA design review table
================================

This document keeps the findings of the design review of the CCIA plan, the
fix taken for each and the project's test or run that covers it. The findings
are those of the CCIA design review, Section 1, and the plan in Potwell CCIA
architecture has been changed for every one of them. Severity is as reported.

1. Findings
===========

1.1 Failing cases and fixes
---------------------------

The table below states each failing case of the first plan and the fix now in
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 44 43

   * - id
     - severity
     - failing case
     - fix
   * - R1
     - high
     - Y drove the gates of complementary followers with every body at a rail, so the X devices carried 0.95 V more back-bias than the followers. At tt, 27 C and mid code the X branch carried 2 nA instead of 1.8 µA (gain -39 dB), and width trims held at 27 C only (IX/ISS 0.46 at ss_cold and 1.61 at ff_hot).
     - The conveyor is the reference paper's translinear loop. Y is the joined source of diode-connected M1 (nmos) and M5 (pmos), and M2 and M6 share their gates with their sources at X, so both devices of each matched pair have their sources at the same potential. With ideal bias the toy loop kept IX within 6% of ISS at every corner.
   * - R2
     - high
     - A beta-multiplier reference without a start-up circuit converged at PD = 0 in every operating-point bench, while a transient from power-down stayed at 2 pA for 200 µs. No row of the specification would have failed.
     - A binding startup_time row (100 µs, 40 samples) is part of the specification. The startup bench starts from the PD = 1 operating point and prints the simulated time when the output never settles, and a planted fault removes the start-up device.
   * - R3
     - medium
     - With VC tied to VDD, RB ran at 2.6 V of overdrive against 0.63 V for RA, so RA/RB alone moved +1.65 dB at ss_cold and -1.0 dB at ff_hot. At VDD = 3.0 V the gain rose by 5.3 dB to 25.3 dB, and at VC = 2.8 V the bandwidth fell to 270 kHz at ss_cold.
     - RB is biased at the gate drive and body bias that RA has at nominal VC (a pmos beta multiplier hung from REF), so the gain is a ratio of like conductances over supply as well. Binding rows hold at nominal VC, the VC range is reported beside them, and the 3.0 V case is a crossing of the study.
   * - R4
     - medium
     - The centroid check grouped devices by drain net. Both halves of a pair can share a drain net, so a pair drawn AABB passed and a group that cannot be split raised no error.
     - Matched groups are declared with the terminal nets of each device. Devices are assigned by the whole net tuple, and a declared group that is missing or cannot be split fails.
   * - R5
     - medium
     - The guard-ring check asked for any closed ring around every nmos region. With a block's ring removed, each device still sat inside its primitive's ring, so the planted fault passed.
     - Each listed cell must hold its own closed rings as declared. A ring of an enclosing or enclosed cell does not count.
   * - R6
     - medium
     - The gain budget used gm2 + gm6 and left out the source transconductance and the body factor. The bandwidth row bounds RA(tt) at about 178 kΩ, which the first plan did not state.
     - Rx is budgeted from the source transconductance in an all-region form. The bandwidth row is a sizing limit on RA, with Cb taken from the extracted output net at wcs.
   * - R7
     - medium
     - A whole sign-off run holds about 364 ngspice runs, and ngspice here starts two threads per run by default (12.7 s to 37.8 s per codes bench run). The estimate of 25 to 44 minutes on two cores exceeded a 30 minute CI slot (the plan now allows 60 minutes).
     - Every run uses one thread, set in [spice] init. The codes bench clocks the register only during writes with a step of 100 ns or more, and the first landing times a whole run pinned to two cores.
   * - R8
     - low
     - Input noise came out at 172 nV/rtHz to 500 nV/rtHz from flicker noise, with the Z mirrors and bias sources as the largest contributors, while the first plan enlarged only the followers.
     - Noise is budgeted device by device from the kit's .noise runs, and gate area goes to the mirrors and bias sources as well.
   * - R9
     - low
     - Without mismatch the common-mode gain is solver residue (-244 dB), so a CMRR comparison of the Verilog-A model with the extracted netlist at tt cannot detect an error of a factor of 2.
     - The model's CMRR is compared at one fixed mismatch seed.
   * - R10
     - low
     - Halving M5 moved the gain to about 22.5 dB, which is inside the gain_mid row, so a mild form of the planted fault would not be caught.
     - The planted fault narrows M5 to a quarter of its width, which moves the gain by about 6 dB and must fail at tt alone. The design is not changed for it.

1.2 Coverage
------------

The project now holds the conveyor loop, the whole primitive library, the
three blocks and the amplifier at schematic level (Potwell CCIA blocks at
schematic level; Potwell CCIA amplifier).
``make signoff`` runs ``signoff run signoff/ccia.toml`` on eleven library cells
(cccii_loop and two test instances of each primitive), and ``make checks``
runs the own centroid, guard-ring, LU.b and wide-metal checks on each of them. The loop bench, ``python -m potwell.analysis.loop_bench``,
prints Rx and IX/ISS of a cccii_loop netlist at every corner of the
specification. It takes the schematic by default and the extracted netlist
through --netlist. The hand analysis (Potwell CCIA loop hand analysis) sizes
the loop and compares its forms with ngspice.
The sizing file potwell/sizing.toml declares each matched group with the
terminal nets of its devices and lists the rings that each cell draws itself.

The table below gives the part of the project that covers each finding now and
the parts that are pending. Pending parts stand in signoff/pending until they
are built.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - id
     - covered now
     - pending
   * - R1
     - Loop bench IX/ISS of the extracted loop at every corner, in ``make analysis``. The conveyor block bench's IX/ISS at every corner (row conveyor_ix_ratio, on the schematic). The amplifier's ac bench on its schematic: gain_mid at the seven corners, 19.73 dB to 20.52 dB, and gain_mid_mismatch in the 40 tt samples, 19.41 dB to 20.94 dB (``make signoff`` on commit 2abe84a, Potwell CCIA amplifier).
     - The gain_mid rows after extraction (ccia:spec:gain_mid, ccia:spec:gain_mid_mismatch).
   * - R2
     - The bias generator's start-up device MS and the kick MK (Potwell CCIA amplifier, Section 7.2). The startup bench starts from the PD = 1 operating point and reads at most 4.95 µs (ss_cold) at the seven corners and 3.48 µs to 4.17 µs in the 40 tt samples (startup_time and startup_time_mismatch on the schematic, ``make signoff`` on commit 2abe84a). The fault startup_removed of ``make signoff`` removes MS and MK and is caught by spec:startup_time at the seven corners. tests/test_faults.py runs the same patch.
     - The startup_time rows after extraction (ccia:spec:startup_time, ccia:spec:startup_time_mismatch).
   * - R3
     - The bias generator's RB with its gate at VDD and its drain at REF. ``make blocks`` in CI tables RA/RB per corner (2.085 to 2.140) and the gain with ISS from the reference (19.44 dB to 20.46 dB), and runs the reference bench at 3.0 V and 3.6 V. The amplifier's gain at 3.3 V spreads 0.80 dB over the corners (19.73 dB to 20.52 dB, ``make signoff`` on commit 2abe84a).
     - None for the amplifier's rows. ``make crossings`` meets every binding row at 3.0 V and 3.6 V at tt, ss_cold and ff_hot on the extracted amplifier, with the gain at 19.15 dB to 20.57 dB, and reports the gain and bandwidth over VC (Potwell CCIA amplifier, Sections 8 and 9). Iref and ISS at mid code miss their own rows at 3.0 V at tt and ss_cold, and are kept as listed cases (plan:crossing:reference_iref_3v0_tt and three more rows).
   * - R4
     - Matched groups with terminal nets in potwell/sizing.toml. potwell/checks/centroid.py assigns devices by the whole net tuple on every cell in CI (``make checks``), with a test in which one pair is broken alone, and the centroid_broken fault of ``make signoff``. The drawn conveyor's four groups and the triode pair each have a centroid offset of 0.000 µm (Potwell CCIA block layouts, Section 2).
     - None.
   * - R5
     - Rings that each cell draws itself, declared in potwell/sizing.toml. potwell/checks/guard_ring.py requires each cell's own closed rings on every cell in CI (``make checks``), with a nested case whose outer ring is missing, and the ring_removed fault of ``make signoff``, which since commit f9961aa removes the drawn conveyor's own ring.
     - None.
   * - R6
     - Rx from the source transconductance in all-region form, held within 30% of the Rx sweep by ``make test``. The loop sizing bounds RA from the bandwidth row. The amplifier's bandwidth on its schematic: 1009 kHz at ss_hot, the least corner, and 1349 kHz in the least tt sample (bandwidth_mid and bandwidth_mid_mismatch, ``make signoff`` on commit 2abe84a).
     - The bandwidth_mid rows with Cb from the extracted output net (ccia:spec:bandwidth_mid, ccia:spec:bandwidth_mid_mismatch).
   * - R7
     - One ngspice thread for every deck, set in [spice] init of signoff/ccia.toml. The CI log prints the minutes of a whole sign-off run.
     - Codes bench with the register clocked only during writes.
   * - R8
     - None.
     - Noise bench. Noise table of the hand analysis.
   * - R9
     - None.
     - CMRR comparison of the Verilog-A model at one fixed mismatch seed.
   * - R10
     - The m5_quarter fault of ``make signoff`` narrows M5 to 2 of its 8 fingers in a copy of the sizing file. signoff catches it on spec:gain_mid at the seven corners, 23.88 dB to 24.83 dB (commit 2abe84a). The design is unchanged.
     - None.

2. Found sound
==============

The review found the following parts of the first plan sound. Every figure
below is from the first plan, before the fixes of Section 1.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - result
   * - shutdown current
     - 1 pA to 3 pA at 27 C and 0.14 nA at ff_hot (case S1 of Section 3 adds a rule for how it is counted)
   * - gain span
     - over 20 dB against the 8 dB row
   * - supply current at code 15
     - about 46 µA in the first plan's accounting, less in the new loop
   * - CMRR
     - at least 60 dB in 40 samples at tt (case S2 of Section 3 extends it to the other corners)
   * - THD
     - within its row
   * - RA sizing form
     - within 8% of simulation from VC = 2.8 V to 3.3 V (the project's own RA sweep gives up to -14.0%, see Potwell CCIA loop hand analysis)
   * - register build
     - ``ngspice vlnggen`` with Verilator
   * - mismatch study
     - ``signoff sim --samples 500``

3. Cases from a second review of the plan
=========================================

A second review of the plan found three further cases. Each holds for the plan
as it stands, and each gives a rule for a part that is not built yet. The
parts are pending and stand in signoff/pending. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - id
     - failing case
     - rule
     - status
   * - S1
     - In power-down the plan pulls the reference's pmos gate rail to VDD. The diode-connected pmos has its source and n-well at REF (1.65 V), so its p+ drain at 3.3 V forward-biases the junction to the n-well and current flows from VDD into REF. A shutdown figure that sums the VDD and REF currents with their signs can net this to zero.
     - In power-down the bias generator pulls the pmos gate rail to REF, not to VDD. The supply and shutdown benches add only the current drawn out of each source, so current returned into REF cannot cancel current drawn from VDD.
     - Covered on the schematic. In power-down the switch MQG pulls the reference pair's gate rail PG to REF (Potwell CCIA amplifier, Section 7.1). The supply and shutdown benches add only the current drawn out of VDD and out of REF; the shutdown bench reads 1 pA to 100 pA at 27 C, and each block alone sums to the amplifier's figure at tt. After extraction the shutdown bench reads 6.7 pA (ss) to 39.8 pA (ff) at 27 C in the CI run on commit ed70c88 (``make signoff``), with every node given 1e15 Ω to ground so that the powered-down operating point converges (Potwell CCIA run budget, Section 3).
   * - S2
     - CMRR runs with mismatch at tt only. Without mismatch the CMRR is solver residue, so the other six corners pass trivially, although the ISS sink is nearest to triode at ss_cold.
     - The study of Potwell CCIA architecture, Section 8.3, runs the cmrr bench with the 40 mismatch seeds at each of the other six corners, and every sample must reach 50 dB.
     - Covered on the schematic. ``make cmrr-corners`` in CI runs the cmrr bench in the 40 samples at every corner and fails on a sample under 50 dB. From commit 2abe84a the cmrr row of ``make signoff`` takes the same 40 samples at every corner, and the worst is 70.5 dB at ss_cold on the schematic. On the extracted amplifier in the CI run on commit ed70c88 (``make signoff``) the worst is 70.3 dB (ss_cold sample 6), and ``make cmrr-corners`` now holds the hand form at the worst samples of the schematic cmrr run of ``make extraction`` (Potwell CCIA amplifier).
   * - S3
     - The startup bench names no code. At code 0 ISS is 0.2 µA and start-up can take longer than 100 µs, while a run at code 8 passes.
     - The startup bench runs at codes 0, 8 and 15 with a fixed non-zero differential input (a zero output has no 1% band). It takes the final value from the operating point at that code and prints the longest of the three times as t_settle_us.
     - Covered on the schematic. The startup bench runs codes 0, 8 and 15 with a fixed 10 mV differential input, takes each final value from the operating point at that code with PD = 0, stops at 120 µs, and prints the longest time; code 0 is the slowest at every corner on the schematic (Potwell CCIA amplifier, Section 7.2). From commit 23a26d3 it integrates with Gear's method at steps of at most 1 µs (Potwell CCIA run budget, Section 3), and on the extracted amplifier it reads 4.22 µs (ff_hot) to 7.29 µs (ss_cold) in the CI run on commit ed70c88 (``make signoff``).

4. Cases from a third review of the plan
========================================

A third review read the plan against the loop at its real sizes and ran each
case in ngspice with the kit's hv models (CCIA design review, Section 4). The
table below gives each case, its fix and what covers it now. A part that is
not built names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - medium
     - RA was taken as a 50 mV secant, which reads 5.0% to 5.3% above the small-signal resistance at VDS = 0, so every gain figure built on it read 0.55 dB to 0.75 dB high.
     - RA is the resistance at VDS = 0. benches/ra_sweep.sp steps the drain 5 mV either side of the source, and the device fit takes its triode form the same way on a device of the active resistor's size (0.6/5 µm), because a narrow device sits about 13% above the 10/1 µm fit.
     - tests/test_sweeps.py holds RA at VDS = 0 to the kit notes' 110 kΩ (tt), 151 kΩ (ss_hot) and 75 kΩ (ff_cold) within 2%. ``make sweeps`` and ``make analysis`` in CI. The amplifier's ac bench reads 0.07 dB to 0.16 dB above the gain predicted with RA at VDS = 0 at every corner, and ``make blocks`` holds tt within 1 dB. The gain after extraction stands in ccia:spec:gain_mid.
   * - T2
     - medium
     - The loop bench held the Z drains at fixed 2.65 V and 0.65 V, where a real Z diode sits 0.975 V below VDD at ss_cold, so IX read up to 10% high.
     - The loop bench loads the X drains with diode-connected devices of the Z mirror size from the sizing file (4/2 µm, table [z_mirror]).
     - tests/test_loop_bench.py holds IX/ISS at ss_cold to the second simulation (0.89 at 3.3 V, 0.81 at 3.0 V) within 0.02, and the ZT level to 0.975 V below VDD. ``make loop-bench`` in CI. The conveyor block bench (benches/conveyor.sp) holds IX/ISS and IZ/IX within 10% of unity at every corner through the rows conveyor_ix_ratio and conveyor_iz_ratio, on the netlist extracted with R and C since the conveyor is drawn (IX/ISS 0.928 at ss_cold).
   * - T3
     - medium
     - Z mirrors of 1000 µm² a device put their pole at 0.25 MHz to 0.71 MHz at ss_hot, under the bandwidth row once combined with the output pole.
     - Every signal node other than the outputs keeps its pole above 2.5 MHz at ss_hot, and noise area goes to the bias sources, the distribution and the reference first.
     - The conveyor's Z mirrors stand at 20/2 µm (top) and 10/2 µm (bottom). The conveyor block bench holds the bandwidth of its Z current above 2.5 MHz on the extracted conveyor (row conveyor_bandwidth, least 19.5 MHz at ss_hot, 6% to 7% under the schematic from the wiring capacitance), and the amplifier's bandwidth is 1009 kHz at ss_hot on its schematic (commit f9961aa). After the amplifier's extraction it stands in ccia:spec:bandwidth_mid, and the noise area in plan:study:noise_table.
   * - T4
     - medium
     - The sizing reader fixed every pmos body to VDD. With the reference pmos wells at VDD, Iref fell 38% at tt and the diode node reached 0.114 V at ss_cold and 3.6 V. RB at its real 0.09 V to 0.12 V VDS sits 9% above its VDS = 0 value.
     - The reference pmos pair sits in its own n-well tied to REF by its own ntap ring, and RA and RB are sized at their real operating points.
     - The sizing reader and netlist writer take a pmos body at REF in a block (tests/test_sizing.py), and the bias_gen schematic holds the pair in its well at REF. The reference bench holds Iref per corner (row reference_iref) on the schematic. The ring around that well stands in plan:rule:reference_well, and the layout in plan:cell:bias_gen.
   * - T5
     - medium
     - Benches that read device currents with @m probes fail on extracted netlists, where devices are renumbered, and any ngspice error voids the run.
     - Sign-off benches read only source currents and node voltages, and IX over ISS comes from a conveyor block bench with ammeters on its ports.
     - The loop bench reads only the ammeters and node voltages and runs unchanged on the netlist extracted with R and C (``make loop-bench``, ``make loop-extraction``). The project's ngspice runner fails a run on any error line. The conveyor block bench derives the X current from the block's VDD current, and the study deck benches/conveyor_probe.sp compares that derivation with the device currents on the schematic. The conveyor and resistor benches run unchanged on the extracted cccii and active_res in ``make signoff`` and ``make extraction``.
   * - T6
     - medium
     - Start-up at three codes adds about 94 transients to a sign-off run, for an estimate of 35 to 74 minutes against the 60-minute limit, and a printed time gates nothing.
     - The run is budgeted by count, runs times one-core seconds under 40 minutes on two cores, with the startup transient stopped at a fixed 120 µs.
     - .ci/run pins every command to cores 0 and 1 and prints the minutes of the whole run. The count table is in Potwell CCIA run budget. The startup bench stands in ccia:spec:startup_time.

5. Cases from a fourth review of the plan
=========================================

The lock was restructured before a fourth review (CCIA design review,
Section 5). Each binding row is now judged at the seven corners by a row
without samples and in 40 tt samples by its ROW_mismatch row, and the CMRR
rows take their 40 samples at every corner. The review read the changed plan
with the landed project. The table below gives each case, its fix and what
covers it now. A part that is not built names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The planned gain fault reused the conveyor generator's Z strap cut, which opens both conveyors once ccia places the cell twice. The Z pin still carries one mirror's current, whose DC shift moves the triode pair's resistance. With the pin on the top mirror the gain read 19.6 dB, 21.4 dB and 18.2 dB at tt, ss_hot and ff_cold, inside the row, and 12.4 dB with it on the bottom mirror. One conveyor opened with the pin on the top mirror read 19.9 dB, 20.9 dB and 19.1 dB.
     - The strap cut stays as the fault of lvs:cccii. A second entry cuts one conveyor's Z wire to OUTP in the amplifier generator. It reads 13.9 dB to 14.3 dB and must fail lvs:ccia and spec:gain_mid at every corner.
     - The strap cut z_open is caught by lvs:cccii. The amplifier generator's Z-wire cut tests/faults/z_cut.patch leaves the first conveyor's Z port off the OUTP track, and its two entries z_cut_lvs and z_cut_gain are caught in the CI run on commit ed70c88 (``make signoff``): lvs:ccia reads 38 nets in the layout against 37 in the schematic, and spec:gain_mid reads 13.41 dB (ss_cold) to 14.29 dB at the seven corners on the extracted amplifier. In ``make signoff`` on commit 1a67301 the z_open build stopped in the amplifier generator, whose OUTP and OUTN tracks met once the conveyor lost its Z strap; from commit 0b71f32 the generator moves a track clear of another net's, and in the CI run on commit ed70c88 the patched copy builds and lvs:cccii catches it.
   * - U2
     - high
     - m5_quarter and startup_removed patched the sizing file and were built with ``make cells`` alone. Once ccia is drawn its rows run on the netlist extracted from the unchanged GDS, so the gain stays at 19.3 dB to 20.9 dB and the start-up at about 4 µs, and neither fault is caught.
     - Both entries build with ``make cells gds``. A patch that removes a device also keeps its generator drawing, because a device missing from a row must not stop the build.
     - The [[fault]] entries m5_quarter and startup_removed in signoff/ccia.toml build with ``make cells gds``, and the copy's amplifier is drawn from its patched blocks. In the CI run on commit ed70c88 (``make signoff``), on the extracted amplifier, spec:gain_mid catches m5_quarter (23.62 dB to 24.63 dB at the seven corners) and spec:startup_time catches startup_removed (119 µs at every corner). The generators leave out a row whose devices are removed (tests/test_blocks_layout.py). The demonstration on the drawn conveyor is recorded in Potwell CCIA faults on drawn cells, Section 2.
   * - U3
     - medium
     - The budget left out the codes bench. At 13 s to 38 s a codes run the schematic total is 1,560 to 2,910 core-seconds. With the slowdown of R and C extraction at 3 and a 25 s codes run the whole CI reaches 62 minutes, over the 60-minute limit.
     - The codes bench is timed when it first runs and counted. The R and C slowdown is measured on the drawn conveyor now. The ac bench sweeps only the mid code in sign-off.
     - The sign-off ac bench sweeps the mid code alone, and gain and bandwidth per code run in their own deck benches/ac_codes.sp, held at the seven corners by the stretch row bandwidth_codes. On the extracted amplifier the codes bench takes 38 s a run on one core and the startup bench 32 s, after the shortening of Potwell CCIA run budget, Section 3. The whole sign-off run took 46 min 57 s on cores 0 and 1 in ``make signoff`` on commit 1a67301, over the 40 minutes of the plan, and the miss stands in signoff/pending (plan:budget:signoff_time). The CI run on commit ed70c88, which adds the noise and thd benches, was timed on a machine loaded by other runs, so its time does not measure the budget (Potwell CCIA run budget, Section 4).
