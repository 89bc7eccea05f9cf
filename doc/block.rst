Proving block
=============

``alu8_sel`` is the result stage of the 8-bit ALU in the low-power thesis (section IV.B,
Table 1). It proves that the release 1 cells place, route and pass DRC and LVS in a real
block. The eight results other than the shift are computed upstream, and the stage picks one
of them, or B shifted right, onto the result bus R.

======  =========  =====  =====================================================
Port    Direction  Width  Meaning
======  =========  =====  =====================================================
OP      input      3      operation select, as in Table 1
SUM     input      8      A + B, selected by OP = 000
DIFF    input      8      A - B, selected by OP = 001
AND     input      8      A and B, selected by OP = 010
OR      input      8      A or B, selected by OP = 011
NOR     input      8      A nor B, selected by OP = 101
XOR     input      8      A xor B, selected by OP = 110
LT      input      8      A < B, selected by OP = 111
A       input      3      shift amount for OP = 100
B       input      8      operand shifted right by A, with zeros in, for OP = 100
R       output     8      result, from the tri-state bus
======  =========  =====  =====================================================

Structure
---------

The structural Verilog ``flow/alu8_sel.v`` is written by ``python -m calm.block.netlist``
(``make block-netlist``), and signoff's ``rebuilt`` check compares it with a fresh generation
on every run.

===============  =====  ==============================================================
Part             Cells  Made of
===============  =====  ==============================================================
Shifter          24     three levels of mux2_1 on A[0], A[1] and A[2]
Enable decoder   13     mux2_1 on OP with inputs tied to conb_1, one enable per opcode
Bus drivers      128    inv_1 followed by einvp_1, eight per source, active-high TE
Tie cells        2      conb_1, one for the decoder and one for the shifter's zeros
===============  =====  ==============================================================

Each bit of R is driven by eight einvp_1 outputs, of which the decoder enables exactly one for
any OP, once conb_1 has settled after power-up. The tap cell is placed by OpenROAD, as a tap
and in every row gap, so every row cell of the library is in the block.

Running it
----------

You run the whole block with::

    calm block alu8_sel

It does the following, in order, and stops at the first step that fails:

#. It writes the netlist to ``build/block/alu8_sel/alu8_sel.v``.
#. It runs the Icarus Verilog testbench ``flow/alu8_sel_tb.v`` on that netlist, the committed
   cell models and the behavioural model ``flow/alu8_sel_model.v``. Every opcode gets 256
   operand sets from the fixed seed 7, each held for 10 ns. The run stops at the first
   mismatch, or at any x or z on R, and prints the opcode, the operands and both results.
   Any iverilog warning fails the check too, because an undeclared net is a warning.
#. It makes the platform under ``build/block/alu8_sel/platform/`` from the kit's sky130hd
   technology LEF, the sky130hd platform's track and RC scripts and its KLayout technology.
#. It runs ``flow/alu8_sel.tcl`` in OpenROAD, as described below.
#. It checks that the detailed router left no violation and that the supply pins lie on met5
   alone.
#. It reads the report of OpenROAD's ``check_antennas`` and fails on any violation that
   ``signoff/pending`` does not list (see Antennas below).
#. It checks that the tap pattern keeps every point within the latch-up reach.
#. It merges the cells' GDS into ``final.gds`` with ``flow/merge.py`` in KLayout, and fails
   on a missing input or on any warning from KLayout, which drops an unknown via and goes on.
#. It runs ``signoff run signoff/calm.toml --only routed`` from the project root, pointed at the
   block it has just routed.

OpenROAD runs on ``CALM_JOBS`` threads, or on the cores the process may use.
``--sim-only`` stops after the Icarus check, ``--netlist FILE`` checks another netlist, and
``--no-signoff`` stops after the merge. CI runs the flow with ``--no-signoff``, because the
whole signoff run that follows judges ``routed`` too.

OpenROAD flow
-------------

==================  ==========================================================================
Step                Setting
==================  ==========================================================================
Technology          the kit's ``sky130_fd_sc_hd__nom.tlef``, then the calm12t site and cell LEFs
Floorplan           calm12t rows at 50 % utilisation, aspect ratio 1, 6.12 um core margin
Tracks and RC       the sky130hd platform's ``make_tracks.tcl`` and ``setRC.tcl``
Taps                ``tapcell`` at 14.72 um, derived in the cell template's Taps section
Power grid          met1 follow-pins 0.48 um wide, met4 straps 1.6 um at 27.14 um pitch, met5
                    straps 1.6 um at 27.2 um pitch, vias met1 to met4 and met4 to met5, supply
                    pins on met5
Pins                met3 on the sides, met2 on the top and bottom
Placement           global placement at density 0.6, detailed placement
Fill                ``filler_placement`` with the one-site tap cell
Routing             global and detailed routing on met1 to met5
Antennas            ``check_antennas -verbose`` on the routed wires, with the ratios of the
                    kit's technology LEF and the antenna areas of the cell LEFs
==================  ==========================================================================

The power grid follows the sky130hd platform's. The straps matter, because flipped rows share
their rails in pairs, so the follow-pins alone leave every second pair of rails in a piece of
its own. Release 1 has no fill cell, and two n-wells 0.46 um apart break nwell.2a, so the
one-site tap cell fills every gap. From release 2, fill_1 and fill_2 take that over.

Note that signoff's LVS joins pins of one name, so a grid with a supply pin on every met1 rail
passes it even without straps. The flow therefore refuses a supply pin on any layer but met5.

Antennas
--------

The cell LEFs give every signal input the gate area its wiring reaches, and every pin that
reaches diffusion that area too, so ``check_antennas`` sees each gate that a net reaches and the
diffusion that protects it. Nets that reach only diffusion, such as those into mux2_1's A0 and
A1, have no gate to protect. ``calm block`` reads the verbose report and fails when:

- a line of the report cannot be read, or a ratio and its violation mark disagree,
- the report leaves out a net of the DEF that carries wires or two connections, or a net's
  gate pins differ from those that the DEF and the cell LEFs give,
- a cell LEF has a signal input with no antenna area, or no cell LEF gives a gate area at all,
- the violation count in the OpenROAD log differs from the report's,
- a net violates a rule and ``signoff/pending`` has no ``gap:antenna:NET`` row for it,
- a net's worst entry now lies on another layer, against another limit or past the ratio that
  its row gives,
- a ``gap:antenna:NET`` row names a net that no longer violates, or gives no figures.

The library has no diode cell yet, so a violation that needs one cannot be repaired. You list it
in ``signoff/pending`` with the net's worst entry, in this form::

    gap:antenna:R[3]  met3 side area ratio 525.51 against 400.00, which needs a diode

Results
-------

=================================  =========================================================
Figure                             Value
=================================  =========================================================
Die                                71.2 um x 71.2 um, core 58.4 um x 53.0 um, 13 rows
Cells from the netlist             167 (37 mux2_1, 64 inv_1, 64 einvp_1, 2 conb_1)
Taps placed by ``tapcell``         22
Tap cells placed as fill           704
Detailed router violations         55, 18, 17, then 0 over four passes
Antenna violations                 none on 182 nets with 229 gate pins; nearest its limit is
                                   the met3 side area ratio of inv_sum2/A, 180.76 against 400
signoff ``routed``                 PASS: 966 devices match, Magic and KLayout DRC clean
Block stage wall time              16 s on 8 cores (OpenROAD 13 s, merge 3 s)
=================================  =========================================================

These figures come from the block stage of the run of ``.ci/run`` on a clean clone of commit
e08da00 on 8 cores, on the cells redrawn with shared diffusion, and from the OpenROAD log and
signoff's ``routed`` report of ``calm block alu8_sel`` on the same layout. The antenna row comes
from the block stage of the run of ``.ci/run`` on a clean clone of commit e08da00 on 8 cores. The block's timing
and density are not checked, and the comparison with the same netlist on the kit's
cells is not built yet (``plan:block:kit_comparison``).

Planted faults
--------------

=========================  ============================================  ==============================
Fault                      Plants                                        Caught by
=========================  ============================================  ==============================
``alu8_sel_opcode``        the AND and OR drivers' enables exchanged     the Icarus check
``alu8_sel_rail_vias``     no vias from the met1 rails to met4           ``routed`` (LVS)
``alu8_sel_no_fill``       row gaps left unfilled                        ``routed`` (DRC and LVS)
``alu8_sel_tap_distance``  a tap distance one site past the derived one  ``calm block``'s tap measure
``alu8_sel_antenna``       inv_1's gate area a thousand times too small  ``calm block``'s antenna check
=========================  ============================================  ==============================

Each is a patch under ``tests/faults/`` that signoff applies to a copy of the project.
