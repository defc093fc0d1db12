# Fervane

Fervane is a temperature-to-digital converter IP on SKY130 for a duty-cycled wearable patch. It wakes on `en`, converts for 1024 clocks of a 1 MHz clock, raises `done` with a 10-bit code, and sleeps. A weak-inversion beta-multiplier PTAT bias, started by a one-shot charge kick that leaves no current in the start-up path, and a VGS/R CTAT cell feed a first-order charge-balancing loop. The loop integrates a PTAT copy IX on a MIM capacitor and subtracts IS = IX + IC whenever the comparator asks, so the ones density of its bitstream is IX/(IX + IC). The four PTAT mirror units (both core sides and the IX and IX' copies) rotate through their four positions, a quarter of the conversion each, the CTAT mirror and IS sink halves are chopped at mid-conversion, and the logic is powered down while `en` is low.

```
 vdda ---+------------------------------------------------------------+
 en -----+--> wake_ctrl --en_late, kick, header (vddl)--------+        |
 clk ----+--------------------------------------+             |        |
         |                                      v             v        |
   +-----v------------+  IX, IX'   +--------------+   +-------------+  |
   | ptat_bias        |----------->| current_     |   | fervane_ctrl|  |
   |  ptat_core (CC)  |            | switch       |   | (SV, on the |  |
   |  ptat_rotate     |<-- sb0..3 -|  IX into vg  |   |  vddl rail) |  |
   |  ptat_kick       |            |  while clk   |   +-------------+  |
   +------------------+            |  is high     |     |  ^   |       |
   | ctat_cell        |--- IC ---->|  IS steered  |     |  |   +--> afe_io --> code[9:0], done
   +------------------+            |  by bs       |     |  |        (rot decoded to sb0..3)
   +------------+                  +------+-------+     |  |
   | vcm_ref    |--vcm--> integrator <----+ vg       bs, chop, rot, int_rst, cmp_en, afe_en
   | dump node  |         ota5t + Cint --> strongarm + SR latch --> cmp_out
   +------------+
```

## Results

Figures are from the whole `signoff run signoff/fervane.toml` of a .ci/run on a clean clone (SIGNOFF PASS for fervane and ptat_core, 224 tests passed, 32 minutes on 8 cores), on the schematics with the C-only extracted layout of ptat_core. Model figures come from the real-number model fed by the same corner's transistor currents. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). Codes are from 128-clock transistor conversions, before trim. doc/datasheet.rst gives the timing, the transfer, the trim and the plots.

| row | figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| startup_time | startup.settle_us, en pin to 1% of the PTAT current, worst of 1.62 and 1.98 V, extracted core | at most 10 us | 3.11 | 3.38 | 2.85 | met |
| startup_path_current | startup.kick_current_nA after settling | at most 1 nA | 9e-5 | 7e-6 | 0.002 | met |
| converting_current | conversion.idd_uA, front end at the largest of 0, 35 and 70 C plus the gate-level logic's own current | at most 20 uA at tt | 7.40 | 6.62 | 8.65 | met |
| shutdown_current | shutdown.idd_nA, en low, clk running, gate-level logic behind the header | at most 100 nA at fast | | | 6.08 | met |
| supply_sensitivity | supply.shift_c, 1.62 to 1.98 V at 35 C, four rotation states averaged | at most 0.5 C | 0.070 | 0.069 | 0.079 | met |
| ota_phase_margin | ota_loop.pm_deg, reset switch open | at least 60 deg | 77.8 | 79.5 | 75.7 | met |
| ctat_phase_margin | ctat_loop.pm_deg | at least 60 deg | 80.7 | 81.5 | 79.4 | met |
| code_monotonic | conversion.code_step_min | at least 1 count | 6 | 6 | 6 | met |
| code_span | conversion.code_span | at least 8 counts at tt | 14 | 12 | 13 | met |
| trimmed_inaccuracy | model_trim.error_max_c, 0 to 70 C after the two-point trim, model | at most 2 C | 0.55 | 0.49 | 0.44 | met |
| untrimmed_spread | model_trim.untrimmed_c, 3 sigma about the mean of 30 seeds at tt, before trim, model | at most 6 C | -3.68, +3.07 | | | met |
| model_agreement | model_agreement.error_max_counts, model against transistor codes at 0, 35 and 70 C | at most 2 counts | 1 | 1 | 1 | met |
| trimmed_inaccuracy_mid (stretch) | model_trim.error_mid_max_c, 30 to 45 C after trim, model | at most 0.5 C | 0.36 | 0.49 | 0.44 | met |
| conversion_energy (stretch) | conversion.energy_nJ | at most 30 nJ at tt | 13.6 | 10.9 | 17.5 | met |
| logic_bench | logic_bench.failures, self-checking bench around the model (633 checks) | 0 | 0 | | | met |
| logic_reset | logic_bench.unknown_outputs, Icarus reset from an unknown start | 0 | 0 | | | met |
| flow_violations | flow.violations, routing, antenna and KLayout DRC of the routed logic | 0 | 0 | | | met |
| flow_slack_slow | flow.slack_slow_ns, worst setup or hold slack, ss 1.44 V -40 C Liberty | at least 0 ns | 0.568 | | | met |
| flow_slack_fast | flow.slack_fast_ns, worst setup or hold slack, ff 1.95 V -40 C Liberty | at least 0 ns | 0.147 | | | met |
| flow_derate | flow.derate_pct, early and late, read back from the final timing session | at least 5% | 5 | | | met |

Planted faults: small_kick (startup_time), short_ctat_resistor (trimmed_inaccuracy), ones_from_bs (logic_bench) and, in signoff/ptat_core.toml, pmos_gate_over_dummies (LVS). Each is caught.

The 128-clock codes at 0, 35 and 70 C are 61, 67 and 75 at tt, 60, 66 and 72 at slow, and 63, 69 and 76 at fast, untrimmed, and the model gives 61, 68 and 74, 60, 66 and 73, and 62, 69 and 76 from the same corners' block currents. The integrator output stays within vcm - 0.140 V and vcm + 0.147 V at every corner. In each conversion the IX position is fed by each of the four units in one quarter (conversion.rotation_units = 4), and model_trim finds each of the 16 unit and position pairs conducting in exactly one state at every corner (rotation_pairs). From the en pin, en_late follows after 1.04 to 1.32 us over the corners, and the PTAT current is within 1% about 3 us after the en edge, also after a supply ramp with en low and after the shortest en-low gap of 2 us.

The converting current holds the front end (6.97, 6.27 and 8.04 uA at tt, slow and fast, d_cosim logic) and the standard-cell logic's own current (0.43, 0.35 and 0.61 uA), which the conversion bench takes from a stretch of the conversion at 70 C with the synthesised netlist on the kit's cells (doc/design_notes.rst, Gate-level logic over a stretch of the conversion). The shut-down current runs the same netlist behind the header, whose own share is 0.12 nA. The logic rail dips 35, 31 and 46 mV below vdda at the clock edges at tt, slow and fast (conversion.logic_rail_drop_mv), within the header's budget of 50 mV.

untrimmed_c is the reading at 35 C of a mismatch sample less the same corner's reading without mismatch, both through the nominal transfer T = 0.6481 code - 316.3 C of the typical corner, so it holds the spread from pair, mirror and resistor mismatch alone. Outside CI, 30 seeds at slow gave -3.95 to +2.95 C and at fast -3.50 to +3.07 C (`signoff sim signoff/fervane.toml model_trim --corner slow --samples 30`, and fast, on the circuit before the standard-cell logic and its larger rail capacitor were added, which carry no current of the ratio).

The crossings of the ranges (ss with low R and C at 0 C, ff with high and with low R and C at 70 C, sf and fs at 0 and 70 C, all at 1.62 V) are recorded in doc/crossings.rst (`make crossings`, 41 minutes on 3 cores, SIGNOFF PASS). They were run before the standard-cell logic and the larger logic rail capacitor, and their conversion bench has no logic stretch, so their converting current is the front end's alone.

## Setting up

The machine needs GNU make, ngspice 45 with its XSPICE code models, Icarus Verilog, Verilator, Yosys with its built-in read_slang, Magic, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (sky130hd platform), the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off command `signoff`. The Python packages of `requirements.txt` are installed by make into `build/venv`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list.

Run a conversion at the typical corner (three 128-clock conversions at 0, 35 and 70 C, transistors with the logic in d_cosim, then the stretch with the standard-cell logic that adds the logic's own current, about 20 minutes):

    make conversion

Run the tests:

    make test

`make signoff` runs every check of `signoff/fervane.toml` at every corner, and CI (`.ci/run`) runs every configuration in `signoff/` whole. `make plots` redraws the datasheet's curves from the run folders of the last whole sign-off run. `make crossings` runs the benches once at the crossings of the ranges and rewrites `doc/crossings.rst`; CI does not run it.

## Ports

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | the only supply, 1.62 to 1.98 V; the logic runs from vdda through a header |
| en | input | enable, active high; must stay low until vdda has reached 1.62 V, and low for at least 2 us between conversions |
| clk | input | 1 MHz conversion clock |
| code[9:0] | output | ones count of the last conversion, valid while done is high, 0 while en is low |
| done | output | high from the end of a conversion until en falls |

A conversion takes 1044 clocks from en_late (en delayed by 1 to 2 us) to done: 2 to synchronise, 16 of wake, 2 of integrator reset and 1024 of conversion.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; afe_io.spice is typed out by afe_io.py |
| benches | ngspice decks, one a bench, the includes they share, the conversion deck's logic stretch (conversion_logic.py) and the logic bench (benches/logic) |
| rtl | fervane_ctrl, its d_cosim wrapper, and the Yosys script that writes it as the kit's standard cells |
| model | the real-number model of the front end around fervane_ctrl, and the model_trim bench with its trim arithmetic |
| tools | the gm/ID table tool, the script that draws ptat_core with Magic's device generators, and the plot scripts |
| signoff | the configurations (fervane, ptat_core), the locked limits and the pending list |
| flow | the OpenROAD flow configuration of fervane_ctrl and the script that runs it and reads its reports |
| crossings | the configuration of the crossings runs and the writer of their record |
| doc | datasheet, design review, design notes, the crossings record and the plots |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |

Devices are sized from gm/ID tables that `make gmid` builds in build/gmid by sweeping nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt over L, at tt, ss and ff and at 0, 27 and 70 C. `build/venv/bin/python tools/gmid.py lookup DEVICE --l L --corner tt --temp 27 --gmid X` reads them.

![gm/ID against current density](doc/plots/gmid_temperature.png)

ptat_core is the only block drawn so far (`make layout`, build/gds/ptat_core.gds, 56 by 54 um): the 3x3 nfet_01v8 array with M1 in the centre, the row of PTAT unit halves A B C D D C B A with dummies, and guard rings. signoff/ptat_core.toml checks it with DRC, LVS and C-only extraction, and every bench of signoff/fervane.toml simulates its extracted netlist.

![ptat_core layout](doc/plots/ptat_core_layout.png)

## Known limits

The logic's own current enters the converting current from a stretch of the conversion (en to the 32nd window at 70 C) with the 128-clock logic, and a whole conversion with the standard-cell logic is not run, because it takes about seven times as long as the d_cosim conversion. The untrimmed reading at 35 C through the typical transfer moves by -7.8 C at slow and +7.8 C at fast (model_trim.reading_35c, model, without mismatch), which the two-point trim removes.
