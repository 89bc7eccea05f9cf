Cell layouts
============

Every logic cell is drawn by one row planner (``calm/cells/rows.py``) on the 12-track template
(``doc/template.rst``). The planner places the N devices along VGND and the P devices along
VPWR, in islands of diffusion that run left to right in matched columns, and routes the channel
between the two rows in li1 and poly.

Rows
----

Each island is a chain of devices in which neighbours that meet on one net share a contacted
region, so a rail contact serves the device on each side of it. Two devices in series share an
uncontacted region. A column carries one gate net from the N row to the P row, or a split gate
where a transmission gate has its N and P gates on opposite selects. Where a contacted region
joins devices of two widths, the wider diffusion runs poly.7 past its gate and stops poly.4
short of the other gate, and the region's contacts fill the narrower width.

Gates sit at the rule minimum: licon.11 from a contact on each side and poly.2 apart over a
series node. A cell may ask for more room at a named contact whose net crosses the channel in
li1 (``li``: one li.3 space for a gate contact beside it) or for a poly contact on the strap as
well (``pad``). The table gives the rooms that the release 1 cells take.

=======  =====  =======================================================  ==================================
Cell     Sites  Islands, left to right                                   Rooms
=======  =====  =======================================================  ==================================
inv_1    3      Y, A, rail (drawn by ``calm/cells/inv.py``)              none
mux2_1   11     A0 S_B/S M S/S_B A1; S_B S VGND; M_B M VGND M_B X        ``li`` at A0, A1 and X, ``pad`` at M
einvp_1  5      Z A (series) TE/TE_B VGND TE TE_B                        ``li`` at Z and over the series node
=======  =====  =======================================================  ==================================

Channel
-------

The channel holds the template's three poly contact tracks. The planner adds tracks at the same
0.34 um pitch where the cell's diffusion leaves room. Below the channel a track takes poly
contacts when it keeps licon.14 from the tallest N diffusion of the cell, and carries wires only
when its poly keeps only poly.4. Above the channel a track lies in psdm, so it carries wires
only. mux2_1, with 0.42 um pull-downs, gets four contact tracks and one wire track, and einvp_1,
with its 0.65 um stack, three contact tracks and two wire tracks.

The router first looks for a routing in li1 and poly alone. Only where it finds none does it
route the channel again with met1 jumpers, for the cells that allow them. einvp_1 allows none, so
``calm build`` fails if its channel ever needs met1.

mux2_1
------

The transmission-gate pair, the select inverter and the two buffer stages take three islands.
The two buffer stages share their rail contacts, and the pair shares M between its gates. The
built column order is ``select-right-0``, with the select inverter between the pair and the
buffer. Where a changed schematic does not route in that order, ``calm build`` draws the first of
the other orders that routes with via room, its mirror ``select-right-1`` first, and where none
does it fails with the built order's refusal.

The router finds no routing of mux2_1 in li1 and poly alone. S and S_B must cross between the
two transmission gates, because the first gate takes S_B below and S above and the second the
reverse, and M's strap runs between the gates from one row to the other. Even with room for a
poly contact on that strap, the crossing finds no free track. The cell therefore keeps two met1
jumpers, on the internal nets M and S_B, as it did in 13 sites, and the LEF lists them under
OBS. ``signoff/pending`` carries the row ``gap:mux2_1:jumpers``.

A port never takes a jumper. In 10 sites the router found a routing only with a vertical met1
bar on A0, which the LEF then gave as part of the A0 pin. In alu8_sel the block router put its
own li1-to-met1 vias on that pin 5 to 50 nm off the bar's mcon, and the merged cuts failed
KLayout's ct.1 in signoff's ``routed`` check. mux2_1 is therefore 11 sites wide
(``gap:mux2_1:area``), and its other three column orders do not route with via room in 11 sites
(``gap:router:mux2_1_orders``).

einvp_1
-------

The stack and the enable inverter form one island. The stack pull-downs are 0.65 um wide and
the enable pull-down 0.42 um, so the N diffusion steps down in the VGND region that the stack and
the enable inverter share. With the enable devices next to Z, the TE_B contact keeps ``li`` room
too. Where one island does not route without met1 at another sizing, ``calm build`` draws the
stack and the enable inverter apart, each with ``li`` room, as before the redraw. The leakage
study still gives every candidate the one island's diffusion. A stays next to Z, as the study
chose: at the same sizing, the order with the enable devices next to Z leaks 0.607 pW at 25 C
against 0.203 pW and is 31 % slower on the A fall arc (``calm/data/leakage_einvp_1.csv``).

Before and after
----------------

The redraw moved mux2_1 from 13 to 11 sites and einvp_1 from 6 to 5, with the same sizing.
mux2_1's worst-state leakage at 125 C fell by 9 % and einvp_1's by 3 %, because shared rail
contacts leave less reverse-biased junction. The data-arc delays did not fall, because the
regions that were merged are rail regions, which switch no charge. mux2_1's rise is 2 % slower,
because M's region keeps room for a poly contact beside each gate, and einvp_1's is 0.2 ps
slower. The rows ``gap:mux2_1:rise_delay`` and ``gap:einvp_1:rise_delay`` record them. ``doc/cell_figures.rst`` gives every figure before and after, beside the kit cells,
with the runs that made them.
