Design review
=============

This page keeps the findings of the design review of revision 1 against the CALM
architecture, each with the fix that revision 2 carries and the test or run that covers it.
Where the part that covers a finding is not built yet, the last column names its row in
``signoff/pending``, which you will find printed at the end of every CI run.

Findings
--------

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| DR-1  | serious  | At ngspice's default gmin the 25 C leakage was gmin times the supply, not the  | Every leakage run sets gmin 1e-15, the project's through ``calm.spice.GMIN``   | ``test_leakage_within_five_percent_is_kept`` and                                             |
|       |          | device. An off 0.42 um nfet reads 1.84 pA at gmin 1e-12 and 0.042 pA at 1e-15. | and signoff's through ``[spice] options``. ``calm.spice.leakage_checked``      | ``test_leakage_that_moves_with_gmin_is_refused`` in ``tests/test_spice.py`` cover both       |
|       |          |                                                                                | refuses a figure that moves 5 % or more at gmin 1e-16, and the pull-down study | orders and a figure that doubles. ``test_input_low_leakage_matches_lone_nfet`` in            |
|       |          |                                                                                | keeps a figure only through it.                                                | ``tests/test_pulldown.py`` compares the inverter with                                        |
|       |          |                                                                                |                                                                                | ``tests/cases/spice/lone_nfet_off.spice``. The study's own result path is tested too (RP-2). |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-2  | serious  | Once gmin is fixed, the off hvt pull-up dominates (2.26 pA against 0.04 pA for | The topology and sizing of every mux and tri-state cell, pull-up length        | ``doc/leakage.rst``, written by ``make leakage-study`` (784 s on 6 jobs), chooses both       |
|       |          | the nfet at L = 0.15 um), so the pull-down length alone does not set a cell's  | included, come from a whole-cell schematic leakage study against the kit cell  | cells' sizing against the kit cells in one bench.                                            |
|       |          | leakage.                                                                       | before drawing.                                                                | ``test_choice_takes_the_lower_cold_figure``,                                                 |
|       |          |                                                                                |                                                                                | ``test_hot_figure_just_past_the_kit_cells_is_not_eligible`` and                              |
|       |          |                                                                                |                                                                                | ``test_target_rests_on_both_gmin_values`` in ``tests/test_leakage_study.py`` cover the rule  |
|       |          |                                                                                |                                                                                | (RL-1 below). The spec rows on extracted netlists pass through the leak benches.             |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-3  | serious  | A transmission gate feeds part of its leakage from its input sources (14.1 pW  | Leakage is reported as supply and as total, and the comparison with the kit    | The study reports both figures and compares total.                                           |
|       |          | from the supplies against 27.1 pW in all), so a supply-only figure flatters    | uses total.                                                                    | ``test_total_counts_a_delivering_and_an_absorbing_source`` checks the sum, and               |
|       |          | the cell.                                                                      |                                                                                | ``test_off_transmission_gate_matches_its_two_devices`` compares an off transmission gate fed |
|       |          |                                                                                |                                                                                | from its input with its two devices simulated alone                                          |
|       |          |                                                                                |                                                                                | (``tests/cases/leakage/off_transmission_gate.spice``). ``calm leak`` and the leak benches    |
|       |          |                                                                                |                                                                                | compare total leakage with the kit's, and ``test_mux_total_leakage_counts_inputs`` in        |
|       |          |                                                                                |                                                                                | ``tests/test_char_compare.py`` checks the code's supply and total for mux2_1 at 125 C, where |
|       |          |                                                                                |                                                                                | inputs feed 23 pW of 125 pW, against a hand-written deck.                                    |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-4  | serious  | ``calm build`` and ``calm char`` wrote into the committed folders, so the      | Builds write under ``build/`` (``build/gds`` and                               | signoff's rebuilt check compares the committed LEF, Verilog, CDL and tt Liberty with the     |
|       |          | rebuilt check would compare a file with itself.                                | ``build/views/{lef,verilog,cdl}``), and ``make views`` copies the views into   | ones built in the same CI run, after ``calm char`` has written the Verilog with its specify  |
|       |          |                                                                                | ``lef/``, ``verilog/`` and ``cdl/``. Verilog is written after                  | delays, and passes.                                                                          |
|       |          |                                                                                | characterisation.                                                              |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-5  | serious  | mux2_1's split transmission-gate gates form a cycle in the vertical constraint | ``calm/router.py`` routes the channel on a grid of slots and tracks, ripping   | ``test_mux2_1_routes_in_every_order`` (all four orders, each checked for spacing and for     |
|       |          | graph in every column order, so a router without doglegs fails on every        | up and rerouting nets while any two clash, at rising prices on the places they | nets in one piece by the test's own checker) and ``test_channel_one_track_too_small_raises`` |
|       |          | transmission gate.                                                             | fight over. Nets dogleg at free slots, cross in poly under li1, take poly      | in ``tests/test_router.py``, and signoff's drawn checks on the cells. mux4_1's 16 orders     |
|       |          |                                                                                | contacts only on tracks that hold them, and take a met1 jumper, priced         | still clash, a listed miss (``gap:router:mux4_1``).                                          |
|       |          |                                                                                | highest, as the last resort. It raises, naming the nets, when they still       |                                                                                              |
|       |          |                                                                                | clash. This replaces the left-edge track assigner of revision 2, whose         |                                                                                              |
|       |          |                                                                                | constraint graph cannot express li1 used both across and along the channel (R2 |                                                                                              |
|       |          |                                                                                | below).                                                                        |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-6  | serious  | The channel of revision 1 could not hold a poly contact on each of three       | The channel is 1.275 um (y = 1.175 to 2.45 um) and holds three contact tracks. | ``test_channel_height``, ``test_contact_tracks`` and ``test_psdm_clears_top_track`` in       |
|       |          | tracks. licon.14 below and licon.9 with psd.5a above left 0.785 um, where      |                                                                                | ``tests/test_template.py``. ``test_contacts_on_all_three_tracks_pass_drc_and_lvs`` draws     |
|       |          | three contacts need 0.85 um.                                                   |                                                                                | ``tests/cases/channel_tracks`` and runs signoff's drc (Magic full and KLayout) and lvs on    |
|       |          |                                                                                |                                                                                | it, which pass.                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-7  | serious  | met1 follow-pins alone leave every second VPWR rail in its own piece, because  | met4 and met5 straps with supply pins on met5 join the rails, as in the        | signoff's ``routed`` check passes on alu8_sel in every CI run (``block`` stage, then         |
|       |          | flipped rows share rails in pairs, so a block of more than two rows fails LVS. | sky130hd platform's grid.                                                      | ``signoff run``). The ``alu8_sel_rail_vias`` fault drops the met1 to met4 vias and is caught |
|       |          |                                                                                |                                                                                | by ``routed`` LVS, which finds the wells of each pair of rows apart from VPWR. A grid with a |
|       |          |                                                                                |                                                                                | pin on every met1 rail passes LVS without straps (B-2).                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-8  | serious  | The leakage half of the hvt planted fault could never run, because ``signoff   | A second fault entry with ``fails = "arcs"`` runs on signoff's own extraction. | Two ``[[fault]]`` entries apply ``tests/faults/mux2_1_hvt.patch``, which opens hvtp over     |
|       |          | extract`` refuses a cell that fails LVS and ``calm leak`` then has no netlist. | The swapped pull-up is one that is off in the cell's highest-leakage state.    | XOP, off with VDD across it in the worst state A0=0 A1=0 S=1 at 25 C and at 125 C. Every CI  |
|       |          |                                                                                |                                                                                | signoff run shows ``mux2_1_hvt_lvs`` caught by lvs and ``mux2_1_hvt_arcs`` caught by arcs    |
|       |          |                                                                                |                                                                                | against the committed Liberty, on signoff's own extraction, through seven delay and slew     |
|       |          |                                                                                |                                                                                | items. Its leakage moves by 0.9 % only (0.1867 pW to 0.1883 pW in the ``hvt_fault_leakage``  |
|       |          |                                                                                |                                                                                | review case), because at W = 1.0 um and L = 0.25 um a plain pfet_01v8 leaks about as little  |
|       |          |                                                                                |                                                                                | as the hvt device at 25 C, so the leakage comparison alone would not catch it                |
|       |          |                                                                                |                                                                                | (``gap:fault:mux2_1_hvt_leakage``).                                                          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-9  | serious  | One ngspice start per grid point costs about 10 s of model loading, which puts | One ngspice run per cell, arc and side state steps through the grid points     | ``calm char`` runs one ngspice session per cell, arc and side state (19 for release 1, with  |
|       |          | 4,361 transients at 92 minutes on 8 cores.                                     | with ``alter``. The stage must fit 15 minutes on 2 cores.                      | the still arcs) and one static session per cell, each stepping its points with ``alter``, on |
|       |          |                                                                                |                                                                                | ``nproc`` workers (``CALM_JOBS`` forces a count). The stage's wall time on 8 and on 2        |
|       |          |                                                                                |                                                                                | workers is in the README with the run that measured it.                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-10 | moderate | ``calm check`` right after building one cell failed, because the library       | ``calm check NAME`` writes ``build/check/NAME.toml`` with the cell and the tap | ``scripts/test.sh`` runs ``calm build inv_1`` and ``calm check inv_1`` first, on a fresh     |
|       |          | configuration judges every cell and the routed block.                          | cell and runs signoff's drawn checks other than routed.                        | clone before any other cell is built.                                                        |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-11 | moderate | Magic's DRC section holds no npc, hvtp or latch-up numbers, so a parser of     | ``calm/rules.py`` also reads the GDS-output grow and bridge values and the     | ``tests/test_rules.py`` loads the real files (``test_latchup_reach``,                        |
|       |          | that section alone reads zero. Cells without npc fail licon.15 and npc.2 in    | KLayout deck, and a rule found nowhere or read as zero stops the load. Every   | ``test_rule_from_two_sources``) and garbled copies (``test_broken_required_rule``,           |
|       |          | the KLayout deck.                                                              | cell is drawn with npc and hvtp.                                               | ``test_garbage_value_names_line``, ``test_npc_sources_disagree``,                            |
|       |          |                                                                                |                                                                                | ``test_shorter_reach_chain``). signoff's drc passes on every cell.                           |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-12 | moderate | Implants at minimum enclosure leave psdm, nsdm and hvtp gaps between flipped   | Implants, hvtp and n-well reach the cell edges, the n-well 0.19 um beyond      | signoff's abutment check tries every pair in every flip in each CI run and passes.           |
|       |          | rows, and the tap cell does not fit under the common implant split.            | them. The tap cell reverses the split and keeps its nsdm nsdm.1 above its      |                                                                                              |
|       |          |                                                                                | neighbours' nsdm.                                                              |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-13 | moderate | An enable arc measured from a floating output starts past 50 % (einvp_1 with   | The output is held at the opposite rail until the enable edge.                 | ``test_enable_delay_needs_held_output`` in ``tests/test_char_compare.py`` runs einvp_1's     |
|       |          | TE = 0 floats at 1.43 V or 0.43 V), so its delay reads near zero.              |                                                                                | enable at one point from a held and from a floating Z. Floating, Z starts at 0.536 V and     |
|       |          |                                                                                |                                                                                | reads 0.174 ns on the rising edge and starts at 0.105 V and reads -0.102 ns on the falling   |
|       |          |                                                                                |                                                                                | one, and the test requires both to miss the Liberty figure. Held, a hand-written deck        |
|       |          |                                                                                |                                                                                | matches the Liberty within 2 %. signoff's arcs check, which starts an enabled output at the  |
|       |          |                                                                                |                                                                                | other rail, passes the enable tables in CI.                                                  |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-14 | moderate | Disabled-state leakage with Z floating reads 0.17 pW against 2.80 pW with Z    | Each disabled state is simulated with Z at 0 V and at VDD, and the larger      | ``calm char`` simulates each disabled state with Z at 0 V and at 1.8 V and writes the larger |
|       |          | held at 0 V (einvp_1, TE = 0, A = 1), and signoff skips states whose output is | figure is written.                                                             | (``test_state_leakage_takes_the_larger_hold_at_each_gmin`` in both orders,                   |
|       |          | z.                                                                             |                                                                                | ``test_state_leakage_refuses_a_state_with_a_refused_hold``).                                 |
|       |          |                                                                                |                                                                                | ``test_disabled_leakage_takes_larger_hold`` and                                              |
|       |          |                                                                                |                                                                                | ``test_floating_output_leaks_less_than_held`` in ``tests/test_char_compare.py`` compare the  |
|       |          |                                                                                |                                                                                | code with a hand-written deck at 125 C, where the two holds differ by 4.5 % and a floating Z |
|       |          |                                                                                |                                                                                | reads less. At 25 C einvp_1's disabled states move with gmin and are written as bounds below |
|       |          |                                                                                |                                                                                | 0.06 pW.                                                                                     |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-15 | moderate | signoff does not simulate disable arcs or three-state pin capacitance again,   | The disable delay is defined against a stated pull resistor. The project       | The disable delay is measured against a 100 kOhm pull resistor to the far rail, until Z has  |
|       |          | so nothing would check them.                                                   | checks it and the capacitance at one point against a second simulation or a    | moved 10 % of VDD. ``test_disable_delay_matches_liberty`` compares both disable tables at    |
|       |          |                                                                                | calculation.                                                                   | one point with a hand-written deck within 2 %, where rise and fall differ by 230 %.          |
|       |          |                                                                                |                                                                                | ``test_output_capacitance_matches_liberty`` compares Z's capacitance with an AC analysis     |
|       |          |                                                                                |                                                                                | within 10 %. ``test_enable_and_disable_energy_match_liberty`` compares TE's turn-on and      |
|       |          |                                                                                |                                                                                | turn-off energy, which signoff does not simulate either, within 3 %. ``tests/test_char.py``  |
|       |          |                                                                                |                                                                                | holds the unit tests of the measurement code.                                                |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-16 | moderate | Committed ff, ss and 125 C Liberty that CI does not rebuild would fail the     | Only the tt Liberty is rebuilt in CI. The other corners are committed with     | ``[[rebuilt]]`` names only ``lib/calm_sc12t__tt_025C_1v80.lib``, which CI characterises      |
|       |          | rebuilt check, or add 45 minutes to CI.                                        | their run and checked by their own configuration outside CI.                   | again and signoff's rebuilt check compares in every run. The ss corner is judged by logic on |
|       |          |                                                                                |                                                                                | the Verilog alone. ``make all-corners`` and ``signoff/calm_corners.toml`` are not built yet  |
|       |          |                                                                                |                                                                                | (``plan:char:corners``).                                                                     |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-17 | moderate | The block comparison read the kit's Liberty (7.17 pW for mux2_1's worst state  | Both sides of the comparison use Liberty from ``calm char`` on netlists from   | Not built yet (``plan:block:kit_comparison``).                                               |
|       |          | against 12.4 pW from the project's bench), so it compared two                  | ``signoff extract``.                                                           |                                                                                              |
|       |          | characterisations.                                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-18 | minor    | Release 1 decoded active-low enables, but einvp_1's TE is active high, so      | Enable polarity follows the driver of each release, and the Icarus check stops | ``test_sim_passes_on_generated_netlist`` and the CI ``block`` stage run the Icarus testbench |
|       |          | seven drivers fight on each bit and Icarus shows x on R.                       | on any x.                                                                      | over 8 opcodes and 256 operand sets on the release 1 netlist, with active-high enables, and  |
|       |          |                                                                                |                                                                                | stop on any x or z. ``test_two_enabled_drivers_give_x`` and                                  |
|       |          |                                                                                |                                                                                | ``test_never_enabled_drivers_give_z`` in ``tests/test_block_sim.py`` show the check failing  |
|       |          |                                                                                |                                                                                | on two enabled drivers and on none.                                                          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-19 | minor    | A tap distance of 15 um less the widest cell's reach came to about 8 um,       | The distance is derived from the latch-up grow chain and the tapcell pattern,  | ``test_latchup_reach`` in ``tests/test_rules.py`` reads the 15.0 um reach.                   |
|       |          | several times more taps than needed once the tapcell row pattern is counted.   | and shown clean on the routed block.                                           | ``test_tap_distance_by_hand`` and ``test_tap_distance_just_past_the_reach`` in               |
|       |          |                                                                                |                                                                                | ``tests/test_block_flow.py`` derive 32 sites (14.72 um),                                     |
|       |          |                                                                                |                                                                                | ``test_tapcell_pattern_matches_the_derivation`` runs ``tapcell`` and checks the pattern the  |
|       |          |                                                                                |                                                                                | derivation rests on, and ``calm block`` measures the routed DEF (14.95 um from the row start |
|       |          |                                                                                |                                                                                | to the first contact). Magic's full DRC in ``routed`` is clean at that distance, though      |
|       |          |                                                                                |                                                                                | release 1's filler taps hide the margin (B-3).                                               |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-20 | serious  | Found after the review. Release 1 has no fill cell, so placed rows keep gaps,  | The tap cell is one site wide and fills row gaps in release 1. fill_1 and      | ``filler_placement`` fills every gap of alu8_sel with the tap cell (809 of them), and        |
|       |          | and two n-wells 0.46 um apart break nwell.2a.                                  | fill_2 take over in release 2.                                                 | ``routed`` passes DRC and LVS. The ``alu8_sel_no_fill`` fault leaves the gaps open and is    |
|       |          |                                                                                |                                                                                | caught by ``routed``: nwell.2a, nwell.1, hvtp.1 and hvtp.2 in KLayout, and LU.3 and nwell.4  |
|       |          |                                                                                |                                                                                | in Magic.                                                                                    |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Second review of the plan
-------------------------

The second review of the plan raised three more cases against the CALM architecture,
revision 2.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| SR-1  | serious  | A poly contact on the top track can lie inside drawn psdm and break licon.9,   | psdm starts at the P band less psd.5a (y = 2.325 um) in every cell but the tap | ``test_contact_to_psdm_limit`` and ``test_neighbour_psdm_counts_on_both_sides`` in           |
|       |          | and signoff's drc does not see it. A copy of the channel-track case with psdm  | cell, with n-well and hvtp still at 2.00 um.                                   | ``tests/test_checks.py``, and the ``test_check_poly_contact_*`` cases in                     |
|       |          | from y = 2.00 um passed ``signoff run tests/cases/channel_tracks/case.toml     | ``calm.devices.check_poly_contact`` and ``calm.checks.psdm_clearance``, which  | ``tests/test_devices.py``. ``test_build_command_holds_contacts_off_psdm`` drives the refusal |
|       |          | --only drc`` in Magic and KLayout.                                             | ``calm build`` runs against each cell's own psdm and its neighbours', refuse a | through ``calm build`` (RP-1). The pending row ``gap:drc:licon.9`` stays open, because       |
|       |          |                                                                                | poly contact within licon.9 of psdm.                                           | signoff's drc cannot judge this rule.                                                        |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| SR-2  | serious  | A fixed 0.46 um gate pitch cannot hold a 0.50 um pull-up, because a contact    | ``calm.devices.fet`` spaces each gate column from the neighbouring gate        | ``test_two_finger_pull_up_shares_contact`` and ``test_fet_span_matches_drawing`` in          |
|       |          | between two gates needs a pitch of at least L + 0.17 + 2 x 0.055 um.           | lengths and licon.1, licon.11, or poly.2 where no contact lies between. Only   | ``tests/test_devices.py``, and the channel-track case's 0.50 um pull-up, which passes        |
|       |          |                                                                                | the cell width is rounded to whole sites (``calm.cells.place``).               | signoff's drc and lvs in ``test_contacts_on_all_three_tracks_pass_drc_and_lvs``. The leakage |
|       |          |                                                                                |                                                                                | study takes its diffusion from the column planner of the drawn cells                         |
|       |          |                                                                                |                                                                                | (``calm.cells.rows.diffusion``, R2-2).                                                       |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| SR-3  | serious  | Total leakage counted from VPWR and the input sources misses the current that  | Total leakage includes the power delivered by the source holding a disabled    | The leakage study counts the source holding Z in the total, for the CALM and the kit cells,  |
|       |          | the source holding a disabled output feeds through the off stack.              | output, for the CALM and the kit cells, at the worse of Z low and Z high.      | at Z low and Z high (``test_total_counts_a_delivering_and_an_absorbing_source``,             |
|       |          | ``tests/cases/leakage/kit_einvp_disabled.spice`` gives 0.076 pW from VPWR and  |                                                                                | ``test_disabled_state_takes_the_larger_hold``). ``calm leak`` and the Liberty wait for       |
|       |          | 0.217 pW from the source holding Z.                                            |                                                                                | ``plan:char:tt``.                                                                            |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

The cases of the second review of the plan were found by reading. Where a failing case names a
run, that run is the one that showed it.

Review of the first change
--------------------------

The change that built the template, the rule table, the primitives and the first three cells
had its own design review, which read only the issue, the architecture and the change, and
looked for faults that a failing case can show. Its cases are kept under
``tests/cases/review/``, each with a ``run.sh`` that you can run from the project root. Each
prints what it shows and exits non-zero when its finding comes back, and CI runs every one
through ``tests/test_review_cases.py``. The same review found these to hold: rows of all three
cells in every flip pass signoff's drc (the ``row_stack`` case), unloaded conb_1 comes up right
from a 1 ns supply ramp at tt 25 C and ss 100 C (the ``conb_settle`` case), and the tap
implants meet their neighbours at exactly psdm.1, nsdm.1 and diff/tap.3.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| RV-1  | minor    | A schematic whose pull-up is ``pfet_01v8`` was drawn as an hvt device, because | The schematic reader accepts only ``nfet_01v8`` and ``pfet_01v8_hvt``, the     | ``test_refuses_a_plain_pull_up`` in ``tests/test_schematic.py``. The ``plain_pfet`` review   |
|       |          | every P band gets hvtp, and only lvs noticed                                   | library's two devices.                                                         | case, in which ``calm build`` refuses the schematic and writes no GDS.                       |
|       |          | (``tests/cases/review/plain_pfet/run.sh``).                                    |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-2  | minor    | The model bin check took bins as half open, where ngspice takes them as closed | ngspice stretches each bin by about 1 nm at both ends and takes the lower bin  | ``test_edge_length_takes_the_lower_bin``, ``test_edge_width_takes_the_lower_bin`` and        |
|       |          | and evaluates an edge size in the lower bin                                    | where two hold a size. ``calm.models.bin_of`` takes the lower bin at an edge   | ``test_refuses_sizes_off_the_drawing_grid`` in ``tests/test_models.py``,                     |
|       |          | (``tests/cases/review/bin_edge/run.sh``). The pull-down length 0.18 um is such | and refuses sizes off the 5 nm grid (RP-8), schematic sizes must lie on that   | ``test_refuses_sizes_off_the_drawing_grid`` in ``tests/test_schematic.py``, and the          |
|       |          | an edge.                                                                       | grid, and the pull-down page says which bin evaluates 0.18 um.                 | ``bin_edge`` review case.                                                                    |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-3  | minor    | ``calm check`` run outside the project root failed lvs, because signoff found  | ``calm check`` runs signoff from the project root and writes build paths that  | ``test_cli_check_runs_signoff_from_the_project_root`` in ``tests/test_cells.py``, and the    |
|       |          | no schematic (``tests/cases/review/outside_root/run.sh``).                     | resolve from there.                                                            | ``outside_root`` review case, in which every drawn check passes from a folder under          |
|       |          |                                                                                |                                                                                | ``build/``.                                                                                  |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-4  | minor    | The primitive's own check passed a track 0 contact 80 nm from the cell edge,   | ``poly_contact`` takes the cell's edges, and ``check_poly_contact`` measures   | ``test_track_zero_contact_keeps_off_a_neighbouring_tap`` in ``tests/test_devices.py`` (85 nm |
|       |          | 103 nm from a neighbouring tap's psdm, and only the build-time check refused   | licon.9 to a tap's psdm past either edge.                                      | refused, 90 nm kept, both edges). The ``edge_contact`` review case.                          |
|       |          | it (``tests/cases/review/edge_contact/run.sh``).                               |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-5  | minor    | Found by reading: the build-time psdm check placed neighbours unmirrored and   | Neighbours are placed plain and mirrored, beside, above, below and diagonally. | ``test_mirrored_neighbour_is_placed_too`` in ``tests/test_checks.py``.                       |
|       |          | only beside or above the cell, which holds only while psdm spans the full cell |                                                                                |                                                                                              |
|       |          | width.                                                                         |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Repairs after the first review
------------------------------

A later read of the tests found claims that no test could fail on. For each, a small change to
the code behind the claim left every test passing. Each repair below has a test that fails now,
and the last column names the change that made it fail.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| RP-1  | moderate | The licon.9 stand-in was never shown to refuse anything. With the psdm check   | ``tests/cases/psdm_contact`` draws inv_1 with its input contact on the top     | ``test_build_command_holds_contacts_off_psdm`` in ``tests/test_checks.py``. ``calm build     |
|       |          | in ``calm build`` disabled, every cell and check test still passed.            | track and psdm 105 nm or 110 nm above it. The primitive measures against the   | inv_1`` exits 2 at 105 nm, names licon.9 and writes no GDS, and builds at 110 nm. It fails   |
|       |          |                                                                                | template's psdm, so only the build's own check can refuse the first.           | with the check in ``calm.cli.build_cell`` disabled.                                          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-2  | moderate | The pull-down study's gmin guard was not tested where the study uses it. With  | None needed in the study. Its result path is now tested.                       | ``test_study_refuses_a_figure_that_moves_six_percent``,                                      |
|       |          | the study reading the 1e-15 S figure and skipping the comparison at 1e-16 S,   |                                                                                | ``test_study_keeps_a_figure_that_moves_under_five_percent`` and                              |
|       |          | every test passed.                                                             |                                                                                | ``test_study_refuses_a_missing_check_figure`` in ``tests/test_pulldown.py`` feed printed     |
|       |          |                                                                                |                                                                                | ngspice results through ``run_session``, moving each of the two figures up and down. The     |
|       |          |                                                                                |                                                                                | refusals fail with the comparison skipped.                                                   |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-3  | minor    | The lower-bin rule of ``fitted_lengths`` at a width edge had no test at the    | None needed in the code.                                                       | ``test_fitted_lengths_at_a_width_edge_take_the_lower_bin`` in ``tests/test_pulldown.py``. W  |
|       |          | edge, so taking every bin that holds a width passed every test.                |                                                                                | = 1.0 um and 0.995 um on the bins fixture give 0.15 and 0.22 um, and W = 1.005 um gives 0.33 |
|       |          |                                                                                |                                                                                | um. The edge case fails when every bin is taken.                                             |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-4  | minor    | ``test_pulldown_length_from_study`` read ``calm/data/pulldown.toml`` the same  | The study also writes its points to ``calm/data/pulldown.csv``, and            | ``test_pulldown_length_is_the_study_choice`` in ``tests/test_template.py`` applies the       |
|       |          | way as the template, so it compared a value with itself.                       | ``calm.study.pulldown.read_points`` reads them back, refusing a missing file,  | study's rule to the committed points and compares the result with the template's length. It  |
|       |          |                                                                                | a wrong header, an unreadable row or a point given twice.                      | fails with 0.25 um in the TOML file, where the old test passed.                              |
|       |          |                                                                                |                                                                                | ``test_points_refuse_a_garbled_file`` and ``test_points_refuse_a_missing_file`` cover the    |
|       |          |                                                                                |                                                                                | reader.                                                                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-5  | moderate | ``conb_settle`` started its wrong-state runs with a supply step, which half    | Times withdrawn: a disturbed pair recovers only through leakage.               | ``test_conb_1_wrong_state_turns_both_devices_off``; ``conb_settle`` keeps its supply-ramp    |
|       |          | restored the pair, so its recovery times were false.                           |                                                                                | runs.                                                                                        |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-6  | minor    | ``test_li_spacing_between_nets`` and its helper re-implemented li.3, which     | Removed, with ``test_li_clash_check_just_past_limit``, which tested the        | signoff's drc on every cell in each CI run.                                                  |
|       |          | signoff's drc owns.                                                            | helper.                                                                        |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-7  | minor    | Review cases rotted outside CI. ``edge_contact/run.sh`` stopped on a traceback | Each case's ``run.sh`` prints what it shows and exits non-zero when its        | ``test_review_finding_stays_fixed`` in ``tests/test_review_cases.py`` runs all six in CI,    |
|       |          | at its first step once the contact refusal landed, and the last line of        | finding comes back.                                                            | and ``test_every_review_case_is_run`` lists them. Each case failed once under a change to    |
|       |          | ``outside_root/run.sh`` looked for a report that is no longer written there.   |                                                                                | the code behind it: the neighbouring-tap check removed (edge_contact), ``pfet_01v8``         |
|       |          |                                                                                |                                                                                | accepted (plain_pfet), signoff run from the caller's folder (outside_root), hvtp held 0.1 um |
|       |          |                                                                                |                                                                                | off the cell edges (row_stack), the old ``bin_of`` (bin_edge) and the pull-up doubled        |
|       |          |                                                                                |                                                                                | (conb_settle).                                                                               |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RP-8  | minor    | Three small falsehoods. The comment in ``calm/models.py`` put ngspice's slack  | ``bin_of`` refuses a size off the 5 nm grid, and the comment gives ngspice's   | ``test_refuses_sizes_off_the_drawing_grid`` in ``tests/test_models.py`` and the ``bin_edge`` |
|       |          | at a bin edge under a nanometre, but ngspice puts L = 0.181 um in the 0.15 to  | stretch of about 1 nm at both ends of a bin. The schematic reader needs a      | review case, which compares ``bin_of`` with the bin ngspice picks for twelve sizes. The      |
|       |          | 0.18 um bin and L = 0.501 um in the 0.25 to 0.50 um bin, where ``bin_of``      | digit in a size and names the file and line. The channel-track test runs drc   | ``w=.``, ``w=0.6.5`` and ``l=.e-1`` cases of ``test_refuses_broken_schematics`` in           |
|       |          | answered the upper bin. A width written as ``w=.`` raised a bare ValueError.   | and lvs.                                                                       | ``tests/test_schematic.py``. ``test_contacts_on_all_three_tracks_pass_drc_and_lvs`` in       |
|       |          | The table above said the channel-track case passes signoff's lvs, but CI ran   |                                                                                | ``tests/test_channel_case.py``, whose lvs failed once with one width changed in the case     |
|       |          | it with ``--only drc``.                                                        |                                                                                | schematic.                                                                                   |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the mux2_1 and einvp_1 change
---------------------------------------

The change that drew mux2_1 and einvp_1 departs from revision 2 in three places. The router is
not a left-edge track assigner. In this channel li1 runs both along the tracks and across them,
wherever a strap enters the channel, and a poly contact's pad shuts out its neighbours on the
tracks above and below, so a vertical constraint graph over tracks cannot say which routes
clash. ``calm/router.py`` routes each net at the least price on a grid of slots and tracks, in
left-edge order, and routes every net again while any two clash, raising the price of the
places they fight over. Doglegs at free slots, poly crossings under li1 and contacts only on
tracks that hold them are moves on that grid, and a met1 jumper carries the highest price. The
column planner keeps extra contact-to-gate room beside a contact whose net crosses the channel,
li.3 clearance in einvp_1 and a poly contact's clearance around mux2_1's pass gates. The study
carries a leakage figure that the 5 % gmin rule refuses as a bound and decides nothing on it.
The planted A0 and A1 exchange is made in the schematic, from which the layout is drawn,
because a layout-only exchange would fail LVS, and signoff's extraction, before logic could
run.

A fresh review read only the issue, the plan and this change, and looked for faults that a
failing case can show. Its cases are kept under ``tests/cases/review2/`` and run in CI like the
first review's. It also found that the met1 jumpers lie under met1 OBS with li1-only pins,
which signoff's lef check holds in CI, that all five cells abut in every flip (signoff's
abutment check), that the total leakage counts a source that absorbs power as negative
(``test_total_counts_a_delivering_and_an_absorbing_source``), and that each planted fault is
caught for its own reason, which signoff's faults check prints in every CI run.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R2-1  | serious  | The router left gaps under poly.2 between two shapes of one net, which Magic   | Each join now sees the net's earlier paths. The router tests close each net's  | ``test_mux2_1_routes_in_every_order`` and ``test_einvp_1_routes_in_every_order`` in          |
|       |          | and KLayout refuse: mux2_1 at its committed sizing in the order select-left-1  | shapes by half the spacing and report anything the closing adds.               | ``tests/test_router.py``, which failed on the old router with "poly of M has a notch at      |
|       |          | (net M at x = 4.385, y = 2.205 um), and mux2_1 and einvp_1 with 0.9 um         |                                                                                | (4385, 2205)", and the ``router_notch`` review case, in which the two mux2_1 layouts pass    |
|       |          | pull-downs. A later join of a net could not see its earlier paths, and the     |                                                                                | ``calm check`` and einvp_1 with 0.9 um pull-downs is refused by the router, naming TE.       |
|       |          | router tests' checker looked only between nets.                                |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R2-2  | serious  | The leakage study gave each candidate drain and source perimeters without the  | The study takes every candidate's areas and perimeters from the column planner | ``test_diffusion_matches_magic_extraction`` in ``tests/test_router.py`` compares             |
|       |          | gate edge and the shortest region lengths, so at 125 C it put the chosen       | of the drawn cell (``calm.cells.rows.diffusion``), as Magic extracts them.     | ``rows.diffusion`` with signoff's extraction of einvp_1, device by device.                   |
|       |          | mux2_1 at 52.3 pW where its drawn, extracted cell leaks 146.7 pW (kit 174 pW), | Rerun, it chose narrower pull-ups: mux2_1 at 7.77 pW (25 C) and 125 pW (125 C) | ``test_diffusion_is_the_generators_own`` in ``tests/test_leakage_study.py``. The             |
|       |          | and einvp_1 at 22.1 pW against 55.5 pW.                                        | against the kit's 12.4 pW and 174 pW, einvp_1 at 3.28 pW and 50.3 pW against   | ``diffusion_estimate`` review case simulates the study's chosen candidates beside their      |
|       |          |                                                                                | 6.77 pW and 117 pW.                                                            | extracted cells and finds them equal.                                                        |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R2-3  | moderate | In a tie at 125 C the study ranked any accepted 25 C figure ahead of any       | A refused figure is compared by its bound, the larger of its two gmin values,  | ``test_a_refused_cold_figure_counts_at_its_bound``,                                          |
|       |          | refused one, so for both cells it chose a candidate whose 25 C figure lay      | and beats another figure only when that bound is below it. RL-1 and RL-9 below | ``test_refused_cold_figures_go_by_their_bounds`` and                                         |
|       |          | above both gmin values of a refused rival.                                     | carry this rule into the new choice, where a tie at 25 C goes to the lower 125 | ``test_only_candidates_that_none_beats_are_tied`` in ``tests/test_leakage_study.py``, and    |
|       |          |                                                                                | C figure.                                                                      | the ``refused_tie`` review case.                                                             |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+


Review of the characterisation change
-------------------------------------

The characterisation change adds ``calm char``, ``calm leak``, the tt Liberty and the leak
benches. It settles what the plan leaves open. A disable arc is measured against a 100 kOhm
resistor to the far rail, a delay may be negative, each ``internal_power`` group holds one side
state as its ``when``, and a leakage figure that the 5 % gmin rule refuses is written as a bound
that must lie below the cell's worst accepted state. An output's ``max_capacitance`` is the
greatest load at which its slews stay within 1.5 ns.

A fresh review read only the issue, the plan and this change. Its cases are kept under
``tests/cases/review3/`` and run in CI. It also found the disable edge's energy counting the
pull resistor's current, a stale committed Liberty, and a state accepted from two refused
holds, each fixed before it finished. It found sound the table and sense conventions, the
``alter`` stepping (a point run alone equals the same point in the grid), the time step, the
bounds on einvp_1's disabled states (which hold at gmin 1e-17 to 1e-19), the failures on a
missing netlist or an ngspice error, and the stage on 2 workers. Argued without a case, the hot
Liberty's leakage definition is the pending row ``plan:char:corners``.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R3-1  | serious  | signoff runs each leak bench at 25 C and 125 C at once, because the stretch    | ``calm leak --bench`` extracts the kit cell with its own ``--out`` and         | The ``spec_extract_clash`` review case, which runs signoff's spec check three times and      |
|       |          | rows ask for 125 C, and both runs extracted the kit cell in signoff extract's  | ``--to`` folders inside the run's folder.                                      | needs every bench run to extract and both locked rows to pass. It failed before the fix with |
|       |          | one work folder. In three spec runs, 6 of 12 bench runs failed and a locked    |                                                                                | "6 of 12 leak bench runs failed".                                                            |
|       |          | row was left without a value about half the time.                              |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R3-2  | moderate | The energy tables took leakage as the mean supply current over the last tenth  | The leakage taken off is the DC supply leakage of the state the edge ends in,  | The ``energy_tail`` review case (now +0.9 % against the long window, within 10 %),           |
|       |          | of each window, which on einvp_1's pull-up into 60 fF was still the load's     | from the cell's static session, and each window allows 200 kOhm times the load | ``test_edge_figures_of_a_rising_output`` and ``test_final_state_of_an_edge`` in              |
|       |          | charging current (about 220 nA against 1.8 pA). A to Z rise energy at slew     | to settle.                                                                     | ``tests/test_char.py``, and signoff's energy items in the arcs check.                        |
|       |          | 0.01 ns read 5.71 fJ against 8.62 fJ from a 60 ns window.                      |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R3-3  | moderate | The arcs entry of the hvt fault is caught through nine delay and slew items,   | None in the design, which must not be made weaker for a fault. The entry       | The ``hvt_fault_leakage`` review case, a listed miss run in the listed misses stage          |
|       |          | and every leakage item passes: the worst state moves from 7.77 to 7.80 pW,     | stays, caught by arcs through timing, and the missing leakage catch is the     | (``test_review_finding_still_open``), and signoff's faults check in CI.                      |
|       |          | because at L = 0.30 um a plain pfet_01v8 leaks about as little as the hvt      | pending row ``gap:fault:mux2_1_hvt_leakage``.                                  |                                                                                              |
|       |          | device. DR-8 expected a leakage catch.                                         |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R3-4  | minor    | Toggling S while A0 = A1 draws about 11 fJ a cycle with X still, and nothing   | A still arc, a pin that moves no output, is run for every such side state, and | The ``hidden_power`` review case, ``test_input_power_groups_by_slew``,                       |
|       |          | in the Liberty carried it. The same held for a deselected A0 or A1 and for     | its energy over the slew index is an ``internal_power`` group of the input pin | ``test_still_arcs_stay_out_of_timing_and_output_power`` and ``test_arcs_of_mux2`` in         |
|       |          | einvp_1's A with TE = 0.                                                       | with the side state as ``when``.                                               | ``tests/test_char.py``, and signoff's arcs check, which now compares the energy of S, A0, A1 |
|       |          |                                                                                |                                                                                | and einvp_1's A.                                                                             |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R3-5  | minor    | The tap cell's Liberty entry declared VPB and VNB, which the cell does not     | Each cell declares only its own supply pins. Each result records the hash of   | ``test_liberty_gives_a_cell_only_its_own_supplies`` and                                      |
|       |          | have, and a partial ``calm char NAME`` could write the Liberty from another    | the GDS it was made from, and the Liberty is refused while a result does not   | ``test_write_views_refuse_a_result_of_another_layout`` in ``tests/test_char.py``, each seen  |
|       |          | cell's result made on an older layout. The pull resistor of the disable arcs   | match. The Liberty's header states the disable arcs' definition.               | failing with its check removed.                                                              |
|       |          | was stated nowhere in the Liberty.                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the landed release 1 cells
------------------------------------

A review of the landed mux2_1, einvp_1 and characterisation work measured the cells on
``signoff extract``'s netlists, split their leakage by device, audited the tests by mutation and
placed and routed a 272-instance block. Revision 3 of the plan carries its fixes, and its
findings 1 to 7 are rows RL-1 to RL-7 below. Rows RL-8 to RL-10 were found while building
those fixes. The change departs from revision 2 in the study's rule, which now chooses at the
temperature where the target is set, in the study's candidates, which give every pull-up role
its own width and length, and in the router, which keeps room on each pin strip for the block
router's via.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| RL-1  | serious  | The study's rule picked the lowest 125 C figure, so einvp_1 kept 0.42 um       | Every pull-up role has its own width, 0.42 or 1.0 um, and its own length, and  | ``test_choice_takes_the_lower_cold_figure`` and                                              |
|       |          | pull-ups at 3.28 pW at 25 C where its own table showed a 1.0 um sizing under   | einvp_1's stack pull-downs a width of their own. Among candidates within 1.5   | ``test_tie_at_25_c_goes_to_the_lower_hot_figure`` (unequal figures in both orders at each    |
|       |          | 0.085 pW, at 50.9 against 50.3 pW at 125 C and the same rise. mux2_1 kept 7.77 | times the kit cell's delay on every arc, with every 125 C figure accepted and  | temperature), ``test_hot_figure_just_past_the_kit_cells_is_not_eligible`` (both sides of the |
|       |          | pW where a sizing under 0.403 pW was on the table.                             | a 125 C worst state below the kit cell's, the lowest 25 C worst-state total    | kit's figure), ``test_a_refused_cold_figure_counts_at_its_bound``,                           |
|       |          |                                                                                | wins, and a tie goes to the lower 125 C figure. Both cells are re-sized,       | ``test_refused_cold_figures_go_by_their_bounds`` and                                         |
|       |          |                                                                                | rebuilt and characterised again. mux2_1 leaks under 0.187 pW at 25 C and 147   | ``test_accepted_cold_figures_that_gmin_moves_across_are_tied`` (ties), and                   |
|       |          |                                                                                | pW at 125 C (kit 12.4 and 174 pW), einvp_1 0.203 pW and 82.5 pW (kit 6.77 and  | ``test_committed_results_choose_the_committed_schematics`` in                                |
|       |          |                                                                                | 117 pW).                                                                       | ``tests/test_leakage_study.py``. Seen failing with the choice made on the 125 C figure alone |
|       |          |                                                                                |                                                                                | and with a 125 C figure equal to the kit's taken as below it. The study run that             |
|       |          |                                                                                |                                                                                | ``doc/leakage.rst`` names chose the sizing, and ``calm leak`` on the extracted cells gives   |
|       |          |                                                                                |                                                                                | the ratios the spec rows judge.                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-2  | serious  | Nothing showed where the leakage goes. At 25 C it was GIDL of off 0.42 um hvt  | The study page splits each chosen cell's worst state at 25 C and 125 C by      | ``test_split_by_device_sums_to_the_bench_total`` in ``tests/test_leakage_study.py`` runs the |
|       |          | pull-ups, at 125 C mostly drain and source junction.                           | device into channel, GIDL and GISL, junction (gmin included) and the rest,     | split on both committed cells and compares its sum with the total of the same deck's         |
|       |          |                                                                                | from ngspice's device quantities, and shows the front the rule chose from. The | sources. Seen failing with the channel, the GIDL and the junction term each dropped.         |
|       |          |                                                                                | study stops if the split misses the bench's total by more than 1 %.            | ``test_device_terms_by_hand`` and ``test_split_just_past_one_percent_stops_the_study`` cover |
|       |          |                                                                                |                                                                                | the sums and the limit.                                                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-3  | serious  | Flipping A in the ``when`` string of einvp_1's held states swapped the two     | None in the code. A test reads leakage back from the written Liberty.          | ``test_leakage_reads_back_by_when`` in ``tests/test_char_compare.py`` reads one              |
|       |          | disabled figures and every test and signoff's arcs stayed green, because       |                                                                                | ``leakage_power`` group per cell, a disabled einvp_1 state among them, from the committed    |
|       |          | signoff skips states whose output is Z.                                        |                                                                                | Liberty by its ``when`` string and compares it with the hand deck                            |
|       |          |                                                                                |                                                                                | ``tests/cases/char/leakage_read_back.spice``.                                                |
|       |          |                                                                                |                                                                                | ``test_disabled_states_differ_beyond_the_tolerance`` holds the two disabled states apart.    |
|       |          |                                                                                |                                                                                | Seen failing under the flip once the Liberty was rewritten from the flipped code.            |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-4  | moderate | The Verilog turn-off delay's pick of the greater disable edge was tested with  | None in the code.                                                              | ``test_specify_paths_turn_off_at_the_greatest_disable_edge`` in ``tests/test_char.py``, with |
|       |          | fall above rise only.                                                          |                                                                                | rise above fall, fall above rise and two disable groups in both orders. Seen failing with    |
|       |          |                                                                                |                                                                                | the fall edge, the rise edge and the last group taken.                                       |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-5  | moderate | The router tests' checker never required a port's pin strip. With              | None in the router. The tests' checker requires each port's li1 to hold an     | ``test_mux2_1_routes_in_every_order`` in ``tests/test_router.py``, which fails under the     |
|       |          | ``_port_covered``'s ``and`` changed to ``or`` in ``calm/router.py``, every     | mcon on two neighbouring met1 tracks (y = 0.17 + 0.34 j), from the merged li1  | ``or`` change in order select-right-1, and ``test_port_with_short_li_gets_a_strip``,         |
|       |          | router test stayed green.                                                      | and apart from the router's own test.                                          | ``test_strip_needs_an_mcon_on_both_tracks`` and                                              |
|       |          |                                                                                |                                                                                | ``test_misses_finds_a_port_without_a_strip``.                                                |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-6  | moderate | In a 272-instance block every mux2_1 S pin was reached through a via below the | Each port's pin strip keeps met1 room for the block router's via at one end,   | ``test_every_cell_has_access_on_its_pins`` in ``tests/test_access.py`` runs OpenROAD's pin   |
|       |          | pin, because a via pad on the pin would sit 0.05 to 0.08 um from the met1      | met1.2 (0.14 um) from the cell's other met1, the rails and jumpers included,   | access on every cell in R0 and MX (S now has two points on the pin and none off it), and     |
|       |          | jumper under OBS. OpenROAD's pin access on the cell alone gave S no point on   | and a jumper that comes closer is priced as a clash. S_B's jumper moved to the | ``test_pin_beside_a_jumper_has_access_only_off_it`` and                                      |
|       |          | the pin and one off it in R0 and MX, and with every pull-up at 1.0/0.25 um no  | middle track. ``calm build`` refuses a cell whose channel cannot keep that     | ``test_pin_under_met1_obstruction_has_no_access`` judge the cases in ``tests/cases/access``. |
|       |          | point at all (DRT-0073).                                                       | room.                                                                          | ``test_every_port_keeps_via_room`` and ``test_draw_refuses_a_routing_without_via_room`` in   |
|       |          |                                                                                |                                                                                | ``tests/test_router.py`` cover the router. Since the shared-diffusion redraw, mux2_1's       |
|       |          |                                                                                |                                                                                | column orders other than select-right-0 do not route with via room in 11 sites, listed       |
|       |          |                                                                                |                                                                                | misses (``gap:router:mux2_1_orders``).                                                       |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-7  | minor    | ``calm leak --temp 400 mux2_1`` printed figures at 400 C without a word, and   | ``calm leak`` and ``calm char`` refuse a temperature outside -40 C to 125 C,   | ``test_checked_temperature_limits``,                                                         |
|       |          | ``calm leak conb_1`` exited 2 on a figure of -2.5e-17 W that the Liberty       | the kit's coldest corner to the library's own hot point, naming the range. A   | ``test_corner_refuses_a_temperature_outside_the_range``,                                     |
|       |          | writes as a bound.                                                             | figure smaller than one gmin conductance's power across the supply (3.24 fW)   | ``test_cli_leak_refuses_a_temperature_outside_the_range``,                                   |
|       |          |                                                                                | is a bound, and ``calm leak`` prints bounds with a leading ``<``.              | ``test_cli_char_refuses_a_corner_outside_the_range`` and their garbled and in-range cases in |
|       |          |                                                                                |                                                                                | ``tests/test_char.py``, and ``test_leak_prints_conb_as_bounds`` in                           |
|       |          |                                                                                |                                                                                | ``tests/test_char_compare.py``.                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-8  | serious  | Found while building RL-1: with a length for each role, a pull-up outside the  | The study measures six mux2_1 arcs (A0 both edges, S both edges at both data   | ``test_choice_refuses_a_candidate_just_over_the_delay_bound`` for each arc and               |
|       |          | one measured rise arc costs nothing in the rule, so mux2_1's XBP, which only   | states) and four einvp_1 arcs (A both edges, both enable edges from the        | ``test_slowest_ratio_takes_the_largest`` in both orders, in ``tests/test_leakage_study.py``. |
|       |          | drives falling arcs, could take its slowest size.                              | opposite rail), each against the kit cell's same arc. Only einvp_1's XEP,      |                                                                                              |
|       |          |                                                                                | which switches the stack off, is on no arc.                                    |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-9  | moderate | Found while building RL-1: two accepted 25 C figures 0.03 fW apart (0.20337    | An accepted figure is lower than another only when it is below both of the     | ``test_accepted_cold_figures_that_gmin_moves_across_are_tied`` and                           |
|       |          | and 0.2034 pW) decided the einvp_1 choice and gave XGP L = 0.25 um, 1.49 times | other's gmin values, as already held against a refused one, so such figures    | ``test_equal_figures_go_to_the_smaller_gate_area`` in ``tests/test_leakage_study.py``. The   |
|       |          | the kit cell's A fall delay, over L = 0.18 um at 1.33 times, though gmin moves | tie and the tie goes on to 125 C and then the smaller W x L.                   | study rerun chose L = 0.18 um.                                                               |
|       |          | each figure by 6 fW.                                                           |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RL-10 | serious  | Found while re-sizing: mux2_1's worst 25 C state now lies below what gmin      | Our bound is reported as an upper bound of ``worst_pw`` and ``worst_ratio``,   | ``test_leak_bench_reports_our_bound_as_an_upper_bound`` and                                  |
|       |          | resolves, and ``calm leak --bench``, which refused any bound as the worst      | which is the side a maximum judges, with a comment line that says so. A bound  | ``test_leak_bench_refuses_a_bound_that_could_be_the_worst`` in ``tests/test_char.py``, and   |
|       |          | state, would have failed the locked spec row of a cell that leaks 66 times     | for the kit cell is still refused.                                             | signoff's spec check in CI (mux2_1 at a ratio under 0.0151).                                 |
|       |          | less than the kit's.                                                           |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the repair change
---------------------------

The change that carries RL-1 to RL-10 had its own review. A fresh review read only the issue,
the plan and the change, and looked for faults that a failing case can show. Its cases are kept
under ``tests/cases/review4/`` and run in CI. It found sound the choice (its own implementation
of the rule on the committed results picks the same candidates and the same 412 and 44 eligible
ones), the split test under a dropped channel, GIDL or junction term, the three mutations that
the issue names, a full signoff run, views rebuilt byte for byte, and pin access on S at every
site phase in R0, MX, MY and R180. Rows R4-3 to R4-5 were found on a commit before the
documents were brought up to date, and their cases pass now.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R4-1  | moderate | On the study's own delay bench, the drawn and extracted mux2_1's S rise, X     | None yet. The drawn mux2_1 is still faster on every Liberty arc than the cell  | The ``drawn_delay`` review case, a listed miss run in the listed misses stage, with the      |
|       |          | rise arc is 277.2 ps against the kit cell's 149.7 ps, 1.85 times and past the  | it replaces (S to X, positive unate, rise 321 against 366 ps). The study could | pending row ``gap:mux2_1:drawn_delay``.                                                      |
|       |          | 1.5 bound, where the study's schematic candidate gave 220.7 ps. The study      | carry the drawn cell's extracted wiring into every candidate, or check its     |                                                                                              |
|       |          | judges candidates with the generator's diffusion and no wiring against the     | choice as drawn and take the next candidate where it fails.                    |                                                                                              |
|       |          | extracted kit cell, which carries its wiring. The drawn einvp_1 stays within   |                                                                                |                                                                                              |
|       |          | the bound at 1.43.                                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R4-2  | moderate | A refused figure below zero by far more than the floor (mux2_1's worst state   | ``resolved`` refuses a figure that lies below zero by more than the floor at   | ``test_resolved_refuses_a_refused_figure_below_zero_by_more_than_the_floor`` in              |
|       |          | with its sign turned, -0.1867 pW, 58 times the floor) was carried as a         | either gmin value, accepted or not, as an error of sign.                       | ``tests/test_char.py``, seen failing with the check removed, and the ``negative_bound``      |
|       |          | positive bound of 0.1867 pW, and every mux2_1 state at 25 C is refused.        |                                                                                | review case.                                                                                 |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R4-3  | minor    | The leakage table of the characterisation guide gave the old sizing's figures  | The table, the delay table and the stretch sentence were rewritten from the    | The ``doc_leak_table`` review case, which compares the table with ``calm leak`` within 2 %.  |
|       |          | (mux2_1 at 7.77 pW and a ratio of 0.628) and said that neither cell met the    | re-sized cells' runs.                                                          |                                                                                              |
|       |          | stretch goal at 25 C.                                                          |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R4-4  | minor    | The pending row ``gap:fault:mux2_1_hvt_leakage`` and the guide still gave 7.77 | The row, DR-8 and the guide give the re-measured 0.1867 to 0.1883 pW at W =    | The ``hvt_gap_figures`` review case, which runs signoff's arcs check on the fault and reads  |
|       |          | to 7.80 pW at L = 0.30 um.                                                     | 1.0 um, L = 0.25 um.                                                           | the row.                                                                                     |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R4-5  | moderate | The design review page had no section for the second review, so no finding     | The section above, rows RL-1 to RL-10.                                         | The ``design_review_rows`` review case, and ``test_review_names_real_tests`` in              |
|       |          | named its test.                                                                |                                                                                | ``tests/test_docs.py``, which fails on a row that names a test that does not exist.          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R4-6  | minor    | ``calm char`` refused ``tt_126C_1v80`` but characterised inv_1 at              | ``calm char`` refuses a corner whose supply lies outside 1.28 V to 1.95 V, the | ``test_corner_refuses_a_supply_outside_the_range`` and                                       |
|       |          | ``tt_025C_9v99`` and exited 0, and simulated at ``tt_025C_0v00`` before        | span of the kit's own cell corners, naming the supply and the range.           | ``test_corner_reads_the_ends_of_the_supply_range`` in ``tests/test_char.py``, and the        |
|       |          | failing on its measurements.                                                   |                                                                                | ``supply_range`` review case.                                                                |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the proving block change
----------------------------------

The change that built alu8_sel, its Icarus check and its flow found these cases while it was
built. Each row names the test or run that covers it.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| B-1   | moderate | The first generator named each shifter mux2_1 like its output net              | The shifter's instances are ``mux_shift{level}_{bit}``. The Icarus check fails | ``test_sim_passes_on_generated_netlist``, ``test_committed_netlist_is_a_fresh_generation``   |
|       |          | (``shift0_0``), which Verilog refuses in one scope, so iverilog stopped with   | on any iverilog warning, so an undeclared net cannot pass either.              | and ``test_implicit_net_warning_fails`` in ``tests/test_block_sim.py``, and the CI ``block`` |
|       |          | 24 errors before any vector ran.                                               |                                                                                | stage.                                                                                       |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| B-2   | serious  | With the met4 and met5 straps taken out and a supply pin on every met1 rail,   | ``calm block`` refuses a supply pin on any layer but met5. signoff is not      | Review case ``review5/supply_pins_by_name`` routes that variant and runs ``routed``, and is  |
|       |          | signoff's ``routed`` check passes alu8_sel (886 devices match), because LVS    | changed, so the item stays open as ``gap:routed:supply_pins_by_name`` (a       | a listed miss. ``test_supply_pins_stay_on_the_straps`` in ``tests/test_block_flow.py``       |
|       |          | joins pins of one name. Rails that only the parent level joins are then not    | ``tool:`` row).                                                                | covers the stand-in check. Seen failing with the check relaxed to accept met5 among other    |
|       |          | found.                                                                         |                                                                                | layers.                                                                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| B-3   | minor    | Release 1 fills every row gap with the tap cell, so the routed block holds 809 | None in release 1, because fill cells come in release 2. ``calm block``        | ``test_farthest_point_by_hand``, ``test_farthest_point_takes_the_other_row_in_either_order`` |
|       |          | taps beside the 32 that ``tapcell`` placed, and its DRC would stay clean at a  | measures the pattern of ``tapcell``'s taps alone on the routed DEF and stops   | and ``test_farthest_point_leaves_out_fillers`` in ``tests/test_block_flow.py``, and the tap  |
|       |          | tap distance past the reach (it stayed clean at 15.64 um).                     | at the reach.                                                                  | line of the CI ``block`` stage.                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

A fresh review of the change, which saw only the issue, the plan and the change, raised five
more cases. Each is a review case that CI runs.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R5-1  | moderate | Run from a folder other than the project root, ``calm block alu8_sel`` routed  | ``signoff/calm.toml`` names the block folder in ``[vars]``, and ``calm block`` | Review case ``review5/block_outside_root``, which now sees ``calm block`` exit 1 on the      |
|       |          | the block there but signoff judged the root's older block. With                | passes the folder it has just routed with ``-D``.                              | planted block.                                                                               |
|       |          | ``alu8_sel_no_fill`` planted it exited 0, though its own block fails           |                                                                                |                                                                                              |
|       |          | ``routed``.                                                                    |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R5-2  | moderate | ``doc/block.rst`` and the Taps section named no run: the commit and the block  | Both pages name the run of ``.ci/run`` on commit 1fb529a, and                  | Review case ``review5/block_run_record``.                                                    |
|       |          | stage time were placeholders.                                                  | ``doc/block.rst`` gives the block stage time.                                  |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R5-3  | moderate | No test failed with ``calm block``'s supply pin check taken out, with the tap  | Tests run ``flow.run`` on canned OpenROAD and KLayout outputs and run          | ``test_run_stops_on_each_own_check``, ``test_run_takes_the_reach_in_um``,                    |
|       |          | reach compared in nm, or with ``merge.py``'s refusal of a cell without GDS     | ``merge.py`` in KLayout. The ``alu8_sel_tap_distance`` fault grows the         | ``test_merge_refuses_a_cell_without_gds`` and ``test_merge_places_the_cells_gds`` in         |
|       |          | switched off.                                                                  | distance by one site in a copy, and ``calm block`` must stop on it.            | ``tests/test_block_flow.py``, and review case ``review5/unwired_block_checks``, which        |
|       |          |                                                                                |                                                                                | applies the three breaks and sees a test fail under each. The fault runs in every CI signoff |
|       |          |                                                                                |                                                                                | run.                                                                                         |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R5-4  | minor    | Given a technology LEF that does not exist, KLayout printed 959 warnings and   | ``merge.py`` refuses a missing input, and ``calm block`` fails on any warning  | ``test_merge_refuses_a_missing_lef`` and ``test_run_stops_on_each_own_check`` in             |
|       |          | ``merge.py`` wrote a block with 98 of its 1057 vias, and exited 0.             | in the merge's log.                                                            | ``tests/test_block_flow.py``, and review case ``review5/merge_unread_lef``.                  |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R5-5  | minor    | ``CALM_JOBS=two`` ended in a traceback after the Icarus check, 0 and -1 went   | The thread count comes from the same reader as ``calm char``'s, and ``calm     | Review case ``review5/block_bad_settings``.                                                  |
|       |          | to OpenROAD, and without ``signoff`` on PATH the whole block was routed before | block`` looks for ``signoff`` before the flow.                                 |                                                                                              |
|       |          | a traceback.                                                                   |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the antenna change
----------------------------

The change that put antenna areas in the cell LEFs and ``check_antennas`` in the block flow
found these cases while it was built. Each row names the test or run that covers it.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| A-1   | moderate | Without antenna areas in the cell LEFs, ``check_antennas`` on a routed block   | The LEF writer gives each input its gate area and each pin its diffusion, and  | ``test_lef_areas_match_the_extracted_devices`` in ``tests/test_antenna.py``,                 |
|       |          | finds no gate on any net, so its count of 0 violations says nothing. The same  | ``calm block`` holds the report's gate pins on every net to those that the DEF | ``test_check_refuses_a_report_that_misses_a_gate`` in ``tests/test_block_antennas.py``, and  |
|       |          | zero comes back if a later LEF loses its areas or a report is cut short.       | and the cell LEFs give. It fails when no LEF gives a gate area and when a      | the ``lef_gate_area`` and ``alu8_sel_antenna`` faults in every CI signoff run. Seen failing  |
|       |          |                                                                                | signal input has no antenna area.                                              | with the gate pin comparison taken out.                                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| A-2   | minor    | mux2_1's A0 and A1 drive transmission gates, so they reach diffusion and no    | An input may reach gates, diffusion or both. It carries ``ANTENNADIFFAREA``    | ``test_pass_gate_inputs_carry_diffusion_alone``, ``test_input_that_reaches_no_gate_fails``   |
|       |          | gate. A writer that refused every input without a gate would refuse mux2_1.    | alone when it reaches no gate, as the kit's diode_2 input carries both. The    | and ``test_built_cell_with_a_cut_gate_contact_fails`` in ``tests/test_antenna.py``.          |
|       |          |                                                                                | writer refuses an input that reaches neither, and an output that reaches no    |                                                                                              |
|       |          |                                                                                | diffusion.                                                                     |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| A-3   | minor    | The ``einvp_1_enable`` fault cuts TE from its gates. With the antenna areas in | The fault is given as a command (``make cells``) that must print the writer's  | The ``faults`` check of every CI signoff run, and review case ``review15/lvs_cut_fault``.    |
|       |          | place, ``calm build`` refuses the cell, so the fault's build failed and        | refusal, and the new ``einvp_1_enable_cut`` fault cuts the poly between the    |                                                                                              |
|       |          | signoff counted no catch; ``lvs`` never saw it.                                | stack and the enable inverter, which the writer accepts and ``lvs`` must catch |                                                                                              |
|       |          |                                                                                | (R15-3).                                                                       |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| A-4   | minor    | OpenROAD prints each ratio to two decimals, so a ratio printed equal to its    | The report reader fails on a mark that disagrees with a ratio printed above or | ``test_report_flags_agree_with_the_ratios`` in ``tests/test_block_antennas.py``.             |
|       |          | limit can carry either mark, and a report whose marks disagree with its ratios | below its limit, and takes either mark at the printed limit.                   |                                                                                              |
|       |          | would go unread.                                                               |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

A fresh review of the change, which saw only the issue, the plan and the change, raised four
more cases. Each is a review case that CI runs, and all four are fixed.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R15-1 | moderate | With inv_1's gate area set to 0.000267 um2 and a ``gap:antenna:NET`` row for   | A row must give the net's worst entry as ``LAYER side area ratio R against L`` | ``test_pending_rows_hold_the_ratio_layer_and_limit``,                                        |
|       |          | each of the 64 violating nets, ``calm block`` passed. It still passed with the | (or gate area). ``calm block`` refuses a row without it, and a net whose worst | ``test_pending_rows_without_figures_fail`` and ``test_pending_rows_hold_the_worst_entry`` in |
|       |          | gate area ten times smaller again (worst ratio 1,738,727 against 400), and     | entry lies on another layer or kind, against another limit, or past the row's  | ``tests/test_block_antennas.py``, and review case ``review15/pending_ratio_unheld``.         |
|       |          | with bare rows that gave no ratio, because the check matched the net name      | ratio by more than the printed rounding.                                       |                                                                                              |
|       |          | alone.                                                                         |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R15-2 | minor    | The block guide's antenna row named its run by a placeholder, not a commit.    | The row names the block stage of the ``.ci/run`` on a clean clone of commit    | Review case ``review15/antenna_run_record``.                                                 |
|       |          |                                                                                | 8d127eb.                                                                       |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R15-3 | minor    | Once ``einvp_1_enable`` became a command fault, the only fault left for        | That cut is planted as the ``einvp_1_enable_cut`` fault with ``fails =         | The ``faults`` check of every CI signoff run, and review case ``review15/lvs_cut_fault``.    |
|       |          | ``lvs`` was the hvt device swap, so ``lvs`` was never shown catching a cut     | "lvs"``.                                                                       |                                                                                              |
|       |          | connection. A poly cut between einvp_1's stack and its enable inverter builds  |                                                                                |                                                                                              |
|       |          | (TE's gate area 0.3256 instead of 0.4426 um2) and fails ``lvs``.               |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R15-4 | minor    | OpenROAD leaves a net with one connection and no wire out of its report, and   | The check asks for every net that carries wires or has two connections, and    | ``test_unwired_net_with_one_pin_may_go_unreported`` in ``tests/test_block_antennas.py``, and |
|       |          | the check refused such a clean report because it asked for every net of the    | accepts a missing net with neither.                                            | review case ``review15/unrouted_net_refused``.                                               |
|       |          | DEF. A block output that drives nothing would have stopped ``calm block``.     |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the block, antenna and re-sizing work
-----------------------------------------------

The re-sized cells, the proving block and the antenna areas were reviewed once they had landed.
The review ran the user's own commands on a fresh clone, fourteen bad inputs, OpenSTA against
ngspice on short chains, and the kit's low-leakage cells on the same leakage bench. Revision 4
of the plan carries the fixes, and the repair change gives each a test or a run.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| P4-1  | serious  | After make library, calm build mux2_1, calm check mux2_1 and calm char         | Every GDS carries one fixed time (calm.views.GDS_TIME), and the block's        | ``test_two_builds_give_the_same_bytes``, ``test_build_keeps_the_delays_of_this_layout`` and  |
|       |          | --corner tt_025C_1v80 mux2_1 ended in exit 2 ("tapvpwrvgnd_1.json was          | KLayout merge writes no timestamps. calm build keeps a model's specify delays  | ``test_build_says_when_the_delays_are_dropped`` in ``tests/test_builds.py``,                 |
|       |          | characterised on another layout"), because gdstk writes the time of writing    | when the cell's typical result was made on the layout it has just drawn, and   | ``test_merge_gives_the_same_bytes_twice`` in ``tests/test_block_flow.py``, and the user      |
|       |          | into every GDS, so two builds a second apart differed from byte 22 on. calm    | says so when it writes the model without them. Only the typical corner writes  | sequence stage of ``scripts/test.sh``, which runs the three commands after make char and     |
|       |          | build also replaced the characterised Verilog model by a plain one and said    | the Verilog models.                                                            | fails unless each exits 0 and the Liberty is written. That stage failed with exit 2 when the |
|       |          | nothing.                                                                       |                                                                                | fixed time was taken out.                                                                    |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| P4-2  | serious  | OpenSTA read einvp_1 driving 10 fF as 131.8 and 398.5 ps where ngspice gives   | The tables of a three-state output are indexed by the whole load on its net,   | ``test_path_delay_matches_ngspice`` in ``tests/test_paths.py`` (einvp_1 113.3 against 113.5  |
|       |          | 113.5 and 329.0 ps, because it adds Z's own 3.1 fF pin capacitance to the net  | its own capacitance included, as the kit's einvp_1 indexes its Z tables. Z     | ps and 329.0 against 329.0 ps), which the ``einvp_1_z_index`` fault fails by putting the     |
|       |          | before the lookup, and the tables were indexed by the external load with Z's   | keeps its capacitance for the bus. signoff's arcs reads that index as the      | double count back. ``test_three_state_tables_hold_the_pin_in_their_load`` in                 |
|       |          | diffusion already in the extracted netlist.                                    | external load and fails einvp_1's Z delay and slew items, which stand in       | ``tests/test_liberty_index.py``. ``test_drive_tables_match_at_the_external_load`` and        |
|       |          |                                                                                | signoff/pending as two tool: rows.                                             | ``test_enable_delay_needs_held_output`` in ``tests/test_char_compare.py`` stand in for arcs  |
|       |          |                                                                                |                                                                                | on every einvp_1 Z table.                                                                    |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| P4-3  | moderate | A transmission-gate input takes its charge late: by the driver's 50 % point    | The effect and its size are stated in the Whole paths section of               | ``test_stage_arrivals`` and ``test_transmission_gate_input_charges_late`` in                 |
|       |          | only 3.2 to 4.4 fC of A0's 14.8 fC has gone in, so STA over-predicts the       | doc/characterisation.rst. The Liberty keeps the lumped pin capacitance,        | ``tests/test_paths.py``, and the listed miss                                                 |
|       |          | driver by 19 to 24 ps and the arrival at the pin by up to 41 %, while the path | because the path end agrees within 2 % where one driver feeds A0. The fanout-4 | ``test_path_delay_matches_ngspice[mux2_1_fanout_4]``.                                        |
|       |          | end is within 5 %.                                                             | rise misses the 8 % path tolerance and stands as gap:paths:mux2_1_fanout_4.    |                                                                                              |
|       |          |                                                                                | mux2i_1's topology study weighs it (plan:cell:mux2i_1).                        |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| P4-4  | moderate | alu8_sel's bus is inv_1 and einvp_1 where the plan asks for ebufn_2, and no    | The row plan:block:ebufn_bus stands until ebufn_2 drives the bus. The inverter | ``test_pending_lists_every_part_not_built`` and                                              |
|       |          | pending row said so.                                                           | study that the plan's revision 4 adds is the row plan:study:inverters.         | ``test_inverter_study_row_follows_the_study`` in ``tests/test_pending.py``, which read the   |
|       |          |                                                                                |                                                                                | block netlist's bus drivers, the built cells and the study's cells.                          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| P4-5  | moderate | The inverters were never studied: 64 inv_1 give 90 % of alu8_sel's 25 C        | None in this change, which repairs the other findings. The inverter study is   | ``test_inverter_study_row_follows_the_study`` in ``tests/test_pending.py``.                  |
|       |          | standby (173.5 of 193.4 pW).                                                   | the next issue, and the row plan:study:inverters stands until it lands.        |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| P4-6  | minor    | calm leak named the kit column "kit", printed no temperature, printed "<0" for | calm leak heads its columns with both cells and the process, temperature and   | ``test_leak_heads_the_table_with_both_cells_and_the_corner``,                                |
|       |          | every state of the tap cell and "<0 pW" for conb_1's kit figure. An unknown    | supply, refuses a cell without a transistor, and prints a bound no lower than  | ``test_cli_leak_refuses_a_cell_without_a_transistor``,                                       |
|       |          | process got only the format message. calm was not on PATH after make library,  | one gmin conductance across the supply (0.00324 pW). A corner names the kit's  | ``test_leak_prints_the_floor_just_below_it``,                                                |
|       |          | and the README said neither that nor why make library ends in SIGNOFF PARTIAL. | processes, read from its model library, when its own is unknown. The README    | ``test_cli_names_the_kit_processes_for_an_unknown_one`` and                                  |
|       |          | Its test counts and the plan:char:corners figures were stale, and nothing told | says how to run calm, why SIGNOFF PARTIAL is expected, and how to use the      | ``test_corner_names_the_kit_processes_for_an_unknown_one`` in ``tests/test_char.py``, and    |
|       |          | a block team how to use the library.                                           | library in your own block, and its times name the runs of this change. The     | ``test_corners_row_names_the_hot_figures`` in ``tests/test_char_compare.py``.                |
|       |          |                                                                                | corners row gives 61.9 and 126.7 pW.                                           |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

The same review found four more cases outside the plan, and the repair change found a fifth
while it built the fix for P4-2. The two changes to the code in R21-2 and R21-3 came from a
random draw of 32 single-operator changes over the code that had landed since the previous
review (seed 20261221), of which the unit tests caught the other 30.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| R21-1 | moderate | The review cases ran one after another, because some built in the checkout:    | Each case runs in its own copy of the project without build/, with the         | ``test_a_case_copy_leaves_out_the_build`` and ``test_a_case_imports_its_own_copy`` in        |
|       |          | 426 s of a 1,423 s run on 8 cores.                                             | checkout's .venv and .git linked and PYTHONPATH on the copy. The cases run     | ``tests/test_review_cases.py``, and the review stage's time in the README.                   |
|       |          |                                                                                | side by side, as many at a time as there are cores, each with CALM_JOBS=1.     |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-2 | moderate | In calm/router.py, _route_net, changing "None not in prices and                | A test with a lone port pin whose cheapest entry leaves an li.3 notch.         | ``test_lone_pin_skips_an_entry_that_notches_its_own_li`` in ``tests/test_router.py``, which  |
|       |          | board.legal(entry, net)" to "or" let an entry that notches its own net seed    |                                                                                | fails under the change.                                                                      |
|       |          | the route, and every unit test passed. A net with two or more pins checks its  |                                                                                |                                                                                              |
|       |          | whole path again in _search, but a lone pin's seed goes into the route         |                                                                                |                                                                                              |
|       |          | unchecked.                                                                     |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-3 | minor    | In calm/block/flow.py, changing "time.monotonic() - start" to "+ start"        | A test of the runner's printed duration.                                       | ``test_tool_run_prints_its_own_duration`` in ``tests/test_block_flow.py``, which fails under |
|       |          | printed a wrong duration for OpenROAD and KLayout, which the block guide       |                                                                                | the change.                                                                                  |
|       |          | quotes, and every unit test passed.                                            |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-4 | moderate | Watchdogs in seconds (calm access 120 s, calm block 1,800 s, ngspice 600 s, a  | Each limit grows with the work it guards: ngspice 120 s and 30 s per analysis  | ``test_time_limit_grows_with_the_analyses`` and                                              |
|       |          | review case 900 s) could fire on a sound run on a loaded 2-core machine.       | in the deck, pin access 60 s and 10 s per signal pin, OpenROAD and KLayout 300 | ``test_run_deck_time_out_names_its_limit_and_log`` in ``tests/test_spice.py``,               |
|       |          |                                                                                | s and 5 s per instance, Icarus 60 s and 50 ms per vector. A review case keeps  | ``test_time_limit_grows_with_the_pins`` and ``test_openroad_time_out_fails`` in              |
|       |          |                                                                                | a fixed 900 s, ten times its slowest run. Each names its limit, how it was     | ``tests/test_access.py``, ``test_time_limit_grows_with_the_instances`` and                   |
|       |          |                                                                                | reckoned and its log when it fires.                                            | ``test_tool_run_past_its_limit_fails_naming_the_limit_and_log`` in                           |
|       |          |                                                                                |                                                                                | ``tests/test_block_flow.py``, ``test_time_limit_grows_with_the_vectors`` and                 |
|       |          |                                                                                |                                                                                | ``test_time_out_names_the_tool_its_limit_and_log`` in ``tests/test_block_sim.py``, and       |
|       |          |                                                                                |                                                                                | ``test_a_case_past_its_limit_is_stopped`` in ``tests/test_review_cases.py``.                 |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-5 | moderate | Found while building the fix for P4-2: signoff's arcs check simulates a        | None in the design: the index stays as OpenSTA and the kit read it. The eight  | ``test_drive_tables_match_at_the_external_load`` and ``test_enable_delay_needs_held_output`` |
|       |          | three-state output's table with its index as the external load, so with the    | einvp_1 Z delay and slew items stand in signoff/pending as tool: rows, and the | in ``tests/test_char_compare.py``, ``test_path_delay_matches_ngspice`` in                    |
|       |          | index holding Z's own 3.107 fF it reads einvp_1's A to Z fall as 156.9 ps      | hand benches of every einvp_1 Z table at the index less Z's capacitance, with  | ``tests/test_paths.py``, and the two calm:arcs rows printed at the end of every CI run.      |
|       |          | against the table's 127.6 ps at index 8.587 fF.                                | the whole-path test, stand in.                                                 |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

A fresh review of the change, which saw only the issue, the plan and the change, raised four
more cases. Each is a review case that CI runs. R21-F2 to R21-F4 are fixed, and R21-F1 is a
listed miss with its pending row.

+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID     | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+========+==========+================================================================================+================================================================================+==============================================================================================+
| R21-F1 | serious  | One enabled einvp_1 and seven disabled ones on one net with 10 fF, alu8_sel's  | None in this change. A disabled einvp_1's A device sits next to Z, so the load | Review case ``review21/einvp_bus``, a listed miss.                                           |
|        |          | bus form: OpenSTA reads 240.6 and 809.8 ps where ngspice gives 268.8 and 571.6 | it adds by the enabled driver's 50 % point depends on its A level and on the   |                                                                                              |
|        |          | ps with the disabled drivers' A low (-10.5 %, +41.7 %), and is off by +32.3 %  | edge, which no single Liberty pin capacitance can say. The lever is the stack  |                                                                                              |
|        |          | and -2.4 % with A high. With the disabled drivers replaced by 3.107 fF         | order, enable devices next to Z, in the denser rows redraw of einvp_1. The row |                                                                                              |
|        |          | capacitors ngspice agrees with OpenSTA, so the tables are right and the pin    | gap:paths:einvp_bus stands until then.                                         |                                                                                              |
|        |          | capacitance is not.                                                            |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-F2 | moderate | A lone einvp_1 toggling into 10 fF draws 40.44 fJ per cycle in ngspice, and    | The internal energy of an edge that drives a three-state output high has the   | Review case ``review21/einvp_power``,                                                        |
|        |          | OpenSTA's report_power gave 51.39 fJ (+27.1 %), because its switching power    | pin's C VDD^2 taken off as well as the load's, so OpenSTA gives 41.78 fJ (+3.3 | ``test_edge_figures_take_off_a_three_state_pin_on_a_rise_only`` in ``tests/test_char.py``    |
|        |          | counts Z's 3.107 fF pin and the Z internal_power tables still held that        | %). The rise energies fall below zero, and signoff's arcs, which takes off     | and ``test_enable_and_disable_energy_match_liberty`` in ``tests/test_char_compare.py``.      |
|        |          | diffusion's energy.                                                            | only the index's C VDD^2 at the index as external load, fails einvp_1's        |                                                                                              |
|        |          |                                                                                | energy/Z item, a third tool: row.                                              |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-F3 | moderate | The characterisation guide had no whole-path figures, no per-stage figures and | The section is written, naming the run of tests/test_paths.py that made its    | Review case ``review21/whole_paths_doc``.                                                    |
|        |          | no effective capacitance of a transmission-gate input, although P4-3 names its | figures.                                                                       |                                                                                              |
|        |          | Whole paths section.                                                           |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R21-F4 | minor    | The README's times table still gave 788 unit tests, 22 review cases run one    | The table gives the stage times of the clean-clone runs of this change on 8    | Review case ``review21/readme_times``.                                                       |
|        |          | after another and eight planted faults, had no user sequence row, and named    | and 2 cores, with the counts of those runs.                                    |                                                                                              |
|        |          | the runs of commit 3a604e9.                                                    |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

Review of the shared-diffusion change
-------------------------------------

The change that redraws mux2_1 and einvp_1 with shared diffusion departs from revision 2 in
three places. The row planner keeps each cell's channel tracks at the template's 0.34 um pitch
but adds tracks where the cell's diffusion leaves room in its bands, so a cell's channel can be
taller than the template's three contact tracks. The router routes every channel first in li1
and poly alone and takes met1 jumpers only where that fails. A port never takes a jumper, which
cost mux2_1 the tenth site of its goal. These cases were found while the change was built.

+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID     | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+========+==========+================================================================================+================================================================================+==============================================================================================+
| I16-1  | moderate | mux2_1's S and S_B must cross between the two transmission gates, because the  | None in this change. mux2_1 keeps its two met1 jumpers, on the internal nets M | ``test_mux2_1_takes_met1_only_where_the_router_finds_no_way_without_it``,                    |
|        |          | first gate takes S_B below and S above and the second the reverse, and M's     | and S_B, and the row ``gap:mux2_1:jumpers`` gives the figure. The router now   | ``test_einvp_1_routes_in_every_order`` and                                                   |
|        |          | strap runs between the gates from one row to the other. The router finds no    | routes every channel first without met1 and falls back to jumpers only where   | ``test_cheap_met1_is_not_taken_where_the_channel_routes_without_it`` in                      |
|        |          | routing of the built order in li1 and poly alone, even with room for a poly    | that fails, and einvp_1 allows none, so its build fails if its channel ever    | ``tests/test_router.py``.                                                                    |
|        |          | contact on M's strap.                                                          | needs met1.                                                                    |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-2  | serious  | In 10 sites the router's only routing of mux2_1 put a vertical met1 jumper on  | A port never takes a jumper. mux2_1 is drawn in 11 sites with jumpers on M and | ``test_a_port_never_takes_a_jumper`` and ``test_mux2_1_routes_in_10_sites`` (a listed miss)  |
|        |          | the pin A0, which the LEF gives as pin shape. In alu8_sel the block router put | S_B only, and alu8_sel passes ``routed``. The 10-site drawing is a listed      | in ``tests/test_router.py``, and the block stage and signoff run of CI.                      |
|        |          | its own li1-to-met1 vias on that pin 5 to 50 nm off the jumper's mcon, and     | miss, and ``gap:mux2_1:area`` gives the 11 sites.                              |                                                                                              |
|        |          | signoff's ``routed`` check failed on KLayout's ct.1 at three places (``calm    |                                                                                |                                                                                              |
|        |          | block alu8_sel`` on commit 39818a2).                                           |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-3  | minor    | Of mux2_1's four column orders, only select-right-0 routes with via room on    | None in this change. The built order routes with via room, and ``calm build``  | ``test_mux2_1_routes_in_every_order`` and ``test_every_port_keeps_via_room`` (listed         |
|        |          | every port in 11 sites. select-left-0 leaves A1 and M clashing, and            | refuses an order that does not. The other orders are listed misses.            | misses), row ``gap:router:mux2_1_orders``.                                                   |
|        |          | select-left-1 and select-right-1 keep no via room for a port.                  |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-4  | moderate | einvp_1's stack pull-downs are 0.65 um wide and its enable pull-down 0.42 um,  | The planner steps a contacted region poly.7 past the wider gate, widens the    | ``test_step_keeps_poly_7_and_poly_4`` (both orders),                                         |
|        |          | so a planner that keeps one width per island draws two islands and 6 sites.    | region to poly.7 + poly.4, fills the narrower width with contacts, and refuses | ``test_step_widens_the_contacted_region``,                                                   |
|        |          | One island needs the diffusion to step inside the VGND region they share, and  | a width change across a series node. einvp_1 is one island in 5 sites and      | ``test_row_refuses_mixed_widths_across_a_series_node`` and                                   |
|        |          | a step too near either gate breaks poly.7 or poly.4.                           | passes ``calm check``.                                                         | ``test_row_takes_mixed_widths_across_a_contact`` in ``tests/test_router.py``.                |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-5  | moderate | ``rows.diffusion`` summed the two rectangles of a stepped region, so einvp_1's | The region's area and outline are taken once and split in half between its two | ``test_diffusion_matches_magic_extraction`` in ``tests/test_router.py`` and                  |
|        |          | shared VGND region gave XEN an AS of 0.15685 um2 where ``signoff extract``     | devices, as Magic splits them.                                                 | ``test_extracted_diffusion_is_the_generators_own`` in ``tests/test_cell_figures.py``.        |
|        |          | gives 0.10435 um2. The leakage study annotates every candidate with these      |                                                                                |                                                                                              |
|        |          | figures.                                                                       |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-6  | minor    | The channel's three contact tracks leave mux2_1 no room to cross its selects,  | The planner adds tracks at the 0.34 um pitch where the cell's diffusion leaves | ``test_tracks_take_the_room_the_diffusion_leaves`` and                                       |
|        |          | yet its 0.42 um pull-downs leave 0.67 um of the N band unused above their      | room: below the channel with poly contacts where licon.14 holds and with wires | ``test_tracks_stop_just_past_each_limit`` in ``tests/test_router.py``, and ``calm check`` of |
|        |          | diffusion.                                                                     | only where poly.4 holds, above it with wires only, because psdm covers it. The | both redrawn cells.                                                                          |
|        |          |                                                                                | template itself is unchanged.                                                  |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-7  | minor    | The shared regions are rail regions, which switch no charge, so the redraw     | None in this change. The rise is set by the sizing, which the issue keeps. The | The runs in ``doc/cell_figures.rst`` (``python -m calm.cells.figures``), whose interpolation |
|        |          | does not lower the data-arc delays at 0.1 ns and 10 fF: einvp_1's A to Z rise  | rows ``gap:mux2_1:rise_delay`` and ``gap:einvp_1:rise_delay`` give the         | ``tests/test_cell_figures.py`` checks by hand.                                               |
|        |          | is 329.2 ps against 329.0 ps before, and mux2_1's A0 to X rise 317.2 ps        | figures.                                                                       |                                                                                              |
|        |          | against 310.6 ps, because M's region keeps room for a poly contact beside each |                                                                                |                                                                                              |
|        |          | gate.                                                                          |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-8  | minor    | Putting einvp_1's enable devices next to Z, the lever that                     | The stack keeps A next to Z, as the leakage study chose, and the bus stays a   | ``calm/data/leakage_einvp_1.csv`` from ``make leakage-study``, row ``gap:paths:einvp_bus``.  |
|        |          | ``gap:paths:einvp_bus`` named for the bus, raises the worst-state leakage at   | listed miss.                                                                   |                                                                                              |
|        |          | 25 C from 0.203 to 0.607 pW and the A fall delay from 164.5 to 215.5 ps at the |                                                                                |                                                                                              |
|        |          | same sizing.                                                                   |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| I16-9  | moderate | The planted A0 and A1 exchange (fault ``mux2_1_swap``) draws the               | ``calm build`` draws mux2_1's built order, or else the first of its other      | ``test_mux_draws_the_first_order_that_routes`` and                                           |
|        |          | transmission-gate pair as the mirror of the built one, which keeps no via room | orders that routes with via room, the mirror first, and fails with the built   | ``test_mux_raises_the_built_orders_refusal`` in ``tests/test_router.py``, and the            |
|        |          | in ``select-right-0``. Its build failed, so the faults check gave an error,    | order's refusal where none does. The exchanged cell is drawn in                | ``mux2_1_swap`` entry of signoff's faults check.                                             |
|        |          | not a catch.                                                                   | ``select-right-1`` and logic catches it.                                       |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

A fresh review of the change, which saw only the issue, the plan and the change, raised five
more cases. Each is a review case that CI runs. R16-F1 to R16-F3 and R16-F5 are fixed, and
R16-F4 is a listed miss with its pending row.

+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID     | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+========+==========+================================================================================+================================================================================+==============================================================================================+
| R16-F1 | moderate | einvp_1 at its committed sizing with the enable devices next to Z, the study's | The island keeps li room beside TE_B when the split gate sits next to Z, and   | Review case ``review16/einvp_enable_order``.                                                 |
|        |          | other stack order, no longer drew: the one island's channel left TE_B clashing | that order draws in 5 sites and passes ``calm check``.                         |                                                                                              |
|        |          | without met1, which einvp_1 may not use, where the two-island cell before the  |                                                                                |                                                                                              |
|        |          | redraw drew in 6 sites.                                                        |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R16-F2 | moderate | einvp_1 at the study's neighbouring sizing XAP 1.0/0.30 um found no routing    | ``calm build`` tries the one island in both directions and then the stack and  | Review case ``review16/einvp_sizing_draws``, and ``test_einvp_1_routes_in_every_order`` over |
|        |          | without met1 in one island, in either direction or with any room, so ``calm    | the enable inverter apart, each with li room, and draws the first that routes  | the four orders.                                                                             |
|        |          | build`` refused a sizing that the study ranks.                                 | without met1. That sizing draws apart in 6 sites. The study still annotates    |                                                                                              |
|        |          |                                                                                | every candidate with the one island's diffusion, so a candidate that draws     |                                                                                              |
|        |          |                                                                                | only apart carries figures of a drawing it does not get. The chosen sizing     |                                                                                              |
|        |          |                                                                                | draws as one island.                                                           |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R16-F3 | minor    | The cell page and ``gap:mux2_1:jumpers`` gave as the jumpers' reason that no   | Both now give the reason the built cell has: S and S_B cross on either side of | Review case ``review16/jumper_reason``.                                                      |
|        |          | poly contact fits inside the pair's island at the minimum gate pitch, but the  | M's strap and find no free track even with room for a poly contact on it.      |                                                                                              |
|        |          | built pair keeps pad room at M, 960 nm of gate pitch against the 530 nm        |                                                                                |                                                                                              |
|        |          | minimum, and a poly contact fits there.                                        |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R16-F4 | moderate | At a sizing where einvp_1 does not route as one island, XAP 1.0/0.30 um,       | None in this change. The study would have to route every candidate to learn    | Review case ``review16/study_diffusion_apart``, a listed miss.                               |
|        |          | ``calm build`` draws the stack and the enable inverter apart, but the leakage  | the order it draws in. The chosen sizings draw in the built orders, so the     |                                                                                              |
|        |          | study still gives that candidate the one island's shared rail regions, up to   | study's own choice rests on the right figures. The row                         |                                                                                              |
|        |          | 47.6 % off ``signoff extract`` per terminal (XEP source perimeter 1.325 um in  | ``gap:study:drawn_diffusion`` holds it open.                                   |                                                                                              |
|        |          | the study, 2.53 um extracted), so its 125 C figures are optimistic.            |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| R16-F5 | moderate | ``test_extracted_diffusion_is_the_generators_own[einvp_1]`` read the built     | einvp, like mux, names its built order as ``ORDER``, and the test and the      | Review case ``review16/built_order_diffusion`` and the test itself in                        |
|        |          | order from ``einvp.build``'s default, which the fallback made None, and failed | leakage study take it from there.                                              | ``tests/test_cell_figures.py``.                                                              |
|        |          | with a CellError before comparing anything.                                    |                                                                                |                                                                                              |
+--------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
