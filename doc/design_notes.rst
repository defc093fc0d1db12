Design notes
============

Each note gives a failure met while the first transistor cut was designed, its cause and its fix. Figures are from schematic simulations at the corner named, unless a note says otherwise.

PTAT core held in its zero state by its own cascode bias
--------------------------------------------------------

The first core took its NMOS cascode gate from a separate diode stack fed by a PMOS copy. After the kick that stack lagged, the cascodes stayed off, and the core fell back to zero current (tt, scratch transient). A resistor between the branch and M1's gate in an earlier version also limited the kick's current into the NMOS gate line. The cascode gate is now set by a diode-connected NMOS (xnc1) stacked on M1 in the core's own branch, so it rises with the branch current and carries no separate start-up condition.

Kick capacitor lost its charge below threshold
----------------------------------------------

A pfet_01v8 MOS capacitor as the kick capacitor only pulled vbp to 1.2 V, because the charge below its 1 V threshold is not delivered. The core then crept up by its own slow regeneration and settled 7.8 us after its enable at ss, 0 C, 1.62 V. The capacitor is now a pfet_01v8_lvt of 20 by 20 um (3.3 pF in inversion, about twice the vbp line with its loads), and the same case settles in about 2 us after enable.

MOS capacitors connected by the drain
-------------------------------------

The MOS capacitors in wake_ctrl, vcm_ref and ctat_cell were first written with the drain on the node and the gate at vssa, so each was only a junction. The en_late delay came out as 36 ns instead of about 1.2 us, and the CTAT loop had 19 to 24 degrees of margin. Each capacitor now has its gate on the node and its source, drain and body at vssa.

Shut-down current from short PMOS devices
-----------------------------------------

The first shutdown run at fast read 2.4 uA. A pfet_01v8 of L 0.15 um leaks about 20 nA at ff and 70 C with 1.98 V across it, and the logic header (W 20 um) leaked 0.47 uA. Every PMOS in the always-on gates of afe_io, wake_ctrl and the clamps now has L 0.5 um, and the header is a pfet_01v8_hvt of W 10 um, which leaks about 16 pA there. The same deck then read 7.3 nA, with a stand-in comparator that drew no current.

Logic that could not restart between temperatures
-------------------------------------------------

The conversion deck runs three conversions in one ngspice process. Under Icarus (ivlng) the logic was dead from the second transient on, because its runtime library cannot be unloaded and started again. The transistor benches therefore load a Verilator build of the same RTL through ngspice's vlnggen, which restarts from time zero at each transient. The Icarus build is kept for the smoke test.

CTAT diode cascode out of saturation when hot
---------------------------------------------

At ff, 70 C, 1.62 V the diode-side cascode of the CTAT mirror had a negative margin to saturation with mirror halves of L 4 um. The halves are now L 8 um (gm/ID 9), which raises vcg and leaves 59 mV of margin there. The root cause is the spread of the vbp to vbpc drop across corners (0.22 V at slow, 0.29 V at fast), which is still open.

Integrator margin and comparator hysteresis
-------------------------------------------

The integrator loop had 53 degrees with only the comparator on its output, so a 0.4 pF MIM capacitor was added from vint to vssa, which gives 73 to 78 degrees over the corners. The first StrongARM loaded its two latch nodes unequally through the SR latch, which gave more than 1 mV of hysteresis and a stuck output. Each side now drives the SR latch through two inverters.

Loops with no wire at the ports
-------------------------------

The CTAT and integrator loops run entirely inside their cells, so a Tian probe could only be placed in a copy of the netlist. Each cell now has a second port at the break (md and mg in ctat_cell, vg and ota_in in integrator), which every parent joins. The loop benches probe the real cells there.

en_late pulse at a fast power-up
--------------------------------

With vdda rising in 10 ns, en_late pulses high for a few nanoseconds before the Schmitt trigger's output has risen, and the startup deck first took that pulse for the delayed enable edge. The pulse cannot start anything, because the header keeps the logic rail down while en is low, so afe_en and with it afe_on and the kick stay low. The deck now looks for the en_late edge only after the first 0.5 us.

Copy-to-core mismatch left by chopping
--------------------------------------

The first circuit chopped the two core halves with each other and the IX and IX' copies with each other. A 30-seed mismatch run of the supply deck at tt, 35 C, both chop states averaged, gave a sigma of IX/IS of 0.0064 against a slope of 1.49e-3 per C, which is 12.9 C at 3 sigma before trim. Chopping never put a copy in a core position, and each pfet_01v8_lvt unit (W 4, L 4) mismatches by about 3%, so the copy-to-core error stayed. The four units now sit together in ptat_core and ptat_rotate places each of them once in each position (core M1 side, core M2 side, IX, IX') over the four quarters of a conversion, driven by rot[1:0] of fervane_ctrl in the order 0, 1, 3, 2. The same deck, now averaging the four states, gave a sigma of the ratio at 35 C of 0.00137 over 30 seeds against a slope of 1.50e-3 per C (`signoff sim signoff/fervane.toml supply --corner tt --samples 30`, schematic with the extracted ptat_core, before trim): 0.91 C at 1 sigma and 2.7 C at 3 sigma. In a single state IX still varies by 4.5% at 1 sigma, which is the error that the rotation averages out.

Settling after a change of rot
------------------------------

A change of rot moves a different unit into each position, so the core loop settles again. At slow its loop gain is about 0.32 and its pole lies at 0.6 to 1 us, so it takes 3 to 5 us to settle to 1%, far longer than the two clocks first budgeted. The lost charge is small all the same. With a step of 4.5% of IX (0.5 uA) decaying with a time constant of 1 us, and integrated only while clk is high, the error charge is 0.5 x 22.5 nA x 1 us = 11 fC. One count of the loop is IS x T/2 = 1 uA x 0.5 us = 0.5 pC, so each change costs about 0.02 count, and the three changes of a conversion cost under 0.07 count, below the budget of 0.1 count for each change. The budget is therefore a charge per change, and neither IP nor the gate line was changed to meet the first one.

Integrator loop measured through its reset switch
-------------------------------------------------

The loop bench first took its operating point and its loop gain with int_rst asserted, so it measured a follower through the reset switch and never the integrating loop. It now takes the operating point with the switch closed, then opens it, and a 1e12 H inductor across Cint (a bench element) holds the same point while the AC sees Cint alone. Below about 1 kHz the open loop's gain rises, because Cint meets the resistance at vg, so the gain and the sign check are read where the gain peaks. The margin is 77.8, 79.6 and 75.7 degrees at tt, slow and fast (`signoff sim signoff/fervane.toml ota_loop`, schematic), within a degree of the follower's figures, so the integrator was left as it was.

SR latch at the operating point
-------------------------------

With a DC supply and the comparator precharged, the NAND latch after the StrongARM holds, and the operating point lands on its metastable point (both outputs at 0.73 V at tt). Only a supply ramp sets its state, and it brings cmp_out up low at every corner and crossing. The stack nodes setp and resetp float whenever both devices of their stack are off, and the falling gate of the lower device pulled them to -0.22 V. An 8 fF pfet_01v8 capacitor on each now holds them within 75 mV of the rails in a comparator-alone scratch deck (schematic, outside the project). The 8 V seen once on resetp did not appear again in any run.

Stale first decision of a conversion
------------------------------------

fervane_ctrl took bs and the first count from cmp_out on the edge that raises cmp_en, although the comparator had not evaluated since the reset. That bit was the latch's power-up state or the last decision of the previous conversion, so a code could depend on the history. The first window now integrates IX alone (bs low) and is not counted.

vcm_ref cascode in triode
-------------------------

gr sat one replica VGS (0.57 to 0.61 V with body effect) above vcm, which left the cascode xpc 13 to 104 mV against a VDSsat of 87 to 240 mV at 1.62 V and at tt. The replica and the dump follower are now native nfet_03v3_nvt devices with a VGS of 0.02 to 0.15 V, and the cascode has 290 to 735 mV against 65 to 100 mV at every corner and crossing (an operating-point scratch deck run through signoff sim at the three corners and seven crossings, schematic). The replica has twice the follower's width, which keeps dump within -38 and +50 mV of vcm.

Layout of the PTAT core
-----------------------

ptat_core is drawn by layout/draw_ptat_core.tcl with Magic's device generators: the nfet_01v8 pair as a 3x3 array of W 40 units (four fingers of W 10) with M1 in the centre, and the four pfet_01v8_lvt units as one row of halves in the order A B C D D C B A, with a dummy at each end of every row and guard rings around both. Magic's full rules need every n-diffusion within 15 um of a p-tap (LU.2), and the middle NMOS row failed with the ring alone, so two p+ tap strips run between the NMOS rows. The vbp line of the extracted core is 0.26 to 0.29 pF with its devices, a tenth of the gate-line budget.

Integrator step at the fast corner
----------------------------------

With the rotation and the native vcm_ref follower in place, the 128-clock conversions at fast left vint within vcm - 0.153 V and vcm + 0.159 V (`signoff sim signoff/fervane.toml conversion`, Cint 4 pF), past the 0.15 V budget, because IS is 1.15 uA there and the MIM capacitance is 11% low. Cint is now 4.4 pF (two units of 33.2 by 33.2 um). The loop margin did not move (75.7 to 79.5 degrees).

Standard-cell logic losing clock edges in ngspice
-------------------------------------------------

The first gate-level run of fervane_ctrl (Yosys netlist on the kit's sky130_fd_sc_hd SPICE, driving the front end for a whole 128-clock conversion at 35 C, tt) raised cmp_en 50 us late and then ended at once with code 1023, and the 70 C stretch of the conversion deck raised cmp_en 14.3 clocks after en_late instead of 20. The same netlist in Icarus with the kit's functional models counted 20 clocks to cmp_en and 148 to done. A logic-alone scratch deck on an ideal rail showed the wake counter holding or jumping back on some edges while its D input was settled: at ngspice's default trtol of 7 and a 10 ns step the flip-flops' internal nodes were not resolved at the clock edge. With trtol 1 the same deck counts 19.3 us from en_late to cmp_en (20 edges) at the same run time. Every deck that runs the standard-cell logic now sets trtol to 1.

Gate-level logic over a stretch of the conversion
-------------------------------------------------

The standard-cell logic has 1483 transistors against about 340 in the front end, and a whole 128-clock conversion with it took 24 minutes of one core against 3.4 minutes with d_cosim, so three temperatures at three corners would not fit the CI budget. An idle copy of the gates beside the d_cosim link slowed the d_cosim runs as much, and ngspice's .if blocks, which could have swapped the link between runs, make ngspice evaluate every unused model card of the kit's combined models and stop on their undefined parameters. The conversion deck therefore keeps the d_cosim link for its three conversions, and its post script (benches/conversion_logic.py) runs the same circuit with ctrl_gates at 70 C from en through the first 32 windows and adds the gates' average current over those windows to the front end's. The stretch now covers the first 16 windows (see Conversion bench as parallel runs, and CI time).

Logic rail dip at the clock edge
--------------------------------

With the standard-cell logic on vddl, the rail fell 116 mV below vdda at the clock edges of the stretch (conversion.logic_rail_drop_mv at tt, with the 1.7 pF decoupling capacitor of wake_ctrl), against the 50 mV budget of the header. The gates still counted 20 clocks from en_late to cmp_en, and the dip is the charge of one clock edge taken from the capacitor faster than the header replaces it. Three attempts, each a stretch of the conversion at fast in a copy of the sign-off run folder (schematic with the extracted core), gave the dip at fast:

.. list-table::
   :header-rows: 1

   * - decoupling capacitor
     - header (pfet_01v8_hvt)
     - dip at fast
   * - 5.1 pF (W 30, L 20)
     - W 10
     - 78 mV (61 mV at tt, 52 mV at slow)
   * - 5.1 pF
     - W 30
     - 61 mV
   * - 10.2 pF (W 60, L 20)
     - W 10
     - 46 mV

The capacitor is now 10.2 pF with the W 10 header, which keeps the header's leakage where it was. The clean-clone CI run gives 35, 31 and 46 mV at tt, slow and fast.

The logic of every length (40 flip-flops against 30) took the dip at fast to 56.1 mV with 10.2 pF, and 36.9 and 28.4 mV at tt and slow (`make stretch-corners`, extracted signal path). The capacitor is now 13.6 pF (W 80, L 20), which gives 44.5 mV at fast (the same stretch deck with only that capacitor changed, run alone) with the gates' current unchanged at 0.837 uA.

en_late during the supply ramp
------------------------------

The first whole sign-off run with the logic stretch failed at slow, because the stretch read en_late rising 7 ns into the bench's 10 ns supply ramp, with en low, and so counted 21.5 clocks from en_late to the first window. The Schmitt trigger's output follows the rising supply for a few ns before its input pulls it down, while the logic rail is still off. The stretch now reads the en_late edge after the en edge, and gives 19.2 to 19.4 us (20 clock edges) at every corner.

Resistor array from one unit
----------------------------

RP and RC were two res_high_po devices of w 0.35 (l 480 and l 800) in ptat_bias and ctat_cell. Drawn from one w 0.35 unit, RP would lose area and gain heads, and the ratio RC / RP would mismatch by about 0.35% at 1 sigma against 0.20% before, which would take the untrimmed 3 sigma over its 4 C budget at slow. res_array now builds both from one res_high_po unit of w 0.69 and l 66.7 (31.9 kOhm at tt): RP is four units in series (128 kOhm) and RC 25 (0.80 MOhm), in one column of 29 slots with RP in slots 3, 11, 17 and 25, symmetric about the middle, and a dummy unit at each end (layout/draw_res_array.tcl, 38.6 by 73.7 um). res_array.ratio_mismatch, 30 mismatch samples at tt on the extracted leaf, gives 0.16% at 1 sigma, and RC / RP is 6.25 at every corner (RP 127.8, 141.3 and 113.3 kOhm at tt, slow and fast).

The first GDS of the array had no resistor implant. Magic's full rule check, run before the GDS was written, drops the rpm layer (86/20) from any later GDS write, so LVS found no resistor. The scripts of res_array and ptat_mirror now write the GDS first and delete it when the rule check fails.

Switches of the extracted ptat_rotate
-------------------------------------

model_trim sets each rotation state by closing the four switches of that state in ptat_rotate, and found them by their instance names (xa1 to xd4). The extracted leaf renumbers its devices (X0 to X23, with the row-end dummies), so the first run with the drawn leaf found no switch. model_trim now reads the ptat_rotate subcircuit of the netlist that signoff hands it and takes each switch by its two ends, a unit line (ua to ud) and a position (c1, c2, kx, ky), whatever its name; the row-end dummies, whose ends are both on vdda, are left out, and fingers of one switch add up. tests/test_trim.py covers both the schematic and an extracted netlist.

Layout of the mirror, the rotation and the CTAT cell
----------------------------------------------------

ptat_mirror (layout/draw_ptat_mirror.tcl, 42.5 by 36.4 um) has the three PMOS cascodes in one row between dummies, the mirror unit and the off clamp in a second PMOS row, the NMOS cascode pair between dummies, the reference device and the NMOS clamps in a p-ring, and RCP as 24 units of w 0.35 in series in a ring of its own. The units were first drawn at l 20, the length of 480 um shared out, but each unit's heads add about 0.9 kOhm, so the extracted RCP was 500.7 kOhm at tt against 478.5 kOhm for the schematic's one device of l 480, and vbp - vbpc rose by 11 mV out of the cascodes' headroom (LVS adds the lengths and passed). The units are now drawn at l 19.07, which gives 478.5 kOhm at tt with the kit's models (a scratch deck of both strings), and the schematic lists the 24 units as drawn. The vbp line of the extracted leaf is 0.085 to 0.088 pF (ptat_mirror.vbp_line) and the vbpc line 0.054 to 0.058 pF, against a kick capacitor of 3.3 pF.

ptat_rotate (layout/draw_ptat_rotate.tcl, 21.0 by 31.1 um) is a 4 by 4 matrix of its switches: a row for each position and a column for each select line, with unit (p - k) mod 4 in row p and column k, a dummy at each row end, and every unit and position track of the same length. It was first drawn with its n-well ring alone and no vssa port, so its extraction held a node untied_substrate (71 fF to vdda) that only the simulator tied to ground. A p-tap ring on vssa now runs outside the n-well, and vssa is a port of the schematic, the layout and the instance in ptat_bias. The largest node capacitance of the extracted leaf is 0.023 pF (ptat_rotate.switch_nodes, unit uc), a fifth of the row's bound.

ctat_cell (layout/draw_ctat_cell.tcl, 54.9 by 33.1 um) has Mc in five fingers between dummies, with the follower and the compensation device in the same NMOS row, and the PMOS mirror halves as a b b a on a shared gate. The lower PMOS row is flipped so that its gates face down and its stripes rise into the track band. The mirror's end dummies were first drawn at l 1 against the halves' l 8, and the halves' nets saw 6.05 and 2.74 fF (ha, hb) and 6.01 and 4.70 fF (k1, k2) of wiring in the extraction, while the chop removes the a/b error only as far as both halves carry equal charge. The mirror is now one row of six l 8 fingers on one diffusion, the outer two dummies with their gates on vdda, listed in the schematic as xdm1 and xdm2 because their inner stripe is ha and LVS keeps them. ha and hb run side by side over the same length between two vdda tracks, and so do k1 and k2. With equal tracks alone k1 and k2 still differed by 18%, because both end stripes of the switch row were k1, beside the vdda dummies, so the switch row's stripes now run hb k2 ha k1 hb. The extracted wiring is 9.24 and 9.56 fF on ha and hb and 6.14 and 5.92 fF on k1 and k2, within 4% of each other. The drain junctions of the two halves still differ by their place in the row (1.45 against 1.16 um2), which the chop averages out. The CTAT loop margin with the extracted leaf alone is 79.9, 80.6 and 78.7 degrees at tt, slow and fast (ctat_cell.ctat_loop_margin), unchanged by the new row.

Pins under another net's metal
------------------------------

ptat_core's vgn pin lay on its metal1 strap under the nd2 track on metal2, so a parent's via onto the pin would short vgn to nd2, diode-connect M2 and stop the PTAT loop. The leaves' drawing primitives (layout/primitives.tcl) now refuse to write a cell in which a pin lies under another net's metal on the layer above, and ptat_core failed that check at once. vgn, nd2 and ns2 now leave on metal2 at the core's left edge, vgn from its strap between the rows and nd2 and ns2 on their own tracks, with the vssa pin moved along the ring below them. The core's wiring changed by under 2% (nd2 to vgn 33.6 against 33.8 fF).

Conversion bench as parallel runs, and CI time
----------------------------------------------

The conversion bench ran its three 128-clock conversions one after another in one ngspice process, then the gate-level stretch, and model_agreement ran the same three conversions again at each corner. benches/conversion.py now writes each conversion and the stretch as a deck of its own in a run folder of its own, and runs them as ngspice processes of one thread each at the same time. The three conversions run once for each corner, in a folder beside the bench folders of the run that both conversion and model_agreement use: the first of the two to lock it runs them, the other waits and reads the figures they wrote. The folder is named by a hash of the corner's header, the netlist (without its comment lines), the supply and the conversion decks, so only identical runs are shared, and a run that ended without its figures is run again by the other bench.

At tt, with the four extracted leaves and the extracted core, one conversion took 5.7 minutes of one core alone (4.6 minutes on the schematics) and about 10 minutes when the four runs shared an otherwise quiet machine, and the stretch 22 minutes, so the bench took 22.4 minutes of wall time (`signoff sim signoff/fervane.toml conversion --corner tt`). Parallel runs slow each other down on this machine: a model_trim sample whose ngspice run takes 20 s alone took about 150 s in the whole sign-off run, beside 16 other processes.

The first clean-clone CI run with these benches took 3595 s, and signoff ended FAIL: the conversion bench at tt had not finished after its 30 minutes, with the stretch still running. signoff names the bench in a comment line of each netlist, so the shared folders of conversion and model_agreement differed and model_agreement ran the nine conversions again. Three changes followed: the folder's name ignores comment lines; the stretch runs in CI only at tt, where the two rows that use it (converting_current and conversion_energy) are judged, and `make stretch-corners` runs it at slow and fast outside CI; and the startup deck limits its steps to 50 ns, which cut its run time to a quarter (1.7 minutes for both supplies at slow, against 6.8) and moved its 1% crossings by under 0.05 us (3.431 against 3.447 us at slow, 1.62 V). The second clean-clone CI run with these changes ended green in 2787 s (fervane 2553 s, of which the faults 277 s): the stretch at tt was the last run of the sign-off run to end, after 38 minutes, 10 minutes after every other run, because beside 14 other processes it had made little progress.

A third attempt gave the stretch a core of its own: the project's other ngspice runs (the shared conversions and model_trim's current sweeps) start at nice 10, and the stretch covers the first 16 windows instead of 32. With 16 windows the logic's current at tt was 0.4206 uA against 0.4267 uA with 32 (-1.4%), the rail dip 33.8 mV against 35.4 mV, and the gates still counted 19.3 us from en_late to the first window (a scratch copy of the tt stretch deck, extracted current path). The third clean-clone CI run ended green in 2124 s (fervane 1903 s, its faults 238 s, the tests 121 s), still over the 30 minutes: the nine conversions, now at nice 10, ended last, beside the stretch. The CI time stays on the pending list with this figure.

The shared folder was a cache between two benches, and its key left out the built logic that d_cosim loads and the kit's cell netlists, so a rebuild between two runs into the same folder could read stale codes, and whether a bench simulated at all depended on which of the two ran first. The model's comparison is now part of the conversion bench: it runs the three conversions of a corner in its own run folder and, beside them, model_trim's current sweep at 0, 35 and 70 C from the same corner's netlist, then the 128-clock model from those currents, and prints both sets of codes, IX and IS at each temperature and error_max_counts, which the model_agreement row reads. The model_agreement bench is gone, and no bench reads or writes outside its own run folder. At tt the bench took 9.3 minutes of wall time on an otherwise quiet machine with the stretch (`signoff sim signoff/fervane.toml conversion --corner tt`), with codes 61, 67 and 75 and the model's 61, 68 and 74, as before.

The bench reads which unit feeds the IX position in each quarter from the four select lines sb0 to sb3, in the middle of each quarter: exactly one line must be low, and the unit in the IX position in state s is (2 - s) mod 4.

Integrator output at the fast corner
------------------------------------

With the current path extracted, the 128-clock conversions at fast left vint within vcm - 0.154 V and vcm + 0.152 V (conversion.vint_min and vint_max in the clean-clone CI run), past the 0.15 V budget by 4 mV, against -0.140 and +0.147 V with only ptat_core extracted; tt and slow stay within -0.125 and +0.134 V. IS at 35 C is 1.143 uA at fast (model_trim.is_35c_ua), and one IS window moves vint by IS x 0.5 us / 4.4 pF = 0.13 V, so the budget has about 20 mV for the OTA's error and the comparator's delay; which part of the extracted path took the extra 4 to 7 mV was not isolated. Cint was left at 4.4 pF: the integrator is drawn with the loop, and its capacitance and the IS step are set again there on the drawn leaf. The miss is on the pending list.

With the loop drawn, the same conversions read -0.149 and +0.146 V at fast, within the budget. The extraction, however, counts 4.6% more Cint than is drawn (Layout of the loop), so the simulated step is 4.6% small, and at the drawn 4.475 pF the low side is about -0.156 V. The item stays on the pending list with a reason that starts with 'tool:', and the scaled estimate stands in for the extraction. By the same scaling, four units of 24.1 um (5% more capacitance) would bring it to about -0.148 V. Cint was not changed here.

Trimmed error from 30 to 45 C at slow
--------------------------------------

While the leaves were drawn one by one, the stretch figure model_trim.error_mid_max_c (at most 0.5 C) went at tt from 0.36 C to 0.61 C with res_array and ctat_cell extracted, and back to 0.41 C with all four leaves, and at slow from 0.49 C to 0.54 C, while error_max_c stayed between 0.54 and 0.59 C (`signoff sim signoff/fervane.toml model_trim`, model fed by the extracted current path, after trim). One count of a 1024-clock conversion is 0.65 C, so the figure follows where the codes fall against the trim points. The model's CINT, raised from 4.0 to 4.4 pF to match the integrator at the same time, was set back to 4.0 pF in a scratch run at tt and gave the same 0.61 C, so it is not the cause. Nothing was tuned for the figure. The fine conversion length of the modes is the remedy. With RCP drawn at its schematic length the miss moved from slow to tt (below), and the pending list names it there.

Figures after the repairs of the drawn current path
---------------------------------------------------

The clean-clone CI run after the repairs of the drawn leaves (RCP at l 19.07, ctat_cell's mirror with l 8 dummies, ptat_rotate tied to vssa, ptat_core's pins at its edge) and the new benches ended with fervane SIGNOFF PASS, 18 of 18 items and faults 3 of 3, in 946 s from a start with a load average of 0.39. Four of fervane's figures moved. Each was run again at tt with one repair undone in a scratch copy of the tree (`signoff sim signoff/fervane.toml supply` and `model_trim --samples 30`, model fed by the extracted current path).

- supply.shift_c went from 0.084, 0.086 and 0.096 C to 0.100, 0.100 and 0.108 C at tt, slow and fast. With ptat_mirror's old RCP of l 20 units it was 0.086 C at tt, so the change comes from RCP, whose 22 kOhm less drop gives the cascodes their headroom back and takes it from the mirror devices' drain-source voltage.
- model_trim.error_max_c went from 0.59 to 0.70 C at tt and error_mid_max_c from 0.41 to 0.69 C, while at slow error_mid_max_c went from 0.54 to 0.50 C. mu at 35 C moved by 0.00005 (0.52944 against 0.52939), and the 1024-clock code at 70 C from 596 to 595, so the figure follows one count of 0.65 C. With the old RCP the tt figures were 0.5926 and 0.4074 C, as before.
- model_trim.untrimmed_c went from -2.24 and +2.45 C to -2.89 and +2.97 C at 3 sigma at tt, before trim. ctat_cell's two new dummies change the order in which the samples draw each device's mismatch. With the old ctat_cell the same draw gave -2.40 and +2.53 C, and with another draw (--seed 2) -3.38 and +3.43 C against -2.67 and +3.15 C for the repaired tree, so the change lies within the scatter of a 3 sigma taken from 30 samples. The 30-seed runs at slow and fast give -3.25 and +2.82 C and -2.99 and +2.73 C (`signoff sim signoff/fervane.toml model_trim --corner slow --samples 30`, and fast, outside CI), within the 4 C budget.
- startup.settle_us moved by under 0.04 us (3.13, 3.39 and 2.87 us at tt, slow and fast), and conversion.error_max_counts at slow from 1 to 0 (codes 60, 67 and 73, the model's the same).

startup now prints the headroom of the PMOS cascodes on vbpc (ptat_mirror's xpc1, xpc2 and xpce, ctat_cell's xkd and xko, current_switch's xcx and xcy), the least vds - vdsat over their devices in the extracted leaves once the bias has settled, in state 0. It is 131 and 211 mV at tt (1.62 and 1.98 V), 110 and 368 mV at slow, and 16 mV at fast at both supplies, at ptat_mirror's xpc2, with ctat_cell's xkd next at 42 mV. With RCP at l 20 the same cascode had about 11 mV less, close to the edge of saturation.

CI time on an idle machine
--------------------------

The three CI runs on the pending list (3595, 2787 and 2124 s) shared the machine with other work, and no log showed it. .ci/run now prints the load average at its start and its end beside its wall time. A clean clone of the repaired tree took 946 s from a load average of 0.39 (fervane 779 s, of which the spec rows 646 s and the faults 132 s), within the 30 minutes, so CI time is off the pending list.


Layout of the loop
------------------

current_switch (layout/draw_current_switch.tcl, 54.6 by 25.8 um) has the two PMOS cascodes side by side between dummies over the IX steering pair, and the IS steering pair over the NMOS cascodes, the four chop switches in one row and the sink halves as one diffusion of six l 8 fingers in the order dummy a b b a dummy. Each steering pair is one switch cell placed twice in the same orientation, with nx (or no) on the inner stripes, fed straight from its cascode, and vg and dump on the outer stripes, whose columns leave the leaf at opposite edges on tracks of equal length. The extracted wiring is 1.2 fF on nx, 1.4 fF on no and 3.2 fF on each of vg and dump, and vg is 11.2, 8.0 and 11.1 fF with its junctions at tt, slow and fast (current_switch.virtual_ground_load). The sink's two end dummies share a stripe with ha, so the schematic lists them.

integrator (layout/draw_integrator.tcl, 88.7 by 52 um) has the input pair in fingers of w 4 as a b b a (xm2 as a) on one diffusion between l 3 dummies, the PMOS mirror in the same order between l 4 dummies, and the three tail units in a row. The kit's cap_mim_m3_1 generator draws at most 30 um a side and clamps a larger request with only a message on its console, so the two halves of 33.2 um would have been drawn at 30 um, 3.64 pF for 4.45 pF, and LVS would have failed. Cint is now four units of 23.5 um, two a half side by side (4.475 pF at nominal capacitance, 0.6% above the two 33.2 um halves), and the `device` primitive stops a script whose generator draws any value other than the one asked for, as tests/test_layout.py checks with a 33.2 um request. The bottom plates, whose capacitance to the substrate is the larger, are on vint, which the OTA drives: of vint's 70 fF to vssa about 39 fF is the bottom-plate sheet, which would otherwise load vg. The extraction also puts 207 fF between vg and vint beside the four MIM devices, the metal4 over metal3 area inside the capacitors (about 49 fF for each unit), although the MIM plate lies between the two, so the extracted Cint reads about 4.68 pF, 4.6% above the device. The loop margin with the extracted leaf is 78.2, 80.0 and 76.3 degrees at tt, slow and fast (integrator.integrator_loop_margin), against 78.2, 79.9 and 76.1 degrees for the schematic in the same bench.

strongarm (layout/draw_strongarm.tcl, 32.1 by 18.1 um) is mirrored about its vertical axis, with the input pair between l 0.5 dummies on one diffusion and the tail switch turned so that its gate contacts and its wiring lie on the axis. Drawn upright, the tail switch's wiring gave the leaf an offset of 1.2 mV. The latch nodes cross between two vdda shields. latp and latn carry 7.00 fF each and the leaf's offset is below the 0.05 mV step of the bench's sweep. The extracted leaf resolves 1 mV in 4.93, 7.50 and 3.95 ns at tt, slow and fast (strongarm.resolve_time), 2.5 times the schematic's figure, of which about 2 ns at slow is the SR latch driving its output. The bench needs a step of at most 0.1 ns: with 1 ns the decisions on 1 mV came out at random.

Wire loads between leaves
-------------------------

A drawn leaf loses the capacitors that stood for its wiring (cvg, cdump and cns in current_switch, cvg and cvint in the integrator), because its extraction holds them. The wires between leaves are still estimates in fervane_afe, now one for each net that leaves current_switch, the integrator or the strongarm: cwdump and cwic join cwvg and cwint, with cwbnc and cwvcm, and the clock and control lines from afe_io (ph1, ph1_b, phs, phs_b, chop, chop_b, int_rst, int_rst_b, clkc, cmp_out) have 5 or 10 fF each. The loop benches that build the circuit from leaves without fervane_afe (ota_loop.sp and ctat_loop.spi) carry the same estimates on vg, dump, ic, vint and vcm. The macro of step 3 replaces the estimates by its own extraction.

The loop's own ratio against the model
--------------------------------------

The conversion bench takes the loop's own ones density from the charge balance of each 128-clock conversion, mu = (ones - dV / step) / N, with the integrator output sampled 20 ns before each rising clock edge from the first window to the end of the last, dV its change over the N windows, and step the mean change of a window with IS less that of one without. The windows with IS are read from phs in the middle of each window and must number exactly the code. The model's ratio is the mean of IX / IS over the four states from the same corner's current sweep, and the bench prints the difference as temperature through the model's slope (conversion.loop_model_0c to 70c, and the row loop_model_agreement on the largest, at most 0.3 C).

With the drawn current path and the schematic loop the loop read 0.11, 0.30 and 0.53 C above the model at tt, a slope 0.59% steeper. Scratch decks of 32 windows in the first rotation state at 0 and 70 C, with a 0 V source between current_switch and the integrator, split the charge of each window from its mid-window current:

- The steering switches of w 1 moved 1.5 to 4 fC at each edge. At w 0.42 (the IX pair at l 0.35, the IS pair at l 0.15) the loop read -0.32 and -0.15 C against the state's DC ratio.
- The windows were of unequal length: IX flows while the pmos xtxg conducts, which a NAND output sets with a slow rising edge, and IS while the nmos xtsg conducts, set by an inverter after a second gate. With the small switches the IX window was 500.29 ns and the IS window 500.85 ns at 0 C, 0.11% apart, which is the -0.32 C.
- The decision bs reaches afe_io about 3 ns after the clock edge, so the first IS window after a window without IS starts 3 ns late and the first window without IS after one with IS carries 3 ns of IS. The two nearly cancel, and leave 0.46 fC of IS per pair of changes at tt.

afe_io now opens both windows through one three-input gate (clk, cmp_en and vdda for IX, clk, cmp_en and bs for IS) and drivers of equal rise and fall (0.17 ns into a switch gate), and in both pairs the dump switch opens before the vg switch closes and closes before it opens. Other arrangements gave larger errors in the same decks (at 0 and 70 C): nmos IX switches +0.52 and +0.67 C, one switch pair for the net current +0.37 and +0.45 C, transmission gates +0.76 and +1.14 C, and a clock delayed by 4 ns ahead of both gates, which removed the bs race, +0.25 and +0.33 C. Drivers three times as strong, and a fourth tail unit in the OTA, changed nothing.

The rest was in the model: in a window with IS the OTA holds vg lower by its input for IX - IS, about 40 mV, and the IS cascode then gives 0.008% and 0.035% less IS than into the dump node at fast, 0 and 70 C. model_trim now takes each state's currents twice, with bs low and with bs high, and the model's IS is the current into vg of a window without IS less that of a window with it.

On the drawn loop, the clean-clone CI runs give the loop's own ratio against the model's as -0.03, +0.01 and +0.07 C at 0, 35 and 70 C at tt, -0.22, -0.18 and -0.14 C at slow, and +0.11, +0.17 and +0.29 C at fast (conversion.loop_model_0c to 70c, row loop_model_agreement, at most 0.3 C). Before the model took IS at the window's level, the fast figure was 0.32 C at 70 C (`signoff sim` of the conversion bench). The margin at fast is 0.008 C. Of the fast figure, about 0.03 C is the reset switch's charge at the start of the first window, which a 1024-clock conversion shares among eight times as many windows. The model's slope follows the loop's within 0.19 C over 70 C at every corner, which the two-point trim removes.

From 1.62 to 1.98 V at 35 C the loop's own ratio moves 0.44 C at tt (conversion.loop_supply_shift_c, in the first clean-clone run of the drawn loop), against 0.062 C for the current ratio (supply.shift_c). In the 32-window decks the supply shift was 0.24 C with the small switches on the old gates and 0.42 C with the new gates, and 0.33 C with the bs race removed, so part of it lies in the timing of the gates and part was not found. It is within the 0.5 C of supply_sensitivity but not judged by it, because that row is defined on the current ratio. Two more conversions at tt took CI to 1718 s, so only `make stretch-corners` runs them, at every corner.

model_trim stopped with "mu does not rise" on the planted swap of RP and RC, because IS pulled from vg collapses when the OTA's tail, a copy of the broken PTAT current, cannot hold vg. The curvature is now measured through the chord's own slope whatever its sign, and a flat ratio still stops the bench, so the planted fault again fails trimmed_inaccuracy with its figure.

CI time with the loop drawn
---------------------------

The first clean-clone run of the drawn loop took 1718 s from a load average of 2.61, with fervane's spec rows at 1266 s against 646 s before: the three extracted leaves add nodes to every transistor conversion, model_trim takes each state's currents twice, and the conversion bench ran two more conversions at 1.62 and 1.98 V at tt. Those two now run in `make stretch-corners` only, and the next clean-clone run took 1674 s from a load average of 2.38 (fervane 1420 s, its spec rows 1152 s and faults 267 s, the tests 124 s), within the 30 minutes by about two minutes.

Resolution of the fine length
-----------------------------

The first noise estimate read 0.082 C rms in the fine length at tt (noise.resolution_fine_c, against the stretch row's 0.03 C), because it weighted the two states' densities as white noise, (1 - mu) S_low + mu S_high, for every generator. Flicker is correlated over the windows of a conversion, so one device's share of the charge is N Tw ((1 - mu) g_low + mu g_high) n, and the chop reverses the sign of the IS sink and IC mirror halves at mid-conversion. The bench now takes each generator's own density from .noise, keeps the white weighting for thermal and shot generators, combines each device's flicker as ((1 - mu) sqrt(S_low) + mu sqrt(S_high))^2, and gives the chopped halves' flicker the weighting of +1 for the first N/2 windows and -1 for the rest. This gives 0.060 C with the correlation alone and 0.034 C with the chop as well, at tt, and 0.034 and 0.033 C at slow and fast (benches/noise.py run on the header and netlist of each corner's model_trim run). A single chop still leaves about ln 2 of a 1/f generator's variance, so the chopped IS sink halves stay the largest share (58%) ahead of the PTAT core's flicker (38%). The estimate adds a device's flicker over the two states by magnitude and leaves the PTAT rotation out, so it errs high. A longer IS sink would lower its flicker current as 1/L^2 in moderate inversion; it would redraw current_switch and move the loop's own ratio, whose margin at fast is 0.007 C (0.293 C in the clean-clone CI run of the modes), so it was not taken in this step, and the row stays on the pending list.

Mismatch samples from a coarser current sweep
---------------------------------------------

The one-point spread needs each mismatch sample's readings over 0 to 70 C, and model_trim took every sample's currents at 5 C steps, 1.7 minutes of one core each and 90% of model_trim's time in CI. The model reads the currents through linear interpolation, and the ratio's bow of 0.2 C over the range leaves under 0.01 C between points 17.5 C apart, so a sample now takes its currents at 0, 17.5, 35, 52.5 and 70 C (0.8 minutes), while the corners keep 5 C steps for the rows that they judge. untrimmed_c is read at 35 C, a point of both grids. The fine length converts once in a sample, at 35 C for its c0, and sweeps each corner without mismatch.

Gate-level stretch with the wider logic
---------------------------------------

The logic of every length has 179 cells with 40 flip-flops, against 121 and 30 for the 128-clock logic that the conversion deck synthesised before, and the gate-level stretch (en, the wake and 16 windows at 70 C) took 17.5 minutes of one core at tt, longer than the three conversions beside it (6 minutes each), which would have taken CI past 30 minutes. ngspice's reltol of 1e-3 in place of the project's 1e-4 cut it to 6.6 minutes, but the flip-flops then lost edges and cmp_en never rose. The stretch now covers 8 windows after the wake: 11.3 minutes, with the gates' average current 1.2% above the 16-window figure (0.555 against 0.549 uA), since the logic draws nearly the same current in the wake as in the conversion (0.554 uA), where its clock tree dominates.

CI time with the modes
----------------------

The modes add the fine and fast sweeps of the model at each corner, the noise bench, the logic bench's lengths and a fault, and the wider logic slows the gate-level stretch. With the stretch at 8 windows and the mismatch samples on the coarser sweep, the clean-clone run of the modes took 1465 s from a load average of 0.24 (fervane's sign-off run 1218 s, its spec rows 965 s and its faults 252 s, the tests 122 s), against 1651 s before them.
