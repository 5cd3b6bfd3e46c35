Design review findings
======================

The plan was read by three reviewers before the first layout, and later reviews added seven cases. Each finding is listed below with its failing case, its severity, the fix taken into the design and the test or run that covers it. A finding whose part is not built yet names the row of signoff/pending that holds it, and its test comes with that part.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The -3 dB point was taken against the 1 GHz gain, so a block with a true 1.5 GHz pole could pass the 2 GHz row.
     - serious
     - The ac testbench takes the -3 dB point from the 100 MHz gain.
     - test_ac_reads_the_edge_against_100_mhz runs the ac testbench on an ideal block with poles at 1.5 and 20 GHz: it prints 1.495 GHz, which fails the 2 GHz row, where the same deck taken against the 1 GHz gain prints 2.045 GHz. On the extracted block the row binds (Crossings of the extracted IF amplifier, and the spec table of signoff).
   * - 2
     - Pair, mirror and quad arrays signed off alone had no substrate tie, so LU.b flagged every device and the bulk port had no metal for its label.
     - serious
     - Every array that is a cell is enclosed by a ptap ring tied and labelled with its bulk port.
     - DRC and LVS of ifamp_pair and ifamp_cascode in signoff, and the routing test that places every device within 20 um of the ring.
   * - 3
     - The disabled M3 to M5 split follows the difference between the M3 gate and the ENB high level, and 2 ohm of VDD wiring drops the 4 mV that uses up the 40 dB row.
     - serious
     - VCAS, a current-free Kelvin branch of VDD, feeds the M3 gates and the inverters that buffer EN and ENB.
     - test_driver_supply_off_the_m3_gates runs the isolation testbench on the core with real drivers whose supply sits 4 mV below the M3 gates (41.3 dB at ss, 125 °C, where the same drivers on the M3 gate node give over 100 dB). The block ifamp draws VCAS as a branch of its own from the VDD pin, and `make branches` fails unless the extracted pieces of VDD that reach the rppd heads meet those that reach the M3 gates and the drivers only at the VDD pin. The isolation rows are judged on the extracted block in signoff.
   * - 4
     - A Metal2 strap from every source, drain and gate does not fit the 0.51 um finger pitch at L 0.13 um.
     - serious
     - The gate fingers of each unit are joined by a poly bar in the head region, sources and gates go to the channel above the row and drains to the channel below.
     - DRC and LVS of ifamp_pair (12 fingers) and ifamp_cascode (2 fingers) at L 0.13 um in signoff. The nmos points of the LVS sweep (pairs, mirrors and quads at L 0.13 um with 2, 3 and 5 fingers, and at L 0.5 um) pass DRC and LVS in `signoff run signoff/primitives.toml`. The pmos points (pairs, mirrors and a quad) and the rppd points (a matched pair, 1:2, two rows and a bent unit) pass DRC and LVS there too.
   * - 5
     - With EN and ENB both low the block is at full gain, both high leaves 9.5 dB, and skewed edges pass full gain for the skew.
     - serious
     - The safe state is ENB high, and the datasheet states the sequence.
     - The toggle testbench prints the gain at 1 GHz with EN and ENB both low and both high, and the turn-off time with ENB 100 ps early and late. test_skew_moves_the_turnoff holds the late case 0.1 ns behind the aligned one and the early case ahead of it. The datasheet itself is not written yet (huitile:view:datasheet).
   * - 6
     - Widening M4 is not seen when disabled, and widening one finger breaks shared contacts.
     - minor
     - The wide_cascode fault widens M3A as a whole device, and diffusion is shared only between units of one finger width and length.
     - The tiler tests for unequal finger widths and unequal lengths. The fault itself is not planted yet (huitile:fault:wide_cascode).
   * - 7
     - The bias mirror (1 x 4 um against 16 x 6 um) cannot be built from one unit, and shared contacts of different widths break Cnt.a.
     - minor
     - MT and MB are sized in whole units of one cell.
     - The sweep point mirror_tail_1to24 (one diode unit in the centre of 24 output units, each 2 fingers of 4 um at L 0.5 um, pattern BBBBB/BBBBB/BBABB/BBBBB/BBBBB) passes DRC, LVS and PEX in `signoff run signoff/primitives.toml`, and so does the block's own ifamp_bias, drawn from the units of blocks/ifamp_sizes.json, in `signoff run signoff/ifamp.toml`.
   * - 8
     - The tail is not saturated at ss, -40 °C and carries 12.6 % less than meant.
     - minor
     - The tail is resized for its vds over vdsat margin at that corner.
     - The tail is 24 units of 2 fingers of 4 um at L 0.5 um from IBIAS into one unit of the same cell. The sizing report (Sizing of the IF amplifier core, section Saturation margins) reads its margin from the ngspice operating point at every corner, least 83 mV at ss, 125 °C, and test_every_conducting_device_saturated_at_every_corner fails under 30 mV.
   * - 9
     - Common-centroid feasibility was decided by the parity of the unit count.
     - minor
     - The centroid is computed from unit positions, and the least centroid distance is reported.
     - The pattern tests (1:2 as BAB exact, BABB least for 1:3 in one row, 2:5 as BBABABB exact) and the centroid distance reported with each array.
   * - 10
     - Resistance extraction in Magic can fail on cells with no MOS.
     - minor
     - Such cells keep ``parasitics = "c"`` with the reason in the configuration.
     - The rppd cells of the primitives sweep (rppd_pair_abba_w1, rppd_1to2_bab, rppd_ab_ba and rppd_bent_b1) keep ``parasitics = "c"`` with the reason written in signoff/primitives.toml, and pass PEX in `signoff run signoff/primitives.toml`. The block's own ifamp_load keeps ``parasitics = "c"`` with the same reason in signoff/ifamp.toml and passes PEX in `signoff run signoff/ifamp.toml`.
   * - 11
     - The mismatch budget was quoted at tt, but the worst corner is cold, and a layout residual at the 40 dB row takes the worst of 40 runs below 30 dB.
     - serious
     - One shared budget, the layout residual held at 46 dB or better and the mismatch rows judged at all nine corners.
     - The sizing holds the core at 31.5 dB or more at 3.5 standard deviations over 400 seeds at every corner on both netlists (Mismatch spread of the sized core). signoff judges isolation_mismatch_outp and isolation_mismatch_outm on the extracted block at all nine corners, where the block's own residual without mismatch (51.0 dB at the worst corner) adds to the mismatch. Over 500 samples at every corner (Isolation of the extracted block under mismatch) the least isolation at 3.5 standard deviations is 31.49 dB, at ss, -40 °C.
   * - 12
     - The cascodes sat in triode at ff, 125 °C, so the gain margin came from triode devices.
     - serious
     - The gain is taken from a pair three times as wide with a load drop of about 0.28 V.
     - test_every_conducting_device_saturated_at_every_corner reads vds − vdss of every conducting device of the sized core at all nine corners in both states and fails under 30 mV. The least is 37.8 mV, of M3A at ff, 125 °C (Sizing of the IF amplifier core).
   * - 13
     - Widening devices buys no isolation, because the kit varies L of each instance by the same amount.
     - serious
     - The isolation budget is taken from the netlist that signoff simulates, with the instance count of each device recorded.
     - The sizing records the units and fingers of each device in blocks/ifamp_sizes.json and runs the spread on one instance a unit and on one instance a finger (Mismatch spread of the sized core). signoff runs its mismatch rows on its own extraction of the block, one instance a finger.
   * - 14
     - A saturated tail still carries 1.904 mA at ss, -40 °C, and raising the ratio to the nominal current would draw about 2.69 mA at ff, 125 °C.
     - minor
     - The supply budget is taken from the ff, 125 °C value.
     - The sizing holds the core at 2.4 mA or less at ff, 125 °C (2.307 mA simulated, Sizing of the IF amplifier core), and the track widths use the tail current of that corner from blocks/ifamp_sizes.json. signoff judges current_enabled and current_disabled on the extracted block at every corner.

Findings of later reviews
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The ring check accepted a guard ring that is closed, contacted and labelled on Metal1 but has no metal path to the supply pin. Extraction does not show such a ring, so the block would ship with its ring and bulk tied only through the substrate.
     - serious
     - The ring check traces Metal1 to TopMetal2 and their vias from each ring to a pin of the ring net (a text on a pin layer over metal of the traced net). Labels, Activ, contacts and the substrate never connect.
     - The ring check tests (a ring with a plain text label and no pin fails, the same ring with a Metal2 pin tied by a Via1 passes and fails with the Via1 left out, a pin reached only through Activ or Cont fails) and the untied_ring fault, which must fail the ring check on both cells.
   * - 16
     - The 6.8 dB mismatch margin was one draw. Ten blocks of 40 seeds gave 30.5 to 36.8 dB at sf, -40 °C, and the isolation at 3.5 standard deviations of the second cut is 29.1 dB, so the locked row would pass or fail by chance.
     - serious
     - The sizing budgets the spread, 400 seeds at every corner on the units and the per-finger netlist, at least 31.5 dB at 3.5 standard deviations, with longer cascode and pair L paid for by shorter loads.
     - test_spread_repeats_the_second_cut reruns the second cut at sf, -40 °C with seeds 1 to 400 and must repeat the 29.1 dB at 3.5 standard deviations, the 42.4 dB median and the ten 40-seed worst values from 30.5 to 36.8 dB. The sized core gives at least 32.09 dB (Mismatch spread of the sized core), and test_one_cold_corner_repeats_the_spread_report reruns sf, -40 °C with 200 seeds within 1 dB of the report.
   * - 17
     - A coupling from one X node into the ENB net reaches both outputs, because a bounce on ENB moves the M5 gates of both sides together. 2 fF from XA to ENB left 45.8 dB with a 0.5 um driver, and the first cells brought EN, ENB and VCAS out beside XA.
     - serious
     - A fifth wiring rule, mirror-twin pins of the matched nets and twin pins or pins on the axis for the control nets, and drivers sized against the rule.
     - test_cell_pins_of_matched_nets_are_mirror_twins and test_control_nets_leave_as_twins_or_on_the_axis on the rebuilt cells. test_planted_enb_coupling_with_the_plans_driver reads 45.86 dB with the 0.5 um driver and over 100 dB for the mirror twin, and test_planted_enb_coupling_with_the_chosen_drivers reads 58.0 dB with the drivers of EN and ENB drivers of the IF amplifier. `make couplings` tabulates the couplings of the extracted block against the rule (Couplings of the extracted IF amplifier) and fails when a twin pair misses it.
   * - 18
     - The toggle rows pass for any driver, because the tail fixes the output common mode in either state.
     - minor
     - The toggle testbench also prints the switching time of the M4 and M5 gates, and the drivers are sized from it and from finding 17.
     - The drivers report (EN and ENB drivers of the IF amplifier) gives the edge and switching times of the schematic drivers, and of the extracted drivers cell, at ss, -40 °C and ss, 125 °C. test_slow_gates_switch_late_while_the_common_mode_settles puts 200 kOhm between the drivers and the cascode gates and reads a switching time of 73.9 ns while the common-mode error stays under 1 mV (ss, -40 °C). 200 kOhm at the EN and ENB ports reads only 2.62 ns, because the first inverters restore the edge.
   * - 19
     - The budget table and the wiring allowance quoted the second cut, not the sized core.
     - minor
     - The table is restated from the sizing, with about 40 fF more on each output and 20 fF on each X node for 2.2 GHz at ss, 125 °C.
     - The ac testbench runs on the extracted block at every corner in signoff. The first extraction of the block read 1.52 GHz at ff, 125 °C, because the wiring of the inputs had 48 ohm against 1 pF of gate; the inputs and X nodes of the pair were widened (README, The block ifamp), which gave 2.09 GHz.
   * - 20
     - The rppd corners were left out. At ff, 125 °C with res_wcs the cascode margin is 15.5 mV, and at ss, 125 °C with res_bcs the gain is 8.75 dB before the block's own wiring.
     - minor
     - The crossings are run on the core with the sizing, and on the extracted block before the corners count as closed.
     - The sizing report (Sizing of the IF amplifier core, section Crossings with the rppd corners) holds the crossing table of the core with the cells' wiring. Three resizes were tried with the crossings required and none met every target (recorded in the sizing report), and the crossings of the extracted block that still miss are listed in signoff/pending under huitile:crossing:NAME and huitile:margins:NAME. scripts/crossings.py runs the ac and current testbenches on the extracted block at the crossings (Crossings of the extracted IF amplifier). Two miss a row and are listed in signoff/pending with their figures.
   * - 21
     - The steering-area stretch row is missed (ifamp_cascode 640.15 um² against 600 um²).
     - minor
     - Each quad is one row turned over, so that OUTP and OUTM leave by pins on their own tracks and need no trunks. signoff reads 588.99 um² for the array of the sized block, which meets the row.
     - signoff prints spec.steering_area. Area of the steering cascode array (scripts/steering_area.py) routes the array as drawn beside two and four stacked rows and two smaller spaces between matched nets.
   * - 22
     - The extracted block broke the saturation rule at a specification corner. At ff_hot every M3 and M4 finger had vds − vdss of −8.2 mV, and 21.0 mV at fs_hot, while the core held 37.8 mV, because the wiring of the load path dropped 53.7 mV (20.9 mV in the VDD feed, 19.0 mV from the rppd heads to OUTP, 13.8 mV from OUTP to the cascode drains). The rppd straps landed on their tracks through one Via2 cut each, which also carried more current than one cut is rated for.
     - serious
     - The rppd straps are as wide as their head pads and fill their crossing with Via2 cuts, the tracks widen to hold them, and VDD, OUTP and OUTM are widened through the loads, the cascode array and the block. The redraw of the output node (finding 30) took the output trunks and the jog between the cells away. In Saturation margins of the extracted IF amplifier (generated at commit ae4cea9) the load path drops 15.1 mV at ff_hot, and the least cascode margin there is 27.8 mV (M4B), against 19.1 mV and 24.6 mV before the redraw. About 4.8 ohm of each rppd head's contacts lies beyond the wiring. The 10 mV budget and the 30 mV rule at ff_hot are not met and are listed in signoff/pending as huitile:margins:load_path and huitile:margins:ff_hot.
     - `make margins` reads every conducting finger of the tail, the pair and the cascodes from signoff's extracted netlist at the nine corners in both states, and fails on a miss that signoff/pending does not list (Saturation margins of the extracted IF amplifier). test_margins_and_drops_against_a_second_run_and_a_hand_calculation holds one margin to the model's own vds and vdss and the three drops to the current times the planted resistances.
   * - 23
     - An rppd crossing kept as a corner judges every locked row there. If it misses (1.958 GHz at ff_hot with res_wcs), the locked row must go into signoff/pending, which covers it at every corner, so a later miss at ff_hot itself would end SIGNOFF OPEN while CI passes.
     - serious
     - No rppd corner is added to signoff/ifamp.toml while a row misses there, and no locked row is listed for a crossing. A crossing that misses a row is listed as huitile:crossing:NAME and one that misses a margin as huitile:margins:NAME, each with its figure. A supply crossing that binds and passes is kept as a row of the project's own with `at = {vdd = ...}`. None binds and passes with typical rppd in the grid of the sized block.
     - scripts/crossings.py runs the 72 crossings on signoff's extracted block in CI (`make crossings`) and fails on a miss that signoff/pending does not list and on a listed crossing that no longer misses. Its tests cover each bound just past it, both orders of its least and greatest, missing and garbled runs, the keys of the list and the supply crossings that bind and pass.
   * - 23a
     - Low supply. At 1.08 V and 125 °C the X nodes follow VCAS down while the input common mode stays, the pair leaves saturation (vds − vdss −44 to −65 mV at 0.75 V) and the gain misses at every process corner (least 6.79 dB at ff with res_bcs on the rewired block).
     - serious
     - Partly mended. The tail and its diode are twice as wide (units of 4 fingers of 4 um), the input common mode is 0.68 V, and the sizing was rerun to its fixed point, which took pair units of 12 fingers. In the crossing grid generated at commit 654446e, at 1.08 V and 125 °C the gain meets the specification with typical and high rppd (least 8.46 dB) and misses with res_bcs (least 7.77 dB at ss), the pair keeps 5.7 to 31.3 mV, and the tail keeps 20.0 mV at ss, −40 °C. One input common mode cannot hold the pair at 125 °C and the tail at −40 °C at 30 mV at 1.08 V while VCAS follows VDD. Each miss is listed in signoff/pending. The tail keeps 25.6 mV at ss_cold (huitile:margins:ss_cold).
     - the crossing grid of the sized block (Crossings of the extracted IF amplifier, section Misses and attempts, with four attempts) and `make margins`.
   * - 23b
     - High rppd. With res_wcs the output pole falls and the cascodes leave saturation at ff, 125 °C (2.5 mV of margin at 1.2 V on the rewired block), and the bandwidth misses at 1.32 V (1.970 GHz at ff, 1.994 GHz at fs).
     - serious
     - The bandwidth is mended by the smaller output node (finding 30): the least over the grid generated at commit 654446e is 2.409 GHz (ff, 125 °C, 1.32 V, res_wcs). The cascodes at ff, 125 °C with res_wcs keep 5.6 mV at 1.2 V and −3.9 mV at 1.08 V, because the higher rppd drops more of the supply, and are listed in signoff/pending.
     - the crossing grid of the sized block.
   * - 29
     - `signoff sim` and `signoff run` run only the benches that the configuration lists, while isolation_tran was kept out of it, so the transient cross-check of the isolation never ran on a landing.
     - minor
     - isolation_tran is a [[bench]] of signoff/ifamp.toml, named by two stretch rows at tt alone, and the isolation bench prints its figures at 1 GHz.
     - `make tone` in CI compares the two at tt and fails beyond 0.2 dB at either output, and its tests (tests/test_tone_check.py) cover a case just past 0.2 dB each way at each output, missing and garbled figures and logs. In the signoff run on the layout of commit eef1286 the two agree within 0.0012 dB.
   * - 30
     - The output node held 134 fF at tt beside the 50 fF load, 53 fF of it output wiring, most of it inside the cascode array: two tracks of each output in two rows, trunks on both sides that crossed the channel of the X nodes, drain straps filled with Via1 along their strips beside the source straps of the X nodes, and a jog of 2 um wiring between the cells.
     - serious
     - Each quad of the cascode array is one row turned over (`drains_up`), so that the drains face the loads and the sources and gates face the pair. OUTP and OUTM leave the cascode array and enter the loads by pins on their own tracks (`track_pins`), twins 3 um from the axis, joined by one straight wire, and the loads take their outputs on their lower heads. Straps take only the Via1 cuts their current needs, and the loads tie to the guard ring above them. Read from signoff's netlist (Couplings of the extracted IF amplifier, generated at commit 97d30cc), each output holds 23.1 fF (OUTP) and 21.5 fF (OUTM) of wiring, 27.9 and 26.3 fF counting the capacitance between the outputs twice, against 47.5 and 47.4 fF (55.2 fF) at commit 37a6849. OUTP holds 1.6 fF more to VSS, because its straps cross the track of OUTM.
     - `make couplings` tables the wiring of each output beside the earlier figure (Couplings of the extracted IF amplifier, section Wiring of the outputs). Tests hold the one-row array, its turned-over channels, its output pins and a refused pin on a net of two tracks.
   * - 24
     - signoff's isolation figure is the band minimum at 2 GHz, 1.18 dB below the block's isolation at 1 GHz at tt, so a model residual fitted to it misses the isolation at 1 GHz by more than the 1 dB bound.
     - minor
     - The residual of each output is fitted in complex values at 0.5 and 2 GHz to the block's own ratio of disabled to enabled output, as a conductance behind the first pole and a capacitance from the input, and the check compares the isolation at 0.5, 1 and 2 GHz.
     - `make va-check` (scripts/va_model.py) in CI, and tests/test_va.py, which fits a response worked by hand and recovers its residuals.
   * - 25
     - A symbol or a model with INP and INM, or OUTP and OUTM, exchanged leaves the magnitude of the differential gain unchanged, so a check of 0.01 dB passes it. A model with its two residuals exchanged passes as well, the two being 0.6 dB apart.
     - serious
     - Every view check compares complex values and also drives INP alone and reads each output. The symbol's check (scripts/symbol_check.py) compares OUTP - OUTM, OUTP and OUTM at 1 GHz within 0.01 dB and 0.1 degree, differentially and with INP alone, and checks the order of the instance's nets. The Verilog-A model's check (`make va-check`) compares complex gains and the phase of each disabled output, and requires copies with the gain's sign reversed, the residuals exchanged and EN's sense reversed to fail.
     - test_a_swapped_symbol_fails in tests/test_views.py, on copies of the symbol with the places of INP and INM and of OUTP and OUTM exchanged, and `make symbol-check` in CI on signoff's extracted netlists.
   * - 26
     - Each row of ifamp_cascode is one Activ polygon with contacts on XA, XB, OUTP, OUTM and VSS. An extractor that joins Activ through Cont as drawn shorts every device of the row, and its netlist cannot be simulated.
     - serious
     - huitile/extract/ conducts through the source and drain islands (Activ less GatPoly), never through a channel, and leaves the rppd bodies (GatPoly under PolyRes) out of the stack. Devices are the netlister's instances, attached at the terminal shapes that the build report records, and two nets of the netlist on one piece of metal are refused as a short.
     - test_cascode_keeps_its_nets_apart in tests/test_extract.py, which extracts ifamp_cascode and finds XA, XB, OUTP, OUTM and VSS as nets of their own with every source and drain on its net.
   * - 27
     - The kit's Magic extraction file holds several variants, and its last Metal1 line reads 85 rather than 110 milliohm a square. A reader of the wrong variant passes the hand calculation (same coefficients) and the 30 % comparison with Magic alike.
     - minor
     - The reader keeps only the lines of the typical variant of style ngspice and fails on a missing file, section or coefficient.
     - test_typical_coefficients states the typical values (Metal1 110, Metal2 to Metal5 88 milliohm a square, Via1 9 ohm a cut), and the fault extract_variant in signoff/ifamp.toml reads every variant and must fail it.
   * - 28
     - TAIL, XA, XB and VCAS are no ports of ifamp, so a resistance from a port to the farthest device terminal is not defined for them.
     - minor
     - The driving point of an inner net is a device terminal: the drains of the tail for TAIL, the drain of the pair nearest the cascodes for XA and XB, and the VDD port for VCAS, whose far ends are the gates of the cascodes. The own netlist joins a MOS terminal to its strips at a node of its own, and the comparison takes the strips as the terminals, as Magic's netlist has one node a finger.
     - the resistance table of Own RC extraction of the IF amplifier (generated at commit 53ba0cc), where every ratio lies between 0.855 and 0.948, and tests/test_extract.py on a ladder solved by hand in both orders of its two far resistors.
   * - D1
     - Undocumented: 50 ohm a side takes the -3 dB frequency under 2 GHz, an unbalanced drive each output's isolation under 40 dB, and the model's IBIAS pin sits 82 mV high.
     - minor
     - Datasheet and README state them.
     - datasheet, Operating conditions

Findings of the review of the block layer
-----------------------------------------

A review built held-out blocks and bad descriptions against the block layer. Its cases are numbered A1 to A9, and the four below changed the design. The others (a block port or cell port left unwired, a tap under the least metal area, a width off the grid, a layout left behind by a refused build, a duplicate instance named in no message) are refused or mended as the README section Blocks describes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The netlister wrote a netlist for descriptions that the layout builder refuses: overlapping places, a wire onto a pin of another net or 100 nm from one, a wire with no length or askew, a nested block port that no Port brings out, a pin on the side that a mirror flag moved, a Port that is no block port, a pin on an instance that is not placed.
     - serious
     - The netlister plans a block before it writes, so one set of checks refuses for both back ends, and each build script removes the output of an earlier build first.
     - test_both_back_ends_refuse_and_write_nothing runs scripts/build_netlist.py and scripts/build_layout.py (in KLayout) on each case of tests/cases/block_cases.py over a file of an earlier build, and test_one_check_refuses_for_both_back_ends calls both in Python.
   * - A2
     - Two different arrays placed under one cell name were accepted. The second was drawn with the geometry of the first and netlisted as the subcircuit of the first.
     - serious
     - The builder compares what each cell of a name draws, anywhere below the block, and refuses a difference with a message that names both places. The netlister plans first and refuses the same, and it also refuses two subcircuits of one name whose text differs.
     - the case one_name_two_cells in both tests above.
   * - A5
     - A horizontal Metal5 run on a wider Metal4 pin, or a tap from a pin, filled the whole pin with Via4 cuts while the Metal5 stopped at the pin's centre, which fails M5.c1. ifamp passed only because its taps come in symmetric pairs.
     - serious
     - The cuts into the wire's metal are placed in the part of the pin that the run covers.
     - test_every_via4_lies_under_the_metal5_above_it on a one-point tap across a wider pin (the case tapped_sideways) and on ifamp.
   * - A7
     - The ring of a cell placed in a block was not required to be tied by metal. With both Via4 ties of the ring of ifamp_pair deleted in the block, DRC, LVS and the ring check passed, because the pin item found the label that the cell carries on its own ring.
     - serious
     - The pin item requires a pin drawn by the top cell on the net traced from the ring, and a guard ring is judged against the cell that draws it, so a guarded block can be placed beside other cells.
     - The fault untied_cell_ring in signoff/ifamp.toml, which drops the vias of those ties in the block builder and must fail the ring check. The ring check tests cut the Via4 ties of ifamp_pair in the built GDS (one side passes, both fail) and judge the held-out block nested_pair_load, which signoff/primitives.toml signs off with DRC and LVS and `make rings` with the ring check.
