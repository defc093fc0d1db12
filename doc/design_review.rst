Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working one concrete failing case by hand. The plan was then fixed, and no limit was eased. Each finding below names the bench figure or run that covers it. A finding whose part is not built yet names the part, and that part is on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Start-up at slow, 1.62 V, 0 C. Large mirrors put 13 to 28 pF on the PMOS gate line, and a kick on the NMOS line reaches the PMOS line only through M2, which RP limits, so 1% takes 15 to 31 us.
     - blocking
     - Matching comes from chopping, so the mirrors stay small (pfet_01v8_lvt W 4, L 4). The kick capacitor is held at vssa while off and is shared with the PMOS gate line, sized to that line.
     - startup.settle_us at every corner and both supply ends, on the extracted ptat_core, with the whole front end on the gate lines and the final value from a 100 us run. ptat_core.gate_line holds the core's own vbp line under 3 pF.
   * - R2
     - Untrimmed spread at 35 C over 30 seeds: the first budget's terms gave a 3 sigma of 6.1 to 9.9 C against the 6 C limit.
     - blocking
     - Every mirror whose mismatch enters the ratio (PTAT mirror, IX and IX' copies, CTAT mirror, IS sink) is two halves that chop swaps at mid-conversion.
     - model_trim.untrimmed_c with 30 seeds at every corner. See also S2 and V1.
   * - R3
     - Trimmed error at slow and fast: the bow of x/(1+x) near 0.5 and the mid-period decision leave 1.7 to 2.2 C after a two-point trim.
     - blocking
     - IX + IC is made flat at 35 C, so the ratio is nearly proportional to T. Currents are integrated only while clk is high, so each decision steers the next window.
     - model_trim.error_max_c and model_trim.curvature_c at every corner. The supply bench prints ratio_35c and slope_per_c.
   * - R4
     - Shut-down at fast, 70 C, 1.98 V with the clock running: a logic on its own always-on rail costs about 0.85 uA.
     - blocking
     - One supply. The logic sits behind a header in wake_ctrl that is off while en is low, and en_late forces every net from the logic in afe_io.
     - shutdown.idd_nA at fast with the header, clamps, isolation and the synthesised gate-level logic (ctrl_gates) on the switched rail. shutdown.logic_nA is the gates' own share.
   * - R5
     - Supply ramp with en already high, or en low for less than the kick's recharge: the kick capacitor is never emptied and registers start at random.
     - major
     - en_late comes from an RC delay that starts empty and is emptied at once while en is low. The kick capacitor is emptied while afe_on is low. The logic is reset by en_late. en must stay low until vdda has reached 1.62 V, and low for at least 2 us between conversions (see S3).
     - startup.ramp_settle_us (supply ramp with en low, then en) and startup.short_low_settle_us (2 us gap) in the startup deck. logic_bench.unknown_outputs, the reset test of the logic in Icarus from an unknown start.
   * - R6
     - CTAT loop: the crossover set at Mc's drain lies above the pole at Mc's gate, for about 30 degrees typical.
     - major
     - Compensation at Mc's drain, sized at the fast corner. RC is kept narrow (w 0.35).
     - ctat_loop.pm_deg at every corner.
   * - R7
     - Integrator at fast: 0.5 to 1 uA on 2 to 4 pF steps the output past the OTA's range.
     - major
     - Half-period windows, IX near 0.5 uA, IS near 1 uA, Cint of 4 pF.
     - conversion.vint_min and conversion.vint_max (output less vcm) at every corner.
   * - R8
     - OTA loop: with Cint open at DC the currents into vg drive the OTA to a rail, so the AC margin means nothing.
     - minor
     - The operating point is taken with int_rst asserted.
     - ota_loop.pm_deg. The deck prints the output offset from vcm at that point.
   * - R9
     - Trimmed error from 30 to 45 C: the curvature alone is about 1 C.
     - minor
     - The linearisation of R3. The figure is stated, met or not.
     - model_trim.error_mid_max_c (stretch, printed).
   * - R10
     - CI time: the conversion deck runs in conversion and model_agreement at three corners.
     - minor
     - Planted faults aim at startup, model_trim and the logic bench.
     - .ci/run prints the wall time of each configuration and of the whole run.
   * - R11
     - CTAT cell at slow, 1.62 V: a body-affected follower on Mc leaves too little room for a cascoded copy.
     - minor
     - The follower is nfet_01v8_lvt and Mc's bias copy is long and uncascoded.
     - ctat_loop at slow; the ss, 0 C, 1.62 V crossing of the CTAT cell was run outside CI (every device in saturation).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - A start-up row measured from the bias's own enable leaves out the 1 to 2 us of the en_late delay and the real kick generator, so a core that settles 9 us after its enable misses the limit from the en pin.
     - major
     - The startup deck drives the en pin through 1 kOhm with a 5 ns edge and holds wake_ctrl, afe_io and the whole front end. The kick pulse comes from wake_ctrl.
     - startup.settle_us is measured from the en edge; the deck also prints en_late_us.
   * - S2
     - Chopping swaps the core halves with each other and the IX copies with each other, but never a copy with a core device, so the copy-to-core mismatch stays: about 1.2% of IX at 1 sigma for 40 um2 devices at gm/ID 10, and a 3 sigma near 6.2 C.
     - blocking
     - IX equals IP, and the two core devices and the two copies are four equal units that rotate through the four positions, one per quarter of the conversion (V1 below).
     - model_trim.untrimmed_c over 30 seeds at every corner; model_trim simulates the four states.
   * - S3
     - With en tied high during a slow supply ramp, en_late rises before the core can run, the one kick is spent early, and the logic counts out a wrong code while vdda is still low.
     - major
     - en must stay low until vdda has reached 1.62 V. The port table states it, and the ramp case of the startup deck follows that sequence.
     - startup.ramp_settle_us.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms and run outside CI, with 30 mismatch seeds of the supply deck at tt and an independent count of a conversion's bitstream against its code.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Untrimmed spread at tt, 35 C, 30 seeds with both chop states averaged: the sigma of IX/IS was 0.0064 against a slope of 1.49e-3 per C, so 12.9 C at 3 sigma. Chop never put a copy in a core position, and each pfet_01v8_lvt unit (W 4, L 4) mismatches by about 3%.
     - blocking
     - The four equal PTAT units sit together in ptat_core and rotate through the four positions (core M1 side, core M2 side, IX, IX'), a quarter of the conversion each, through the 16 switches of ptat_rotate.
     - model_trim.untrimmed_c over 30 seeds at tt in every sign-off run, and once outside CI at slow and fast. Before the model, the supply deck's ratio at 35 C, averaged over the four states, over 30 seeds at tt: 2.7 C at 3 sigma (doc/design_notes.rst, Copy-to-core mismatch left by chopping).
   * - V2
     - ota_loop took its operating point and its AC with int_rst asserted, so it measured a follower through the reset switch and never the integrating loop.
     - major
     - The operating point is held by a bench-only DC path across Cint, and the loop gain is taken with the reset switch open.
     - ota_loop.pm_deg at every corner, with the switch open. The deck also checks that the bench inductor holds the operating point within 5 mV.
   * - V3
     - conversion.idd_uA holds no current of the logic's own gates, because d_cosim draws none.
     - major
     - Yosys writes the synthesised logic as the kit's standard cells (rtl/gates.tcl, write_spice). The shutdown deck runs it in place of d_cosim. A whole conversion with it takes seven times as long, so the conversion bench runs it over a stretch (en to the end of the first 32 windows, at 70 C) and adds the gates' average current to the front end's (doc/design_notes.rst, Gate-level logic over a stretch of the conversion).
     - conversion.idd_uA and conversion.energy_nJ (front end plus conversion.logic_uA), shutdown.idd_nA. The stretch also checks that the gates start converting 20 clocks after en_late (conversion.gates_wake_clocks).
   * - V4
     - The NAND latch after the StrongARM left its stack nodes (setp, resetp) to float, and resetp reached 8 V for about 100 ns after the operating point.
     - minor
     - The 8 V was not seen again in a comparator-alone deck or in the conversion deck at any corner. Two causes were found and are in doc/design_notes.rst (SR latch at the operating point): the latch's operating point is its metastable point, which only a supply ramp resolves, and the stack nodes were pulled below vssa by the falling gate of the lower device. Each stack node now has an 8 fF capacitor. The logic no longer takes the latch's state before the first evaluation of a conversion.
     - conversion.latch_excursion_mv, the largest excursion of the latch nodes beyond the rails.
   * - V5
     - The vcm_ref cascode (xpc) ran in triode, with 73 mV across it at tt.
     - minor
     - The replica and the dump follower are native nfet_03v3_nvt devices, so gr stays within 0.2 V of vcm and the cascode keeps 290 to 735 mV against a VDSsat of 65 to 100 mV at every corner and crossing.
     - The crossings runs (doc/crossings.rst) and the supply deck.
   * - V6
     - One LSB of a 1024-clock conversion is 0.65 C, so the stretch limit of 0.5 C from 30 to 45 C after trim is likely missed, while the binding 2 C holds.
     - note
     - None for the specification. A finer LSB is later work.
     - model_trim.error_max_c and model_trim.error_mid_max_c.

Review of the rotation
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - rot[1] left unconnected (in the link, the gate-level netlist or the decode in afe_io) runs the states 0, 1, 0, 1. Without mismatch the units are equal and no conversion figure moves, so only the spread would show it (12.4 C at 3 sigma instead of about 3.3 C).
     - major
     - model_trim sets the states through afe_io's decode of the logic's rot nets, with en_late high, and counts the unit and position pairs that conducted in exactly one state. The conversion deck reports which unit feeds the IX position in each quarter.
     - model_trim.rotation_pairs (16 expected), conversion.rotation_units (4 expected) and ix_unit_q0 to ix_unit_q3, and logic_bench.failures, which counts the windows of each rot value at 1024 and at 128 clocks.
   * - W2
     - With four equal units IX = IX' = IP. An IP0 of 0.8 uA would give IS near 1.6 uA and an integrator step of 200 mV against 125 mV.
     - minor
     - IP0 stays near 0.5 uA at 35 C, and the zero slope of IX + IC is set by RC alone.
     - conversion.vint_min and conversion.vint_max at every corner.
   * - W3
     - At slow the core loop needs 3 to 5 us to settle to 1% after a change of rot, not the two clocks of the first budget.
     - minor
     - The budget is a charge per change of rot, under 0.1 count of a 128-clock conversion. The arithmetic is in doc/design_notes.rst (Settling after a change of rot).
     - The arithmetic, and model_trim.untrimmed_c.

Review of the specification as built
------------------------------------

The whole specification stood on a clean-clone CI run (SIGNOFF PASS for fervane, 18 of 18 items, faults 3 of 3, and for ptat_core). The circuit was then read as netlists, layout and plots and run outside CI at more corners, supply ends and temperatures. These findings go with the step that builds the part each names; a row marked open is not closed: its fix is not built yet, or its figure is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Y1
     - CI took 31 to 32 minutes on a quiet 8-core machine and 41 on a loaded one. The conversion bench ran its three temperatures in series in one ngspice process, then the gate-level stretch, at each corner.
     - major
     - benches/conversion.py runs the three 128-clock conversions and the gate-level stretch as ngspice processes of one thread each, each in a run folder of its own. The model's comparison runs in the same bench (Z1 below). The stretch runs in CI at tt, where its rows are judged, and at slow and fast in `make stretch-corners`. The startup and shutdown decks limit their steps to 50 ns (doc/design_notes.rst, Conversion bench as parallel runs, and CI time).
     - The wall time that .ci/run prints per configuration and whole: 3595 s (unshared conversions, a time-out), 2787 s and 2124 s in three clean-clone runs on a shared machine, then 946 s from an idle start with the load average printed (Z6 below).
   * - Y2 (open)
     - The crossings and the 30-seed spreads at slow and fast were run before the standard-cell logic and the 10.2 pF logic rail capacitor, so no record covers the circuit as built.
     - minor
     - Open: to be run again on the drawn signal path (current path and loop), after the loop's leaves are drawn.
     - Open: make crossings and model_trim with 30 samples at slow and fast, outside CI. The 30-seed spreads of the drawn current path are under X2 below.
   * - Y3
     - Stale or wrong words: the model's CINT was 4.0 pF where the integrator has 4.4 pF, the comment "saturate at 1023" in fervane_ctrl guarded a branch that cannot run at 1024 windows, the README said the code is 0 while en is low where the logic follows done, the datasheet named a 5.1 pF logic rail capacitor where wake_ctrl has 10.2 pF, and gmid_ft.png and gmid_gain.png were linked by no document.
     - minor
     - Each corrected: CINT is 4.4e-12 in model/model_trim.py and model/fervane_afe_model.sv, the comment says that the branch guards shorter or longer lengths, the README and the datasheet say 0 while done is low, the datasheet names 10.2 pF, and the README links both gm/ID plots.
     - Read against the cells and the RTL. With the conversion lengths the branch went: the first window is never counted, so the 13-bit count stops at the top code of each length, and logic_bench reads 127, 1023 and 8191 at a ratio of 1 and 1.2 in the fast, default and fine lengths, with code[12:10] at 0 in the default one.
   * - Y4
     - benches/conversion_logic.py imported model/model_agreement.py to read the conversion deck, so a bench depended on the model's folder.
     - minor
     - tools/decks.py reads the benches' circuits and printed figures and runs ngspice in a run folder; benches/conversion.py, benches/conversion_logic.py, model/model_trim.py and tools/plot_datasheet.py use it.
     - tests/test_decks.py (known answers, missing and garbled figures, logs with errors, includes that cannot be resolved).
   * - Y5
     - The loop's own ratio from the charge balance of a 128-clock conversion at tt (the integrator sampled just before each rising clock edge from the first window, IX alone, to the last, and checked against the charge through a 0 V source between current_switch and the integrator) was 0.47679, 0.52989 and 0.58243 at 0, 35 and 70 C against the model's DC ratio of 0.47662, 0.52944 and 0.58164: 0.11, 0.30 and 0.53 C high, a slope 0.59% steeper. From 1.62 to 1.98 V at 35 C it moved 0.16 C, against 0.08 C for the mid-window currents. The figure of 0.56 to 0.61% given here before came from a measurement that skipped the first window and the clock-low gaps.
     - major
     - The steering switches' channel charge (w 1, 1.5 to 4 fC at each edge) and windows of unequal length (a pmos switch on a NAND output against an nmos switch on an inverter after a second gate) were the causes. The switches are at w 0.42, afe_io opens both windows through one three-input gate and drivers of equal rise and fall, with the dump switch opening first and closing first in both pairs, and model_trim takes IS where the OTA holds vg in a window with IS (doc/design_notes.rst, The loop's own ratio against the model).
     - conversion.loop_model_max_c at every corner (row loop_model_agreement, at most 0.3 C): -0.03 to +0.07 C at tt, -0.22 to -0.14 C at slow and +0.11 to +0.29 C at fast in the clean-clone CI runs of the drawn loop (0.11, 0.30 and 0.53 C at tt before). conversion.loop_supply_shift_c at tt: 0.44 C in the first of those runs, now run by `make stretch-corners` only, against supply.shift_c 0.062 C for the current ratio.

Review of the steps beyond the specification
--------------------------------------------

The plan of the two steps beyond the specification (the signal path drawn; modes and trims) was worked through with the current deck at tt, slow and fast, the model and the logic at 1024 and 8192 clocks. X1, X3 and X5 belong to the modes and trims, built in step 2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - A one-point trim at 35 C through T = (T0 + 273.15) code / c0 - 273.15 reads about 4 to 5 C off at 0 and 70 C, because IX carries the resistor's tempco and mu extrapolates to zero near -44 K.
     - blocking
     - T = (T0 + TI) mu / mu0 - TI, with mu the ones density of a reading and mu0 that of one fine conversion at T0 = 35 C, and TI = 318.6 C, the intercept of the fine length's two-point line of the typical model (model_trim.ti_fit_c at tt: 318.63 C; 315.25 and 322.55 C at slow and fast). model/trim.py holds TI and the arithmetic, tested with known codes, a 273.15 in place of TI, a length read as another and missing or garbled codes (tests/test_trim.py).
     - model_trim.one_point_max_c, default-length readings with c0 from one fine conversion at 35 C: 0.57, 0.75 and 0.87 C at tt, slow and fast (row one_point_inaccuracy, at most 1.5 C), and at most 1.29 C in the 30 mismatch samples at tt (row one_point_spread, at most 2 C in each). With fine readings 0.26, 0.49 and 0.56 C (model_trim.fine_one_point_max_c). Figures of the clean-clone CI run of the modes, model fed by the drawn signal path, c0 quantised as one fine conversion.
   * - X2
     - res_array from one w 0.35 unit mismatches RC / RP by about 0.35% at 1 sigma against 0.20% before, which would take the untrimmed 3 sigma over 4 C at slow.
     - major
     - One res_high_po unit of w 0.69, l 66.7 (127.8 kOhm at tt): RP is four units in series and RC 25, interleaved in one column with a dummy at each end (doc/design_notes.rst, Resistor array).
     - res_array.ratio_mismatch (30 samples at tt on the extracted leaf): 0.16% at 1 sigma. model_trim.untrimmed_c at tt in CI: -2.24 and +2.45 C at 3 sigma about the mean, before trim, model; 30 seeds at slow and fast outside CI: -2.57 and +2.40 C at slow and -2.40 and +2.40 C at fast (`signoff sim signoff/fervane.toml model_trim --corner slow --samples 30`, and fast). After the repairs of the drawn current path (Z2 to Z5): -2.89 and +2.97 C at tt in the clean-clone CI run, -3.25 and +2.82 C at slow and -2.99 and +2.73 C at fast in the same 30-seed runs outside CI. ctat_loop.pm_deg with the extracted res_array and ctat_cell: 79.7, 80.4 and 78.4 degrees at tt, slow and fast in CI.
   * - X3
     - A logic that samples the length input on the en_late edge reads the 00 that afe_io still forces, so the fine and fast modes would run 1024 windows.
     - major
     - fervane_ctrl takes the length on the first clock edge at which its en_late synchroniser is high, the edge at which the wake count starts, and holds it in a register that only en_late low clears, so a change later in the conversion is ignored.
     - logic_bench drives the length as en_late rises, behind a model of afe_io's gate that releases it 1 ns after en_late, and changes it in the wake and in the conversion: clocks_to_done_128 = 148, clocks_to_done_1024 = 1044, clocks_to_done_8192 = 8212 and clocks_to_done_reserved = 1044 (1472 checks, failures = 0). The planted fault length_on_en_late (a register clocked by en_late) is caught by logic_bench. The gate-level stretch reads the synthesised mode register: conversion.gates_length = 1, the fast length on the pins, at tt in CI and at slow and fast in `make stretch-corners`.
   * - X4
     - ptat_mirror given ptat_bias's line capacitors (cbp, cgn, cbn), ideal capacitors that no layout holds, could not match its layout.
     - minor
     - They stay in ptat_bias as wire estimates; the drawn leaves hold no capacitor of their own.
     - LVS in signoff/ptat_mirror.toml, and in every analog configuration of a drawn leaf: SIGNOFF PASS in each of three clean-clone CI runs.
   * - X5
     - An 8192-clock model sweep of 281 temperatures costs about 14 s of one core, so the fine mode on all 90 mismatch samples would add about 21 core-minutes to CI.
     - minor
     - The fine length sweeps each corner's table without mismatch. A mismatch sample converts once in the fine length, at 35 C for its c0, and sweeps the default length from currents taken every 17.5 C, which moves its readings by under 0.01 C and halves its time.
     - The wall time that .ci/run prints: 1465 s from a load average of 0.24 in the clean-clone CI run of the modes, with fervane's spec rows at 965 s against 1156 s before the modes.

Review of the drawn current path
--------------------------------

The landing that drew res_array, ptat_mirror, ptat_rotate and ctat_cell was run from a clean clone and read as netlists, scripts, GDS and extracted netlists, and the plan for the loop's drawing and step 3 was worked through by hand against it. Z1 to Z7 come from the first reading, M1 to M5 from the second. M2 has a part that belongs to the macro of step 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Z1
     - The conversion and model_agreement benches shared their conversions through a folder named by a hash of the decks and held by a file lock. The key left out the built logic and the kit's cell netlists, so a rebuild could leave stale codes, and whether a bench simulated depended on which of the two ran first.
     - major
     - The conversion bench runs the three conversions of a corner in its own run folder, then the model from the same corner's block currents, and prints both sets of codes, IX and IS at 0, 35 and 70 C and error_max_counts. The model_agreement bench and the shared folder are gone.
     - tests/test_conversion.py (the conversions write only inside the bench's folder, a missing conversion fails, the largest difference in both orders, a missing code fails, the model's currents as a known answer). In the clean-clone CI run the conversion bench printed codes 61, 67 and 75 at tt, 60, 67 and 73 at slow and 62, 69 and 75 at fast, the model 61, 68 and 74, 60, 67 and 73, and 62, 69 and 75, so error_max_counts is 1, 0 and 0.
   * - Z2
     - ptat_rotate had no p-tap and no vssa port, so its extraction held a node untied_substrate (71 fF to vdda) that only the simulator tied to ground.
     - major
     - A p-tap ring on vssa outside the n-well, and vssa a port of the schematic, the layout, the instance in ptat_bias and the leaf's bench.
     - tests/test_layout.py extracts every drawn leaf and fails on an untied node or a leaf without a vssa port: none in the five leaves. LVS and extraction of ptat_rotate: SIGNOFF PASS in the clean-clone CI run.
   * - Z3
     - ptat_core's vgn pin lay on metal 1 under the nd2 track on metal 2, so a parent's via onto it would short vgn to nd2 and stop the PTAT loop.
     - major
     - vgn, nd2 and ns2 leave on metal 2 at the core's left edge, clear of every other net. layout/primitives.tcl refuses to write a leaf in which a pin lies under another net's metal on the layer above.
     - The check in layout/primitives.tcl, which found vgn under nd2 in the old core; tests/test_layout.py (a pin under another net fails, a pin under its own net passes). The macro's LVS belongs to step 3.
   * - Z4
     - ptat_mirror's RCP was drawn as 24 units of l 20 (500.7 kOhm at tt) against one device of l 480 (478.5 kOhm) in the schematic, which took 11 mV from the cascodes' headroom.
     - major
     - The units are drawn at l 19.07 (478.5 kOhm at tt, against 478.5 kOhm for one l 480 device, a scratch deck with the kit's models) and the schematic lists the 24 units.
     - LVS of signoff/ptat_mirror.toml (SIGNOFF PASS). startup prints the cascode headroom at every corner on the extracted leaves: 131 and 211 mV at tt (1.62 and 1.98 V), 110 and 368 mV at slow, and 16 mV at fast at ptat_mirror's xpc2, with ctat_cell's xkd at 42 mV; with the l 20 units xpc2 had about 11 mV less. supply.shift_c rose from 0.084 to 0.100 C at tt with the shorter units (doc/design_notes.rst, Figures after the repairs of the drawn current path).
   * - Z5
     - ctat_cell's a b b a mirror had end dummies of l 1 against l 8 gates, and its halves saw 6.05 and 2.74 fF on ha and hb and 6.01 and 4.70 fF on k1 and k2.
     - minor
     - Dummies of l 8 on the mirror's diffusion, ha and hb and k1 and k2 on tracks of equal length side by side, and the switch row ordered hb k2 ha k1 hb.
     - Extraction of ctat_cell: 9.24 and 9.56 fF on ha and hb, 6.14 and 5.92 fF on k1 and k2 (within 4%). LVS of signoff/ctat_cell.toml (SIGNOFF PASS, the loop margin 79.9, 80.6 and 78.7 degrees, unchanged).
   * - Z6
     - The pending list gave CI as 2124 s, but the same commit took 1098 s from a clean clone on an idle machine, and no log showed the load.
     - minor
     - .ci/run prints the load average of /proc/loadavg at its start and end beside its wall time.
     - The clean-clone CI run printed a load average of 0.39 at its start and took 946 s, within 30 minutes, so CI time is off the pending list.
   * - Z7
     - The five layout scripts repeated the same primitives, about 55 lines each.
     - minor
     - layout/primitives.tcl holds rect, via1, pin, device, place, ring and the write-and-check tail, and each leaf's script sources it. The planted layout fault follows it.
     - DRC and LVS of the five leaf configurations; the extractions before and after the move were identical. pmos_gate_over_dummies is caught by LVS in signoff/ptat_core.toml. The five leaf configurations ended SIGNOFF PASS in the clean-clone CI run, ptat_core with its fault caught.
   * - M1
     - With the model's comparison in the conversion bench, the locked model_agreement row would have read a bench that no longer exists.
     - blocking
     - The lock's model_agreement row reads conversion.error_max_counts with its limit unchanged, and the lock was copied in the same landing.
     - The lock check and the model_agreement row in CI. The lock check passed and the model_agreement row was met at every corner in the clean-clone CI run (1, 0 and 0 counts).
   * - M2 (open for step 3)
     - The macro's LVS compares it with fervane_afe and ptat_bias, which hold ideal wire capacitors that no layout holds. A leaf that loses its own wire capacitors when drawn (cvg, cdump and cns in current_switch) would leave vg, dump and ic with no load in any parent.
     - blocking
     - Every net that leaves current_switch, the integrator or the strongarm has an estimate in fervane_afe (cwdump, cwic, cwbnc and cwvcm beside cwvg and cwint, and the clock and control lines from afe_io), and ota_loop.sp and ctat_loop.spi carry the same estimates on vg, dump, ic, vint and vcm. Open for step 3: parents of instances only, with the loads in simulation copies written by a script.
     - The wire script's test and the macro's LVS belong to step 3. Until then the estimates are read in the netlists (doc/design_notes.rst, Wire loads between leaves).
   * - M3
     - supply and model_trim read IX and IS as @m.xafe.xsw.xtxg and xtsd, and startup read the kick path as @m.xafe.xbias.xkick.xmkn, xmkp and xmclr, names that vanish once current_switch or ptat_kick is extracted.
     - blocking
     - tools/decks.py finds a leaf's transistors by their model and the nets on their gate, drain and source, in the netlist that the bench simulates, schematic or extracted, and fails on none, on two where one is meant and on another model. supply and startup are command benches that fill their decks' device vectors from it, and model_trim reads IX and IS through it.
     - tests/test_device_nets.py (schematic and extracted netlists, drain and source either way round, devices in fingers, missing, doubled and wrong-model devices). supply, startup and model_trim gave the same figures to every printed digit before and after at tt, slow and fast, run one after the other on the same tree; with current_switch and ptat_kick renumbered and some drains and sources swapped in a scratch copy, the three benches found their devices, and model_trim's figures were unchanged. In the clean-clone CI run supply.shift_c was 0.100, 0.100 and 0.108 C and startup.settle_us 3.13, 3.39 and 2.87 us, the moves from the repairs of the drawn leaves, not from the benches.
   * - M4
     - The kit's cap_mim_m3_1 generator draws at most 30 um a side and clamped the integrator's 33.2 um halves to 30 um with only a console message, so Cint would have been drawn 3.64 pF for 4.45 pF.
     - major
     - Cint is four units of 23.5 um, two a half, listed as such in the schematic (4.475 pF at nominal capacitance), with the bottom plates on vint. The `device` primitive stops a script and deletes its GDS when the generator draws any value other than the one asked for.
     - tests/test_layout.py (a 33.2 um unit fails with the value named, a 23.5 um unit draws). LVS of signoff/integrator.toml. conversion.vint_min and vint_max at every corner on the drawn loop.
   * - M5
     - A row on the skew between afe_io's ph1 and phs edges could not judge Y5: the windows are set by switches of two types at their own thresholds, and the switches' charge adds to the timing.
     - minor
     - Y5 is judged from the loop's own ratio in the conversion bench (the loop_model_agreement row). afe_io's own row is its charge per clock, with afe_io drawn in step 3.
     - conversion.loop_model_max_c at every corner.
   * - M6
     - shutdown.idd_nA was read 20 to 40 us after a supply ramp, before ctat_cell's follower gate settled: 7.49 nA for a settled 29.9 nA at fast.
     - minor
     - The deck starts from its operating point with en low.
     - shutdown.idd_nA at fast in CI.
