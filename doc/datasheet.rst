Fervane temperature-to-digital converter
========================================

Fervane is a temperature-to-digital converter IP on SKY130 for duty-cycled sensors. It wakes when en rises, converts for 128, 1024 or 8192 cycles of a 1 MHz clock as its length input selects (1024 by default, the length of the specification), raises done with a 13-bit code, and sleeps until the next conversion. A weak-inversion beta-multiplier makes a PTAT current IX, started by a one-shot charge kick that leaves no current in the start-up path, and a VGS/R cell makes a CTAT current IC. A first-order charge-balancing loop integrates IX on a MIM capacitor and subtracts IS = IX + IC in every window that the comparator asks for, so the code is the ones count of a bitstream of density IX/(IX + IC). The four PTAT mirror units rotate through their four positions, a quarter of the conversion each, and the CTAT mirror and the IS sink are chopped at mid-conversion, so their mismatch averages out within one conversion. The control logic runs from a switched rail that is off while en is low.

Block diagram
-------------

::

   vdda --+-----------------------------------------------------------+
   en ----+--> wake_ctrl --en_late, kick, header (vddl)-------+       |
   clk ---+-------------------------------------+             |       |
          |                                     v             v       |
    +-----v------------+  IX, IX'   +--------------+   +-------------+ |
    | ptat_bias        |----------->| current_     |   | fervane_ctrl| |
    |  ptat_core       |            | switch       |   | (on vddl)   | |
    |  res_array (RP)  |            |  IX into vg  |   +-------------+ |
    |  ptat_mirror     |            |  while clk   |     |  ^   |      |
    |  ptat_rotate     |<-- sb0..3 -|  is high,    |     |  |   +--> afe_io --> code[12:0], done
    |  ptat_kick       |            |  IS by bs    |     |  |
    +------------------+            |              |     |  |
    | ctat_cell        |--- IC ---->|              |     |  +-- afe_io <-- length[1:0]
    |  (RC: res_array) |            +------+-------+     |  |
    +------------------+                   | vg         bs, chop, rot, int_rst, cmp_en, afe_en
    | vcm_ref, dump    |--vcm--> integrator <----+
    +------------------+         OTA + Cint --> strongarm + SR latch --> cmp_out

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - vdda, vssa
     - supply
     - the only supply, 1.62 to 1.98 V
   * - en
     - input
     - enable, active high and asynchronous. It must stay low until vdda has reached 1.62 V, and low for at least 2 us between conversions
   * - clk
     - input
     - 1 MHz conversion clock
   * - length[1:0]
     - input
     - conversion length: 00 1024 windows, 01 128, 10 8192, 11 (reserved) 1024. It is taken once, about 2 clocks after en_late rises, and must be steady from before en rises until then
   * - code[12:0]
     - output
     - ones count of the last conversion, valid while done is high, 0 while done is low. A conversion of N windows reads at most N - 1, so a default conversion uses code[9:0]
   * - done
     - output
     - high from the end of a conversion until en falls

Operation
---------

The host raises en and keeps the clock running. An RC delay in wake_ctrl turns en into en_late, which releases the logic's reset and opens the PTAT bias. The logic synchronises en_late in two clocks, takes the length on the first edge after that, waits 16 clocks for the bias, holds the integrator in reset for 2 clocks, and then converts for the windows of the length (1024 in the default length). Every register uses the rising edge of clk. While clk is high, IX flows into the integrator and IS joins it when bs is high. While clk is low, the comparator evaluates, and bs takes its decision at the next rising edge. The first window of a conversion integrates IX alone and is not counted, so the largest code is 127, 1023 or 8191. The rotation advances every quarter and chop rises at the middle of every length.

afe_io holds the length pins from the logic until en_late rises, so the logic never takes the length on the en_late edge, where it would read 00, but on the first clock edge at which its synchroniser is high, the edge at which every other register starts. A later change of the length pins has no effect until the next conversion.

When the count is complete, done rises, the code is held, and afe_en falls so that the front end sleeps while done is high. While done is high and after en falls, ctat_cell's follower runs on the charge left on its gate, so the supply current starts at a few hundred nA and takes milliseconds at tt and slow to fall to the shut-down figure. The host reads the code and lowers en, which clears done and code and switches the logic rail off.

.. list-table:: Wake-up and conversion timing at 1 MHz
   :header-rows: 1
   :widths: 40 20 40

   * - event
     - clock edges after en_late
     - time after the en edge
   * - en_late rises, bias starts from the kick
     - 0
     - 1.02 to 1.30 us (RC delay, over the three corners)
   * - PTAT current within 1% of its final value
     - within the wake
     - 2.8 to 3.4 us (startup.settle_us)
   * - integrator reset (int_rst) ends, first window (cmp_en rises)
     - 20
     - about 21.5 us
   * - chop rises
     - 84, 532 or 4116
     - about 85 us, 533 us or 4.117 ms
   * - done rises, afe_en falls
     - 148, 1044 or 8212
     - about 0.149, 1.045 or 8.213 ms

The counts of edges are those of the RTL and are checked by logic_bench in every length (clocks_to_done_128 = 148, clocks_to_done_1024 = 1044, clocks_to_done_8192 = 8212, clocks_to_done_reserved = 1044). The gate-level logic on transistors starts its first window 19.3 us after en_late at tt (conversion.gates_wake_clocks, 20 edges, in the CI run below, and 19.2 and 19.4 us at slow and fast in `make stretch-corners`).

en must stay low until vdda has reached 1.62 V. The RC delay and the kick capacitor are discharged while en is low, and a supply ramp with en already high would spend the kick before the core can run. Between conversions en must be low for at least 2 us, which empties the RC delay and recharges the kick. The start-up deck shows the same settling after a 2 us gap and after a 100 us supply ramp with en low (startup.short_low_settle_us, startup.ramp_settle_us).

Conversion lengths
------------------

The length trades resolution for time and energy. The ones density of a conversion is the same in every length, so one count of a length is worth 8 counts of the next longer one, and the trims below take the density, code / N. The errors are the largest of tt, slow and fast, from the model fed by the same corner's transistor currents (model_trim), after trim; the energy is from the transistor conversion at tt (conversion.energy_wake_LENGTH_nJ), and the resolution, the largest of the three corners, from the noise bench, an estimate from .noise (see Resolution). The one-point errors take c0 from one fine conversion at 35 C.

.. length table: begin
.. written by tools/write_tables.py from build/signoff/fervane/spec/values.csv, with the bracketed figures from build/stretch_corners/spec, not to be edited by hand

.. list-table::
   :header-rows: 1

   * - length (pins)
     - windows
     - LSB at tt
     - en_late to done
     - energy with the wake at tt
     - error after the two-point trim
     - with the curvature term
     - after the one-point trim
     - rms resolution, estimate
   * - fast (01)
     - 128
     - 5.21 C
     - 148 clocks
     - 2.12 nJ
     - 4.87 C
     - 4.80 C
     - 3.43 C
     - 0.128 C
   * - default (00 or 11)
     - 1024
     - 0.651 C
     - 1044 clocks
     - 14.5 nJ
     - 0.637 C
     - 0.604 C
     - 0.866 C
     - 0.0466 C
   * - fine (10)
     - 8192
     - 0.0814 C
     - 8212 clocks
     - 114 nJ
     - 0.253 C
     - 0.0720 C
     - 0.563 C
     - 0.0341 C

.. length table: end

Transfer and trim
-----------------

The ones density mu of a conversion is the mean of IX/IS over its four rotation states, and the code is the count of ones in N - 1 windows. The nominal transfer, from the 1024-clock model at tt without mismatch (codes 488 at 0 C and 596 at 70 C, set before RCP was drawn at its schematic length; the CI run below gives 489 and 596, which the trim removes), is

   T = 0.6481 (1024 code / N) - 316.3 (C)

The host applies one of two trims.

Two-point trim. The host reads the code c0 at a known temperature T0 (0 C) and c1 at T1 (70 C), in the length that it will use, and then converts every code as

   T = T0 + (T1 - T0) (code - c0) / (c1 - c0)

One count is about 0.65 C at 1024 windows and 0.08 C at 8192. The trim removes the process shift of the nominal transfer (model_trim.reading_35c without mismatch: 29.8 C at slow and 40.8 C at fast for 35 C, in the CI run below) and the gain and offset that mismatch leaves.

One-point trim. mu is nearly proportional to T + TI, not to the absolute temperature, because IX carries the tempco of the poly resistor: mu of the typical model extrapolates to zero at -TI. The host reads one fine conversion c0 at a known temperature T0 (35 C) and converts a code of N windows as

   T = (T0 + TI) (code / N) / (c0 / 8192) - TI

With TI = 273.15 the error would be 4 to 5 C at 0 and 70 C.

Curvature term. After either trim the host may subtract a fixed second-order term, which is zero at 0 and 70 C:

   T' = T - k T (T - 70)

.. list-table:: Trim constants, from the fine length of the typical model without mismatch
   :header-rows: 1
   :widths: 20 20 60

   * - constant
     - value
     - source
   * - TI
     - 318.6 C
     - model_trim.ti_fit_c at tt: the two-point line of the fine codes at 0 and 70 C reaches zero density at -318.63 C (315.25 and 322.55 C at slow and fast); `signoff sim signoff/fervane.toml model_trim`, model fed by the drawn signal path
   * - k
     - -1.765e-4 per C
     - model_trim.curvature_fit_per_c2 at tt: the least-squares fit of the fine length's errors after the two-point trim to T (T - 70) (-1.578e-4 and -1.640e-4 per C at slow and fast), the same runs

model/trim.py holds both constants and the arithmetic (tests/test_trim.py).

Resolution
----------

ngspice's devices are silent in transient, so the noise bench (benches/noise.py) estimates the resolution from .noise. It biases the front end in a window with bs low and with bs high, takes the density of every noise generator in the current into the virtual ground, and refers it to the code through the weighting of N windows of 0.5 us at 1 us: white generators by state, flicker generators correlated over the windows, and the flicker of the chopped IS sink and IC mirror halves with the sign that the chop reverses at mid-conversion. The comparator's input noise is taken as 4kT/C on the lighter integration node and enters the count once, through the last residue. The estimate errs high, because it adds each device's flicker over the two states by magnitude and leaves the PTAT rotation out. Poly resistors make their thermal noise in it (noise.poly_noise_ratio = 1.00 against 4kTR). In the fine length the chopped halves' flicker is 58% of the variance, the PTAT core's flicker 38%, the white noise 3% and the comparator 0.2% (noise.share_*_fine at tt).

Electrical characteristics
--------------------------

Unless noted otherwise, the figures come from the whole `signoff run signoff/fervane.toml` of a .ci/run on a clean clone (SIGNOFF PASS for fervane (23 of 23 items, faults 4 of 4) and for the eight leaf configurations, 523 tests passed, 1465 s on 8 cores), on the schematics with the C-only extracted layouts of the eight drawn leaves (ptat_core, res_array, ptat_mirror, ptat_rotate, ctat_cell, current_switch, integrator and strongarm); vcm_ref, ptat_kick, wake_ctrl and afe_io are schematics with estimated junction areas, and the wires between leaves are estimated loads. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). Model figures come from the real-number model fed by the same corner's transistor currents. Figures in brackets are from `make stretch-corners` (`FERVANE_STRETCH=all signoff sim signoff/fervane.toml conversion --corner tt,slow,fast`, outside CI, on the same circuit), since CI runs the gate-level stretch at tt only. The integrator output stays within its 0.15 V budget as simulated, but the extraction counts 4.6% too much Cint, and at the drawn Cint the low side at fast is about -0.156 V, which signoff/pending lists.

.. electrical table: begin
.. written by tools/write_tables.py from build/signoff/fervane/spec/values.csv, with the bracketed figures from build/stretch_corners/spec, not to be edited by hand

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - parameter
     - tt
     - slow
     - fast
     - limit
     - source
   * - supply current while converting, whole IP (conversion.idd_uA)
     - 7.68 uA
     - (6.81 uA)
     - (9.07 uA)
     - 20 uA at tt
     - schematic with extracted signal path, logic gates over the stretch
   * - of which the front end, largest of 0, 35 and 70 C (conversion.frontend_uA)
     - 7.12 uA
     - 6.38 uA
     - 8.23 uA
     - 
     - schematic with extracted signal path, d_cosim logic
   * - of which the logic's gates (conversion.logic_uA)
     - 0.557 uA
     - (0.427 uA)
     - (0.836 uA)
     - 
     - standard-cell logic, 8 windows at 70 C
   * - supply current during the wake, front end (conversion.wake_uA)
     - 8.89 uA
     - 7.71 uA
     - 10.5 uA
     - 
     - schematic with extracted signal path
   * - shut-down current, en low, clk running, settled (shutdown.idd_nA)
     - 
     - 
     - 29.9 nA
     - 100 nA at fast
     - schematic with extracted signal path, standard-cell logic
   * - en edge to PTAT current within 1%, worst of 1.62 and 1.98 V (startup.settle_us)
     - 3.17 us
     - 3.43 us
     - 2.91 us
     - 10 us
     - schematic with extracted signal path
   * - current in the start-up path once settled (startup.kick_current_nA)
     - 9.40e-5 nA
     - 7.13e-6 nA
     - 0.00202 nA
     - 1 nA
     - schematic with extracted signal path
   * - en edge to en_late (startup.en_late_us, 1.62 and 1.98 V)
     - 1.17, 1.19 us
     - 1.28, 1.29 us
     - 1.04, 1.05 us
     - 
     - schematic with extracted signal path
   * - ratio shift from 1.62 to 1.98 V at 35 C, as temperature (supply.shift_c)
     - 0.0621 C
     - 0.0621 C
     - 0.0691 C
     - 0.5 C
     - schematic with extracted signal path
   * - integrator loop phase margin, reset switch open (ota_loop.pm_deg)
     - 78.1 deg
     - 79.8 deg
     - 76.1 deg
     - 60 deg
     - schematic with extracted signal path
   * - CTAT loop phase margin (ctat_loop.pm_deg)
     - 79.7 deg
     - 80.4 deg
     - 78.4 deg
     - 60 deg
     - schematic with extracted signal path
   * - fast-length codes at 0, 35 and 70 C, before trim (conversion.code_0c to code_70c)
     - 61, 67, 75
     - 60, 67, 73
     - 62, 69, 75
     - rising
     - schematic with extracted signal path
   * - smallest code step, fast length (conversion.code_step_min)
     - 6
     - 6
     - 6
     - 1
     - schematic with extracted signal path
   * - model code against transistor code, fast length (conversion.error_max_counts)
     - 1
     - 0
     - 0
     - 2
     - model and transistors
   * - largest error from 0 to 70 C after trim (model_trim.error_max_c)
     - 0.486 C
     - 0.637 C
     - 0.596 C
     - 2 C
     - model, 1024 clocks
   * - largest error from 30 to 45 C after trim (model_trim.error_mid_max_c)
     - 0.486 C
     - 0.604 C
     - 0.428 C
     - 0.5 C, stretch
     - model, 1024 clocks
   * - curvature of the ratio from its 0 to 70 C chord (model_trim.curvature_c)
     - 0.206 C
     - 0.193 C
     - 0.190 C
     - 
     - transistor currents
   * - largest error from 0 to 70 C after the one-point trim (model_trim.one_point_max_c)
     - 0.565 C
     - 0.745 C
     - 0.866 C
     - 1.5 C, project row
     - model, c0 fine, readings 1024 clocks
   * - largest error from 0 to 70 C after the two-point trim, fine length (model_trim.fine_two_point_max_c)
     - 0.253 C
     - 0.234 C
     - 0.239 C
     - 0.35 C, project row
     - model, 8192 clocks
   * - the same with the curvature term (model_trim.fine_corrected_max_c)
     - 0.0720 C
     - 0.0621 C
     - 0.0582 C
     - 0.15 C, project row
     - model, 8192 clocks
   * - rms resolution, fine length (noise.resolution_fine_c)
     - 0.0336 C
     - 0.0341 C
     - 0.0331 C
     - 0.03 C, stretch
     - estimate from .noise, errs high
   * - spread at 35 C before trim, 3 sigma about the mean of 30 samples (model_trim.untrimmed_c)
     - -3.51, +2.99 C
     - not run in CI
     - not run in CI
     - 6 C at tt
     - model fed by transistor mismatch, 30 samples in CI at tt only
   * - integrator output about vcm (conversion.vint_min, vint_max)
     - -0.120, +0.124 V
     - -0.115, +0.114 V
     - -0.149, +0.146 V
     - 0.15 V budget
     - schematic with extracted signal path
   * - the loop's own ratio against the model's, as temperature, 0 to 70 C (conversion.loop_model_0c to 70c)
     - -0.0296 to +0.0703 C
     - -0.185 to -0.146 C
     - +0.112 to +0.293 C
     - 0.3 C, project row
     - transistor conversions against the model
   * - the loop's own shift from 1.62 to 1.98 V at 35 C (conversion.loop_supply_shift_c)
     - (0.441 C)
     - (0.441 C)
     - (0.484 C)
     - 
     - transistor conversions at 1.62 and 1.98 V, `make stretch-corners`
   * - comparator, time to resolve 1 mV (strongarm.resolve_time)
     - 4.93 ns
     - 7.50 ns
     - 3.95 ns
     - 10 ns, leaf row
     - extracted strongarm, run of signoff/strongarm.toml
   * - conversion energy, first window to done (conversion.energy_nJ)
     - 14.1 nJ
     - (11.3 nJ)
     - (18.3 nJ)
     - 30 nJ at tt, stretch
     - schematic with extracted signal path, logic gates over the stretch
   * - energy with the wake, en edge to done (conversion.energy_wake_nJ)
     - 14.4 nJ
     - (11.5 nJ)
     - (18.8 nJ)
     - 
     - schematic with extracted signal path, logic gates over the stretch
   * - logic rail dip at the clock edges (conversion.logic_rail_drop_mv)
     - 29.0 mV
     - (22.5 mV)
     - (44.5 mV)
     - 50 mV budget
     - standard-cell logic, 8 windows at 70 C

.. electrical table: end

Energy per sample
-----------------

The conversion energy is the average supply current from the first window to done, times vdd, times 1.02 ms (the specification's measure, for the default length). The current includes the logic's gates, whose average is taken over the first 8 windows of a conversion at 70 C with the standard-cell netlist of the product logic, in its fast length, and added to the front end's (conversion.logic_uA). A sample of each length with its wake, from the en edge to done, costs the same current over N windows plus the wake (conversion.energy_wake_LENGTH_nJ, in the length table). Both are from the transistor circuit, and both energies are in the electrical table.

Control logic
-------------

fervane_ctrl is synthesisable SystemVerilog (rtl/fervane_ctrl.sv, `default_nettype none`), one logic for every length: a 13-bit count and a 13-bit ones counter, and a two-bit length register. The self-checking logic bench (benches/logic) runs it with the real-number model in every length and the reserved code, at ratios 0, 0.45, 0.55, 1 and 1.2, with en falling mid-conversion, the shortest en-low gaps and a stopped clock, with the length set as en_late rises behind a model of afe_io's gate and changed in the wake and in the conversion, and checks the code, its saturation at the top code of each length, done, the rotation and chop sequence and the clock counts (1472 checks, failures = 0). A planted fault that takes the length on the en_late edge (tests/faults/length_on_en_late.patch) runs every length as 1024 windows, and the bench catches it. The reset test starts every register, en_late and the length unknown and counts 0 unknown outputs, and no unknown length register, after reset in every length. flow/run_flow.py takes the logic through the stock OpenROAD flow for sky130hd at its slow (ss, 1.44 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% early and late derate: the routed block has no routing, antenna or DRC violation, its worst slack is 0.599 ns at the slow corner and 0.164 ns at the fast one (a hold check of the en_late synchroniser), and it holds 314 cells after synthesis, 40 of them flip-flops, on a 76.9 by 76.9 um die (the flow bench, `signoff sim signoff/fervane.toml flow`).

Plots
-----

The curves are drawn by tools/plot_datasheet.py (`make plots`) from the run folders of the clean-clone CI run above; the layout plot by tools/plot_layout.py (`make layout-plot`) from the GDS files that the scripts in layout/ write.

.. image:: plots/code_temperature.png

Code against temperature before trim at the three corners, default-length conversions of the model (model_trim).

.. image:: plots/trimmed_error.png

Error after the two-point trim at 0 and 70 C, model (model_trim): default-length conversions (thin lines), and fine-length conversions with the curvature term (thick lines).

.. image:: plots/untrimmed_spread.png

Reading at 35 C before trim, less the same corner's reading without mismatch, over the 30 mismatch samples at tt (model_trim.untrimmed_c, model fed by transistor mismatch).

.. image:: plots/startup.png

Start-up of the PTAT current from zero charge, with the current path extracted, at the three corners and both supply ends (startup).

.. image:: plots/layout.png

The drawn leaves at one scale, from the left: ptat_core (56 by 54 um), res_array (39 by 74 um), ptat_mirror (42 by 36 um, RCP on its right), ptat_rotate (21 by 31 um), ctat_cell (55 by 33 um), current_switch (55 by 26 um), integrator (89 by 52 um, the four Cint units on its right) and strongarm (32 by 18 um), each drawn with Magic's device generators by its script in layout/, which sources the drawing primitives of layout/primitives.tcl. Every leaf ties its substrate with a p-tap ring on vssa, and its pins lie on metal that no other net covers on the layer above.

Not met and not shown
---------------------

Every binding row of the specification is met in the run above. signoff/pending lists what is not: the stretch row trimmed_inaccuracy_mid at slow (0.60 C against 0.5 C for 1024-clock conversions, while the fine length gives 0.23 C there), the stretch row fine_resolution (an estimate of 0.034 C rms against 0.03 C), the integrator output at fast (about 6 mV past its 0.15 V budget at the drawn Cint), and the leaves not drawn yet. The following are not shown:

* vcm_ref, ptat_kick, wake_ctrl and afe_io are not drawn and are simulated from their schematics with estimated junction areas, the wires between leaves are estimated capacitors, and the control logic's layout exists only as the flow's own routed design, which no transistor bench simulates.
* The transistor conversions run the fast length through the length pins. The default and fine lengths are run by the model and by logic_bench only; every length shares the transistors and the windows, and differs in the logic's count.
* The loop's own shift from 1.62 to 1.98 V (0.44 C at tt) is larger than the current ratio's (supply.shift_c, 0.062 C), and its cause beyond the current ratio was not isolated; CI does not run it.
* The logic's own current is taken over the first 8 windows of a conversion at 70 C, not over a whole conversion. CI runs it at tt only.
* The SR latch's internal nodes swing beyond the rails (conversion.latch_excursion_mv, 124 to 145 mV).
* The untrimmed spread and the one-point spread are judged at tt in CI. 30 samples at slow and at fast were last run outside CI before the loop was drawn (untrimmed -3.25 to +2.82 C and -2.99 to +2.73 C at 3 sigma, model), and the one-point spread has not been run there.
* The resolution is an estimate from .noise. It leaves out the noise of the OTA and of vcm in the last residue, holds the flicker density flat below 1 Hz, and takes the comparator as 4kT/C on its lighter integration node.
* The crossings of the ranges (doc/crossings.rst) were run before the standard-cell logic, the larger logic rail capacitor and the drawn leaves other than ptat_core, and their converting current holds the front end alone.
