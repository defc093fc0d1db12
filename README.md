# Fervane

Fervane is a temperature-to-digital converter IP on SKY130 for a duty-cycled wearable patch. It wakes on `en`, converts for 1024 clocks of a 1 MHz clock, raises `done` with the code, and sleeps. A two-bit length input selects a conversion of 128 (fast), 1024 (default, the specification's) or 8192 clocks (fine), and the code has 13 bits, of which a default conversion uses the low 10. A weak-inversion beta-multiplier PTAT bias, started by a one-shot charge kick that leaves no current in the start-up path, and a VGS/R CTAT cell feed a first-order charge-balancing loop. The loop integrates a PTAT copy IX on a MIM capacitor and subtracts IS = IX + IC whenever the comparator asks, so the ones density of its bitstream is IX/(IX + IC). The four PTAT mirror units (both core sides and the IX and IX' copies) rotate through their four positions, a quarter of the conversion each, the CTAT mirror and IS sink halves are chopped at mid-conversion, and the logic is powered down while `en` is low. The host trims the code with a two-point trim, or with a one-point trim at one known temperature, and may add a fixed curvature term after either.

```
 vdda ---+------------------------------------------------------------+
 en -----+--> wake_ctrl --en_late, kick, header (vddl)--------+        |
 clk ----+--------------------------------------+             |        |
         |                                      v             v        |
   +-----v------------+  IX, IX'   +--------------+   +-------------+  |
   | ptat_bias        |----------->| current_     |   | fervane_ctrl|  |
   |  ptat_core  (CC) |            | switch       |   | (SV, on the |  |
   |  res_array  (RP) |            |  IX into vg  |   |  vddl rail) |  |
   |  ptat_mirror     |            |  while clk   |   +-------------+  |
   |  ptat_rotate     |<-- sb0..3 -|  is high     |     |  ^   |       |
   |  ptat_kick       |            |  IS steered  |     |  |   +--> afe_io --> code[12:0], done
   +------------------+            |  by bs       |     |  |        (rot decoded to sb0..3)
   | ctat_cell        |--- IC ---->|              |     |  +-- afe_io <-- length[1:0]
   |  RC in res_array |            +------+-------+     |  |
   +------------------+                   |             |  |
   +------------+                         | vg       bs, chop, rot, int_rst, cmp_en, afe_en
   | vcm_ref    |--vcm--> integrator <----+             |
   | dump node  |         OTA + Cint --> strongarm + SR latch --> cmp_out
   +------------+
```

## Results

Figures are from the whole `signoff run` of each configuration in a .ci/run on a clean clone (SIGNOFF PASS for fervane (23 of 23 items, faults 4 of 4) and for the eight leaf configurations, 523 tests passed, 1465 s on 8 cores from a load average of 0.24), on the schematics with the C-only extracted layouts of the eight drawn leaves: ptat_core, res_array, ptat_mirror, ptat_rotate, ctat_cell, current_switch, integrator and strongarm. Model figures come from the real-number model fed by the same corner's transistor currents. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). Codes are from transistor conversions of the fast length (128 clocks), before trim; errors are after trim unless a row says before trim, the two-point trim at 0 and 70 C of 1024-clock conversions unless a row names another. doc/datasheet.rst gives the timing, the lengths, the transfer, the trims, the resolution and the plots.

<!-- results table: begin -->
<!-- written by tools/write_tables.py from build/signoff/fervane/spec/values.csv, with the bracketed figures from build/stretch_corners/spec, not to be edited by hand -->
| row | figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| startup_time | startup.settle_us, en pin to 1% of the PTAT current, worst of 1.62 and 1.98 V | at most 10 us | 3.17 | 3.43 | 2.91 | met |
| startup_path_current | startup.kick_current_nA after settling | at most 1 nA | 9.40e-5 | 7.13e-6 | 0.00202 | met |
| converting_current | conversion.idd_uA, front end at the largest of 0, 35 and 70 C plus the gate-level logic's own current | at most 20 uA at tt | 7.68 | (6.81) | (9.07) | met |
| shutdown_current | shutdown.idd_nA, en low, clk running, settled, gate-level logic behind the header | at most 100 nA at fast | | | 29.9 | met |
| supply_sensitivity | supply.shift_c, 1.62 to 1.98 V at 35 C, four rotation states averaged | at most 0.5 C | 0.0621 | 0.0621 | 0.0691 | met |
| ota_phase_margin | ota_loop.pm_deg, reset switch open | at least 60 deg | 78.1 | 79.8 | 76.1 | met |
| ctat_phase_margin | ctat_loop.pm_deg | at least 60 deg | 79.7 | 80.4 | 78.4 | met |
| code_monotonic | conversion.code_step_min | at least 1 count | 6 | 6 | 6 | met |
| code_span | conversion.code_span | at least 8 counts at tt | 14 | 13 | 13 | met |
| trimmed_inaccuracy | model_trim.error_max_c, 0 to 70 C after the two-point trim, model | at most 2 C | 0.486 | 0.637 | 0.596 | met |
| untrimmed_spread | model_trim.untrimmed_c, 3 sigma about the mean of 30 seeds at tt, before trim, model | at most 6 C | -3.51, +2.99 | | | met |
| model_agreement | conversion.error_max_counts, model against transistor codes at 0, 35 and 70 C | at most 2 counts | 1 | 0 | 0 | met |
| one_point_inaccuracy (project) | model_trim.one_point_max_c, 0 to 70 C after the one-point trim, c0 from a fine conversion at 35 C, 1024-clock readings, model | at most 1.5 C | 0.565 | 0.745 | 0.866 | met |
| one_point_spread (project) | model_trim.one_point_max_c, the same in each of 30 mismatch samples at tt, largest, model | at most 2 C in each | 1.29 | | | met |
| fine_inaccuracy (project) | model_trim.fine_two_point_max_c, 0 to 70 C after the two-point trim, 8192-clock conversions, model | at most 0.35 C | 0.253 | 0.234 | 0.239 | met |
| fine_corrected_inaccuracy (project) | model_trim.fine_corrected_max_c, the same with the curvature term, model | at most 0.15 C | 0.0720 | 0.0621 | 0.0582 | met |
| fine_resolution (stretch) | noise.resolution_fine_c, rms in the fine length, an estimate from .noise | at most 0.03 C | 0.0336 | 0.0341 | 0.0331 | not met (pending) |
| trimmed_inaccuracy_mid (stretch) | model_trim.error_mid_max_c, 30 to 45 C after trim, model | at most 0.5 C | 0.486 | 0.604 | 0.428 | not met at slow (pending) |
| loop_model_agreement (project) | conversion.loop_model_max_c, the loop's own ratio from its charge balance against the model's, as temperature, largest of 0, 35 and 70 C | at most 0.3 C | 0.0703 | 0.185 | 0.293 | met |
| conversion_energy (stretch) | conversion.energy_nJ | at most 30 nJ at tt | 14.1 | (11.3) | (18.3) | met |
| logic_bench | logic_bench.failures, self-checking bench around the model, every length | 0 | 0 | | | met |
| logic_reset | logic_bench.unknown_outputs, Icarus reset from an unknown start | 0 | 0 | | | met |
| flow_violations | flow.violations, routing, antenna and KLayout DRC of the routed logic | 0 | 0 | | | met |
| flow_slack_slow | flow.slack_slow_ns, worst setup or hold slack, ss 1.44 V -40 C Liberty | at least 0 ns | 0.599 | | | met |
| flow_slack_fast | flow.slack_fast_ns, worst setup or hold slack, ff 1.95 V -40 C Liberty | at least 0 ns | 0.164 | | | met |
| flow_derate | flow.derate_pct, early and late, read back from the final timing session | at least 5% | 5 | | | met |

<!-- results table: end -->

CI runs the gate-level stretch that gives the logic's own current at tt only, where converting_current and conversion_energy are judged; the slow and fast figures in brackets are from `make stretch-corners` (`FERVANE_STRETCH=all signoff sim signoff/fervane.toml conversion --corner tt,slow,fast`, outside CI, 23.6 minutes on 8 cores, on the same circuit, with the same tt figures as CI).

Planted faults: small_kick (startup_time), swapped_resistor_ports (trimmed_inaccuracy: RP and RC swapped at the instance of res_array, 10 C at tt), ones_from_bs and length_on_en_late (logic_bench: the length taken on the en_late edge, where afe_io still holds it low) and, in signoff/ptat_core.toml, pmos_gate_over_dummies (LVS). Each is caught.

Budgets of the drawn signal path, from the same run unless named:

| budget | figure | tt | slow | fast | status |
|---|---|---|---|---|---|
| start-up within 5 us at slow | startup.settle_us | 3.17 | 3.43 | 2.91 | met |
| converting current within 10 uA with the logic | conversion.idd_uA | 7.68 | (6.81) | (9.07) | met; slow and fast from `make stretch-corners` |
| both phase margins at least 70 deg | ota_loop.pm_deg, ctat_loop.pm_deg | 78.1, 79.7 | 79.8, 80.4 | 76.1, 78.4 | met |
| untrimmed 3 sigma within 4 C, 30 seeds, model | model_trim.untrimmed_c | -3.51, +2.99 | (-3.25, +2.82) | (-2.99, +2.73) | met at tt; slow and fast in brackets from `signoff sim signoff/fervane.toml model_trim --corner slow --samples 30` (and fast), outside CI, on the circuit before the loop was drawn |
| integrator output within vcm +/- 0.15 V | conversion.vint_min, vint_max | -0.120, +0.124 | -0.115, +0.114 | -0.149, +0.146 | met as simulated, but the extraction counts 4.6% too much Cint, and at the drawn Cint the fast low side is about -0.156 V (pending) |
| model within 1 count of the transistors | conversion.error_max_counts | 1 | 0 | 0 | met |
| header drop of the logic rail within 50 mV | conversion.logic_rail_drop_mv | 29.0 | (22.5) | (44.5) | met; slow and fast from `make stretch-corners` |
| the loop's own supply shift, 1.62 to 1.98 V at 35 C | conversion.loop_supply_shift_c | (0.44) | (0.44) | (0.48) | printed beside supply.shift_c (0.062 to 0.069 C); from `make stretch-corners` |

The fast length's codes at 0, 35 and 70 C are 61, 67 and 75 at tt, 60, 67 and 73 at slow, and 62, 69 and 75 at fast, untrimmed, and the model gives 61, 68 and 74, 60, 67 and 73, and 62, 69 and 75 from the same corners' block currents. The loop's own ratio, from the charge balance of the same conversions, lies -0.03 to +0.07 C from the model's at tt, -0.19 to -0.15 C at slow and +0.11 to +0.29 C at fast (doc/design_notes.rst, The loop's own ratio against the model). In each conversion the IX position is fed by each of the four units in one quarter (conversion.rotation_units = 4), and model_trim finds each of the 16 unit and position pairs conducting in exactly one state at every corner (rotation_pairs). The gate-level logic holds the fast length that the pins set in its mode register at every corner (conversion.gates_length = 1). From the en pin, en_late follows after 1.02 to 1.30 us over the corners, and the PTAT current is within 1% about 3 us after the en edge, also after a supply ramp with en low and after the shortest en-low gap of 2 us.

The converting current holds the front end (7.12, 6.38 and 8.23 uA at tt, slow and fast, d_cosim logic) and the standard-cell logic's own current (0.557 uA at tt, 0.427 and 0.836 uA at slow and fast), which the conversion bench takes from a stretch of the conversion at 70 C with the synthesised netlist of the product logic on the kit's cells (doc/design_notes.rst, Gate-level logic over a stretch of the conversion, and Gate-level stretch with the wider logic). The shut-down current runs the same netlist behind the header. The logic rail dips 29.0 mV below vdda at the clock edges at tt (conversion.logic_rail_drop_mv), within the header's budget of 50 mV, with the 13.6 pF rail capacitor that the wider logic needs (doc/design_notes.rst, Logic rail dip at the clock edge).

untrimmed_c is the reading at 35 C of a mismatch sample less the same corner's reading without mismatch, both through the nominal transfer T = 0.6481 code - 316.3 C of the typical corner, so it holds the spread from pair, mirror and resistor mismatch alone, before trim. The 30 samples are other draws than in the run before the modes (-3.31 and +3.35 C then): with the same seeds, sample 1 gives mu_35c 0.52984 against 0.53125 before, while tt without mismatch gives 0.53005 in both, and the netlist now holds the length gates and the isolation of code[12:10] in afe_io ahead of the current path. RC / RP mismatches by 0.16% at 1 sigma in the extracted res_array (res_array.ratio_mismatch, 30 samples at tt).

The crossings of the ranges (ss with low R and C at 0 C, ff with high and with low R and C at 70 C, sf and fs at 0 and 70 C, all at 1.62 V) are recorded in doc/crossings.rst (`make crossings`, 41 minutes on 3 cores, SIGNOFF PASS). They were run before the standard-cell logic, the larger logic rail capacitor and the drawn leaves other than ptat_core, and their conversion bench had no logic stretch, so their converting current is the front end's alone.

CI time: the clean-clone .ci/run above took 1465 s on 8 cores, starting from a load average of 0.24 (fervane's sign-off run 1218 s, its spec rows 965 s and its faults 252 s; the tests 122 s), within the 30 minutes by about five and a half minutes. The modes add model sweeps, a bench and a fault, and the wider logic slows the gate-level stretch, which now covers 8 windows; the mismatch samples take their currents every 17.5 C, which halves model_trim's time (doc/design_notes.rst, Mismatch samples from a coarser current sweep, and CI time with the modes). .ci/run prints the load average at its start and end beside its wall time, because parallel ngspice runs slow each other down several times on a shared machine (doc/design_notes.rst, CI time on an idle machine).

## Setting up

The machine needs GNU make, ngspice 45 with its XSPICE code models, Icarus Verilog, Verilator, Yosys with its built-in read_slang, Magic, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (sky130hd platform), the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off command `signoff`. The Python packages of `requirements.txt` are installed by make into `build/venv`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list.

Run a conversion at the typical corner (three conversions of the fast length, 128 clocks selected on the length pins, at 0, 35 and 70 C, transistors with the logic in d_cosim, beside an 8-window stretch with the standard-cell logic that adds the logic's own current and the current sweep that feeds the model, as five ngspice processes of one thread each, and then the model against the codes; about 18 minutes on a quiet machine, most of it the stretch):

    make conversion

Run the tests:

    make test

`make signoff` runs every check of `signoff/fervane.toml` at every corner, and CI (`.ci/run`) runs every configuration in `signoff/` whole. `make stretch-corners` runs the conversion bench at tt, slow and fast with its gate-level stretch, which CI runs at tt only, and with two more conversions at 1.62 and 1.98 V and 35 C for the loop's own supply shift, which CI does not run. `make plots` redraws the datasheet's curves, and `make tables` rewrites the README's results table and the datasheet's electrical and length tables (tools/write_tables.py), from the run folders of the last whole sign-off run. `make crossings` runs the benches once at the crossings of the ranges and rewrites `doc/crossings.rst`; CI does not run it.

## Ports

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | the only supply, 1.62 to 1.98 V; the logic runs from vdda through a header |
| en | input | enable, active high; must stay low until vdda has reached 1.62 V, and low for at least 2 us between conversions |
| clk | input | 1 MHz conversion clock |
| length[1:0] | input | conversion length: 00 1024 windows, 01 128 (fast), 10 8192 (fine), 11 reserved, runs 1024; taken once, about 2 clocks after en_late rises, so it must be steady from before en rises |
| code[12:0] | output | ones count of the last conversion, valid while done is high, 0 while done is low; a conversion of N windows reads at most N - 1, so the default length uses code[9:0] |
| done | output | high from the end of a conversion until en falls |

A conversion takes 148, 1044 or 8212 clocks from en_late (en delayed by 1 to 2 us) to done in the fast, default and fine lengths: 2 to synchronise, 16 of wake, 2 of integrator reset and the 128, 1024 or 8192 windows of the conversion. doc/datasheet.rst gives the lengths' resolution, energy and errors after each trim, and the trims as the host applies them: the two-point trim at 0 and 70 C, the one-point trim at 35 C from one fine conversion with the design constant TI = 318.6 C, and the curvature term k = -1.765e-4 per C that the host may subtract after either.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; afe_io.spice is typed out by afe_io.py. ptat_bias and fervane_afe hold only instances and estimated wire loads |
| benches | ngspice decks, one a bench, the includes they share, the command benches that write their decks (conversion.py with its logic stretch in conversion_logic.py and the model against its codes, startup.py and supply.py, which find devices by their nets, and noise.py, the resolution estimate from .noise), the decks of the drawn leaves' own configurations, and the logic bench (benches/logic) |
| rtl | fervane_ctrl, its d_cosim wrapper, and the Yosys script that writes it as the kit's standard cells |
| model | the real-number model of the front end around fervane_ctrl, which runs every length, and the model_trim bench with the trim arithmetic of the host (two-point, one-point, curvature term) |
| layout | one Magic script a drawn leaf (ptat_core, res_array, ptat_mirror, ptat_rotate, ctat_cell, current_switch, integrator, strongarm), the drawing primitives they share (primitives.tcl) and their make rules |
| tools | the gm/ID table tool, the reader of decks and printed figures (decks.py), the plot scripts, and the writer of the README's and the datasheet's tables from a sign-off run (write_tables.py) |
| signoff | the configurations (fervane and one for each drawn leaf), the locked limits and the pending list |
| flow | the OpenROAD flow configuration of fervane_ctrl and the script that runs it and reads its reports |
| crossings | the configuration of the crossings runs and the writer of their record |
| doc | datasheet, design review, design notes, the crossings record and the plots |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |

Devices are sized from gm/ID tables that `make gmid` builds in build/gmid by sweeping nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt over L, at tt, ss and ff and at 0, 27 and 70 C. `build/venv/bin/python tools/gmid.py lookup DEVICE --l L --corner tt --temp 27 --gmid X` reads them.

![gm/ID against current density](doc/plots/gmid_temperature.png)

The transit frequency and the intrinsic gain gm ro against gm/ID of the four device types, from the same tables (tt, 27 C, L 2 um, |VDS| 0.6 V):

![transit frequency against gm/ID](doc/plots/gmid_ft.png)

![intrinsic gain against gm/ID](doc/plots/gmid_gain.png)

## Layout

Eight leaves of the current path and the loop are drawn, each by one Magic script in layout/ with the kit's device generators (`make layout` writes build/gds/LEAF.gds): ptat_core, res_array, ptat_mirror, ptat_rotate, ctat_cell, current_switch, integrator and strongarm. Every script sources the drawing primitives of layout/primitives.tcl, whose closing step writes the GDS, runs Magic's full rule check and refuses a leaf with a pin under another net's metal on the layer above. Every leaf ties its substrate with a p-tap ring and has vssa as a port. Each has a configuration of kind analog in signoff/ that runs DRC, LVS and C-only extraction and one row on the extracted leaf alone, and in signoff/fervane.toml every bench simulates them from their extraction. vcm_ref, ptat_kick, wake_ctrl and afe_io are simulated from their schematics, and the wires between leaves are estimated capacitors in ptat_bias and fervane_afe.

| leaf | size | matching | row of its own configuration | limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| ptat_core | 56.2 x 54.1 um | 3x3 NMOS pair with M1 in the centre, PMOS units A B C D D C B A, dummies, guard rings | gate_line, vbp line of the extracted core | at most 3 pF | 0.277 | 0.264 | 0.289 |
| res_array | 38.6 x 73.7 um | RP and RC from one w 0.69 unit, RP in slots 3, 11, 17 and 25 of 29, a dummy at each end | ratio_mismatch, RC / RP at 1 sigma, 30 samples | at most 0.2% | 0.16% | | |
| ptat_mirror | 42.5 x 36.4 um | cascodes in one row between dummies, NMOS cascode pair between dummies, RCP as 24 units of l 19.07, listed as such in the schematic | vbp_line | at most 0.15 pF | 0.086 | 0.084 | 0.088 |
| ptat_rotate | 21.0 x 31.1 um | 4 x 4 switch matrix, unit (p - k) mod 4 in row p and column k, dummies at the row ends, p-tap ring on vssa outside the n-well | switch_nodes, largest unit or position node | at most 0.1 pF | 0.023 | 0.023 | 0.023 |
| ctat_cell | 54.9 x 33.1 um | Mc in five fingers between dummies, mirror halves a b b a between l 8 dummies on one diffusion, equal tracks to both halves | ctat_loop_margin, CTAT loop with this leaf extracted | at least 70 deg | 79.9 | 80.6 | 78.7 |
| current_switch | 54.6 x 25.8 um | steering switches of w 0.42, IS sink halves a b b a on one diffusion between l 8 dummies, cascodes between dummies | virtual_ground_load, vg capacitance of the leaf | at most 0.05 pF | 0.0112 | 0.0080 | 0.0111 |
| integrator | 88.7 x 52.0 um | input pair xm2 xm1 xm1 xm2 and mirror xm4 xm3 xm3 xm4 between dummies, Cint as two halves of two 23.5 um MIM units side by side, bottom plates on vint | integrator_loop_margin, loop margin with the switch open | at least 70 deg | 78.2 | 80.0 | 76.3 |
| strongarm | 32.1 x 18.1 um | input pair between end dummies on one diffusion, the halves mirrored about one axis, the latch nodes crossing between vdda shields | resolve_time, 1 mV resolved | at most 10 ns | 4.93 | 7.50 | 3.95 |

Each row comes from the configuration's whole `signoff run` in the same CI run, on the extracted leaf (SIGNOFF PASS for each, with zero DRC errors and an LVS match).

From the left: ptat_core, res_array, ptat_mirror (RCP on its right), ptat_rotate, ctat_cell, current_switch, integrator (the four Cint units on its right) and strongarm, at one scale (`make layout-plot`, which writes doc/plots/layout.png from the GDS files with tools/plot_layout.py).

![drawn leaves](doc/plots/layout.png)

## Known limits

The logic's own current enters the converting current from a stretch of the conversion (en to the 8th window at 70 C) with the standard-cell netlist of the product logic in its fast length, and a whole conversion with the standard-cell logic is not run, because it takes many times as long as the d_cosim conversion; CI runs the stretch at tt only. The transistor conversions run the fast length; the default and fine lengths are run by the model and the logic bench. vcm_ref, ptat_kick, wake_ctrl and afe_io are simulated from their schematics, and signoff/pending lists them. The untrimmed reading at 35 C through the typical transfer moves by -5.2 C at slow and +5.8 C at fast (model_trim.reading_35c, model, without mismatch), which either trim removes. The resolution is an estimate from .noise, because ngspice's devices are silent in transient, and the fine length's estimate (0.034 C rms) misses its stretch row of 0.03 C.
