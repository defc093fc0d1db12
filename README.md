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

Figures are from one whole `signoff run signoff/fervane.toml` in the working tree (16 minutes on 6 cores, which ended SIGNOFF OPEN with every failure on the pending list), on the schematics with the C-only extracted layout of ptat_core. A .ci/run on a clean clone (18 minutes on 8 cores) gave the same figures. Model figures come from the real-number model fed by the same corner's transistor currents (model_trim). The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). Codes are from 128-clock transistor conversions, before trim.

| row | figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| startup_time | startup.settle_us, en pin to 1% of the PTAT current, worst of 1.62 and 1.98 V, extracted core | at most 10 us | 3.11 | 3.39 | 2.85 | met |
| startup_path_current | startup.kick_current_nA after settling | at most 1 nA | 9e-5 | 7e-6 | 0.002 | met |
| converting_current | conversion.idd_uA, largest of 0, 35 and 70 C | at most 20 uA at tt | 6.97 | 6.27 | 8.04 | met (without the logic's own gates) |
| shutdown_current | shutdown.idd_nA, en low, clk running | at most 100 nA at fast | | | 6.23 | met (without the logic's own gates) |
| supply_sensitivity | supply.shift_c, 1.62 to 1.98 V at 35 C, four rotation states averaged | at most 0.5 C | 0.070 | 0.069 | 0.079 | met |
| ota_phase_margin | ota_loop.pm_deg, reset switch open | at least 60 deg | 77.8 | 79.5 | 75.7 | met |
| ctat_phase_margin | ctat_loop.pm_deg | at least 60 deg | 80.7 | 81.5 | 79.4 | met |
| code_monotonic | conversion.code_step_min | at least 1 count | 6 | 6 | 6 | met |
| code_span | conversion.code_span | at least 8 counts at tt | 14 | 12 | 13 | met |
| trimmed_inaccuracy | model_trim.error_max_c, 0 to 70 C after the two-point trim, model | at most 2 C | 0.55 | 0.49 | 0.44 | met |
| untrimmed_spread | model_trim.untrimmed_c, 3 sigma about the mean of 30 seeds at tt, before trim, model | at most 6 C | -3.68, +3.07 | | | met |
| trimmed_inaccuracy_mid (stretch) | model_trim.error_mid_max_c, 30 to 45 C after trim, model | at most 0.5 C | 0.36 | 0.49 | 0.44 | met |
| conversion_energy (stretch) | conversion.energy_nJ | at most 30 nJ at tt | 12.8 | 10.4 | 16.2 | met |
| model_agreement, logic_bench, logic_reset, flow rows | model_agreement, logic_bench, flow | | | | | not built yet (pending) |

The 128-clock codes at 0, 35 and 70 C are 61, 67 and 75 at tt, 60, 66 and 72 at slow, and 63, 69 and 76 at fast, untrimmed. The integrator output stays within vcm - 0.140 V and vcm + 0.147 V at every corner (conversion.vint_min and vint_max). In each conversion the IX position is fed by units c, b, d and a in its four quarters (conversion.ix_unit_q0 to q3), and model_trim finds each of the 16 unit and position pairs conducting in exactly one state at every corner (rotation_pairs). From the en pin, en_late follows after 1.05 to 1.32 us over the corners, and the PTAT current is within 1% about 3 us after the en edge. The same settling holds after a supply ramp with en low (startup.ramp_settle_us) and after the shortest en-low gap of 2 us (startup.short_low_settle_us), each within 0.01 us of settle_us.

untrimmed_c is the reading at 35 C of a mismatch sample less the same corner's reading without mismatch, both through the nominal transfer T = 0.6481 code - 316.3 C of the typical corner (1024-clock codes 488 at 0 C and 596 at 70 C), so it holds the spread from pair, mirror and resistor mismatch alone. signoff draws its 30 seeds at tt. At tt the 30 seeds lie between -3.68 and +3.07 C at 3 sigma about their mean. Outside CI, 30 seeds at slow gave -3.95 to +2.95 C and at fast -3.50 to +3.07 C (`signoff sim signoff/fervane.toml model_trim --corner slow --samples 30`, and fast). Without mismatch, the 35 C reading through the typical transfer is 27.2 C at slow and 42.8 C at fast before trim (model_trim.reading_35c), which the two-point trim removes. Before the model, 30 seeds of the supply deck at tt gave a 3 sigma of 2.7 C for the ratio at 35 C averaged over the four states, against 12.9 C in the first circuit, which chopped only.

The crossings of the ranges (ss with low R and C at 0 C, ff with high and with low R and C at 70 C, sf and fs at 0 and 70 C, all at 1.62 V) are recorded in doc/crossings.rst (`make crossings`, 41 minutes on 3 cores, SIGNOFF PASS): every row held at every crossing.

## Setting up

The machine needs GNU make, ngspice 45 with its XSPICE code models, Icarus Verilog, Verilator, Magic, the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, and the sign-off command `signoff`. The Python packages of `requirements.txt` are installed by make into `build/venv`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list.

Run a conversion at the typical corner (three 128-clock conversions at 0, 35 and 70 C, transistors with the logic in d_cosim):

    make conversion

Run the tests:

    make test

`make signoff` runs every check of `signoff/fervane.toml` at every corner, and CI (`.ci/run`) runs every configuration in `signoff/` whole. `make crossings` runs the benches once at the crossings of the ranges and rewrites `doc/crossings.rst`; CI does not run it.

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
| benches | ngspice decks, one a bench, and the includes they share |
| rtl | fervane_ctrl and its d_cosim wrapper |
| model | the real-number model of the front end around fervane_ctrl, and the model_trim bench with its trim arithmetic |
| tools | the gm/ID table tool, and the script that draws ptat_core with Magic's device generators |
| signoff | the configurations (fervane, ptat_core), the locked limits and the pending list |
| crossings | the configuration of the crossings runs and the writer of their record |
| doc | design review, design notes, the crossings record and the plots |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |

Devices are sized from gm/ID tables that `make gmid` builds in build/gmid by sweeping nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt over L, at tt, ss and ff and at 0, 27 and 70 C. `build/venv/bin/python tools/gmid.py lookup DEVICE --l L --corner tt --temp 27 --gmid X` reads them.

![gm/ID against current density](doc/plots/gmid_temperature.png)

ptat_core is the only block drawn so far (`make layout`, build/gds/ptat_core.gds, 56 by 54 um): the 3x3 nfet_01v8 array with M1 in the centre, the row of PTAT unit halves A B C D D C B A with dummies, and guard rings. signoff/ptat_core.toml checks it with DRC, LVS and C-only extraction, and every bench of signoff/fervane.toml simulates its extracted netlist.

![ptat_core layout](doc/plots/ptat_core_layout.png)

## Known limits

The d_cosim logic draws no supply current, so the converting and shut-down currents in the table hold the front end, the header and the kit buffers at the logic's pins, but not the current of the logic's own gates. The untrimmed reading at 35 C through the typical transfer moves by -7.8 C at slow and +7.8 C at fast (model_trim.reading_35c, model, without mismatch), which the two-point trim removes.
