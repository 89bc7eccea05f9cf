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
|       |          |                                                                                |                                                                                | ``tests/cases/spice/lone_nfet_off.spice``.                                                   |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-2  | serious  | Once gmin is fixed, the off hvt pull-up dominates (2.26 pA against 0.04 pA for | The topology and sizing of every mux and tri-state cell, pull-up length        | Not built yet (``plan:study:leakage`` and the ``calm:spec:*`` rows).                         |
|       |          | the nfet at L = 0.15 um), so the pull-down length alone does not set a cell's  | included, come from a whole-cell schematic leakage study against the kit cell  |                                                                                              |
|       |          | leakage.                                                                       | before drawing.                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-3  | serious  | A transmission gate feeds part of its leakage from its input sources (14.1 pW  | Leakage is reported as supply and as total, and the comparison with the kit    | Not built yet (``plan:char:tt``, which brings ``calm leak``).                                |
|       |          | from the supplies against 27.1 pW in all), so a supply-only figure flatters    | uses total.                                                                    |                                                                                              |
|       |          | the cell.                                                                      |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-4  | serious  | ``calm build`` and ``calm char`` wrote into the committed folders, so the      | Builds write under ``build/`` (``build/gds`` and                               | signoff's rebuilt check compares the two in every CI run of ``signoff run                    |
|       |          | rebuilt check would compare a file with itself.                                | ``build/views/{lef,verilog,cdl}``), and ``make views`` copies the views into   | signoff/calm.toml`` and passes. The Verilog written after characterisation is not built yet  |
|       |          |                                                                                | ``lef/``, ``verilog/`` and ``cdl/``. Verilog is written after                  | (``plan:char:tt``), so the current Verilog is a functional model without a specify block.    |
|       |          |                                                                                | characterisation.                                                              |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-5  | serious  | mux2_1's split transmission-gate gates form a cycle in the vertical constraint | The router breaks cycles with doglegs at free columns and poly crossings under | Not built yet (``plan:router``).                                                             |
|       |          | graph in every column order, so a router without doglegs fails on every        | li1, with an in-cell met1 jumper under LEF OBS as the last resort.             |                                                                                              |
|       |          | transmission gate.                                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-6  | serious  | The channel of revision 1 could not hold a poly contact on each of three       | The channel is 1.275 um (y = 1.175 to 2.45 um) and holds three contact tracks. | ``test_channel_height``, ``test_contact_tracks`` and ``test_psdm_clears_top_track`` in       |
|       |          | tracks. licon.14 below and licon.9 with psd.5a above left 0.785 um, where      |                                                                                | ``tests/test_template.py``. ``test_contacts_on_all_three_tracks_pass_drc`` draws             |
|       |          | three contacts need 0.85 um.                                                   |                                                                                | ``tests/cases/channel_tracks`` and runs signoff's drc on it (Magic full and KLayout), which  |
|       |          |                                                                                |                                                                                | passes.                                                                                      |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-7  | serious  | met1 follow-pins alone leave every second VPWR rail in its own piece, because  | met4 and met5 straps with supply pins join the rails.                          | Not built yet (``plan:block:alu8_sel``).                                                     |
|       |          | flipped rows share rails in pairs, so a block of more than two rows fails LVS. |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-8  | serious  | The leakage half of the hvt planted fault could never run, because ``signoff   | A second fault entry with ``fails = "arcs"`` runs on signoff's own extraction. | Not built yet (``plan:fault:mux2_1_hvt_lvs`` and ``plan:fault:mux2_1_hvt_arcs``).            |
|       |          | extract`` refuses a cell that fails LVS and ``calm leak`` then has no netlist. | The swapped pull-up is one that is off in the cell's highest-leakage state.    |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-9  | serious  | One ngspice start per grid point costs about 10 s of model loading, which puts | One ngspice run per cell, arc and side state steps through the grid points     | Not built yet (``plan:char:tt``). The stage's wall time on 2 and 8 cores is to be recorded   |
|       |          | 4,361 transients at 92 minutes on 8 cores.                                     | with ``alter``. The stage must fit 15 minutes on 2 cores.                      | with it.                                                                                     |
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
| DR-13 | moderate | An enable arc measured from a floating output starts past 50 % (einvp_1 with   | The output is held at the opposite rail until the enable edge.                 | Not built yet (``plan:char:tt``).                                                            |
|       |          | TE = 0 floats at 1.43 V or 0.43 V), so its delay reads near zero.              |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-14 | moderate | Disabled-state leakage with Z floating reads 0.17 pW against 2.80 pW with Z    | Each disabled state is simulated with Z at 0 V and at VDD, and the larger      | Not built yet (``plan:char:tt`` and ``plan:cell:einvp_1``).                                  |
|       |          | held at 0 V (einvp_1, TE = 0, A = 1), and signoff skips states whose output is | figure is written.                                                             |                                                                                              |
|       |          | z.                                                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-15 | moderate | signoff does not simulate disable arcs or three-state pin capacitance again,   | The disable delay is defined against a stated pull resistor. The project       | Not built yet (``plan:char:tt``, ``calm:arcs``).                                             |
|       |          | so nothing would check them.                                                   | checks it and the capacitance at one point against a second simulation or a    |                                                                                              |
|       |          |                                                                                | calculation.                                                                   |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-16 | moderate | Committed ff, ss and 125 C Liberty that CI does not rebuild would fail the     | Only the tt Liberty is rebuilt in CI. The other corners are committed with     | Not built yet (``plan:char:corners``).                                                       |
|       |          | rebuilt check, or add 45 minutes to CI.                                        | their run and checked by their own configuration outside CI.                   |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-17 | moderate | The block comparison read the kit's Liberty (7.17 pW for mux2_1's worst state  | Both sides of the comparison use Liberty from ``calm char`` on netlists from   | Not built yet (``plan:block:kit_comparison``).                                               |
|       |          | against 12.4 pW from the project's bench), so it compared two                  | ``signoff extract``.                                                           |                                                                                              |
|       |          | characterisations.                                                             |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-18 | minor    | Release 1 decoded active-low enables, but einvp_1's TE is active high, so      | Enable polarity follows the driver of each release, and the Icarus check stops | Not built yet (``plan:block:alu8_sel``).                                                     |
|       |          | seven drivers fight on each bit and Icarus shows x on R.                       | on any x.                                                                      |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-19 | minor    | A tap distance of 15 um less the widest cell's reach came to about 8 um,       | The distance is derived from the latch-up grow chain and the tapcell pattern,  | ``test_latchup_reach`` in ``tests/test_rules.py`` reads the 15.0 um reach from the grow      |
|       |          | several times more taps than needed once the tapcell row pattern is counted.   | and shown clean on the routed block.                                           | chain. The tap distance on the routed block is not built yet (``plan:block:tap_distance``).  |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| DR-20 | serious  | Found after the review. Release 1 has no fill cell, so placed rows keep gaps,  | The tap cell is one site wide and fills row gaps in release 1. fill_1 and      | The tap cell is drawn 0.46 um wide and passes signoff's drc and abutment. Filling rows with  |
|       |          | and two n-wells 0.46 um apart break nwell.2a.                                  | fill_2 take over in release 2.                                                 | it belongs to the block, which is not built yet (``plan:block:alu8_sel``).                   |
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
|       |          | from y = 2.00 um passed ``signoff run tests/cases/channel_tracks/case.toml     | ``calm.devices.check_poly_contact`` and ``calm.checks.psdm_clearance``, which  | ``tests/test_devices.py``. The pending row ``gap:drc:licon.9`` stays open, because signoff's |
|       |          | --only drc`` in Magic and KLayout.                                             | ``calm build`` runs against each cell's own psdm and its neighbours', refuse a | drc cannot judge this rule.                                                                  |
|       |          |                                                                                | poly contact within licon.9 of psdm.                                           |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| SR-2  | serious  | A fixed 0.46 um gate pitch cannot hold a 0.50 um pull-up, because a contact    | ``calm.devices.fet`` spaces each gate column from the neighbouring gate        | ``test_two_finger_pull_up_shares_contact`` and ``test_fet_span_matches_drawing`` in          |
|       |          | between two gates needs a pitch of at least L + 0.17 + 2 x 0.055 um.           | lengths and licon.1, licon.11, or poly.2 where no contact lies between. Only   | ``tests/test_devices.py``, and the channel-track case's 0.50 um pull-up, which passes        |
|       |          |                                                                                | the cell width is rounded to whole sites (``calm.cells.place``).               | signoff's drc and lvs. The leakage study that takes its diffusion areas from                 |
|       |          |                                                                                |                                                                                | ``calm.devices.fet_span`` is not built yet (``plan:study:leakage``).                         |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| SR-3  | serious  | Total leakage counted from VPWR and the input sources misses the current that  | Total leakage includes the power delivered by the source holding a disabled    | Not built yet (``plan:study:total_leakage_disabled``).                                       |
|       |          | the source holding a disabled output feeds through the off stack.              | output, for the CALM and the kit cells, at the worse of Z low and Z high.      |                                                                                              |
|       |          | ``tests/cases/leakage/kit_einvp_disabled.spice`` gives 0.076 pW from VPWR and  |                                                                                |                                                                                              |
|       |          | 0.217 pW from the source holding Z.                                            |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+

The cases of the second review of the plan were found by reading. Where a failing case names a
run, that run is the one that showed it.

Review of the first change
--------------------------

The change that built the template, the rule table, the primitives and the first three cells
had its own design review, which read only the issue, the architecture and the change, and
looked for faults that a failing case can show. Its cases are kept under
``tests/cases/review/``, each with a ``run.sh`` that you run from the project root. The same
review found these to hold: rows of all three cells in every flip pass signoff's
drc, conb_1 settles to HI = 1 and LO = 0 from the wrong state at tt 25 C and ss 100 C, and the
tap implants meet their neighbours at exactly psdm.1, nsdm.1 and diff/tap.3.

+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| ID    | Severity | Failing case                                                                   | Fix (or reason for none)                                                       | Test or run that covers it                                                                   |
+=======+==========+================================================================================+================================================================================+==============================================================================================+
| RV-1  | minor    | A schematic whose pull-up is ``pfet_01v8`` was drawn as an hvt device, because | The schematic reader accepts only ``nfet_01v8`` and ``pfet_01v8_hvt``, the     | ``test_refuses_a_plain_pull_up`` in ``tests/test_schematic.py``.                             |
|       |          | every P band gets hvtp, and only lvs noticed                                   | library's two devices.                                                         |                                                                                              |
|       |          | (``tests/cases/review/plain_pfet/run.sh``).                                    |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-2  | minor    | The model bin check took bins as half open, where ngspice takes them as closed | Bins are closed with the lower bin winning (``calm.models.bin_of``), schematic | ``test_edge_length_takes_the_lower_bin``, ``test_edge_width_takes_the_lower_bin`` in         |
|       |          | and evaluates an edge size in the lower bin                                    | sizes must lie on the 5 nm grid, and the pull-down page says which bin         | ``tests/test_models.py`` and ``test_refuses_sizes_off_the_drawing_grid`` in                  |
|       |          | (``tests/cases/review/bin_edge/run.sh``). The pull-down length 0.18 um is such | evaluates 0.18 um.                                                             | ``tests/test_schematic.py``.                                                                 |
|       |          | an edge.                                                                       |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-3  | minor    | ``calm check`` run outside the project root failed lvs, because signoff found  | ``calm check`` runs signoff from the project root and writes build paths that  | ``test_cli_check_runs_signoff_from_the_project_root`` in ``tests/test_cells.py``, and the    |
|       |          | no schematic (``tests/cases/review/outside_root/run.sh``).                     | resolve from there.                                                            | case script, which now ends in ``SIGNOFF PARTIAL``.                                          |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-4  | minor    | The primitive's own check passed a track 0 contact 80 nm from the cell edge,   | ``poly_contact`` takes the cell's edges, and ``check_poly_contact`` measures   | ``test_track_zero_contact_keeps_off_a_neighbouring_tap`` in ``tests/test_devices.py`` (85 nm |
|       |          | 103 nm from a neighbouring tap's psdm, and only the build-time check refused   | licon.9 to a tap's psdm past either edge.                                      | refused, 90 nm kept, both edges).                                                            |
|       |          | it (``tests/cases/review/edge_contact/run.sh``).                               |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
| RV-5  | minor    | Found by reading: the build-time psdm check placed neighbours unmirrored and   | Neighbours are placed plain and mirrored, beside, above, below and diagonally. | ``test_mirrored_neighbour_is_placed_too`` in ``tests/test_checks.py``.                       |
|       |          | only beside or above the cell, which holds only while psdm spans the full cell |                                                                                |                                                                                              |
|       |          | width.                                                                         |                                                                                |                                                                                              |
+-------+----------+--------------------------------------------------------------------------------+--------------------------------------------------------------------------------+----------------------------------------------------------------------------------------------+
