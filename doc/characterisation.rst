Characterisation
================

Every logic cell is characterised with ngspice on the netlist that ``signoff extract`` writes,
with the kit's combined model library, and the results are written as one Liberty file for the
library at each corner. signoff's ``liberty`` and ``arcs`` checks read that file and simulate
part of it again, so the Liberty is only as good as the netlist it came from. You characterise
every cell at the typical corner with:

.. code-block:: console

   $ calm char --corner tt_025C_1v80 all

``calm char`` first runs ``signoff extract signoff/calm.toml CELL`` for each cell and stops if a
netlist is missing. It then runs one ngspice session per cell, arc and side state, which steps
through the 49 grid points with ``alter``, and one static session per cell for leakage and, on a
three-state cell, the output capacitance. Release 1 has 23 sessions. The sessions are spread over as many workers as the
process may use (``CALM_JOBS`` or ``--jobs`` sets the count), each ngspice on one thread, in its
own folder under ``build/char/CORNER/runs/``. Each cell's figures go to
``build/char/CORNER/CELL.json``. Each result records the hash of the GDS it was made from. Once every cell of the library
has a result at the corner that matches its current layout, the Liberty ``build/views/lib/calm_sc12t__CORNER.lib`` is written. At the typical corner
(``tt_025C_1v80``) the Verilog models in ``build/views/verilog/`` are written too, with
``specify`` delays read back from that Liberty. Other corners leave the models alone. ``make
views`` copies both into the committed folders ``lib/`` and ``verilog/``.

A build gives the same GDS bytes from the same source, because every GDS carries one fixed time
in its header, so the hash names the layout. ``calm build`` keeps a model's ``specify`` delays
when the cell's typical result was made on the layout it has just drawn. When the layout has
changed, it writes the model without delays and says so, naming the ``calm char`` command that
puts them back.

Temperatures
------------

``calm char`` and ``calm leak`` simulate from -40 C to 125 C, both ends included. ``calm char``
reads the temperature from the corner name (``n40`` in ``ss_n40C_1v60`` is -40 C), and ``calm
leak`` takes it from ``--temp``. Either command refuses a temperature outside the range, or one
that is not written as plain decimal digits (``nan``, ``1_25``), with a message that names the
temperature and the range, and exits with status 2.

The lower end is the coldest corner of the kit's own cells. The kit's sky130_fd_sc_hd Liberty
files give ``nom_temperature`` as -40 C, 25 C or 100 C, and no other. The upper end is the
library's own hot point, which ``calm leak --temp 125``, the whole-cell leakage study and the
specification's stretch goals at 125 C use. Above 100 C there is no kit corner to compare with,
so a figure there rests on the models' temperature terms alone.

``calm char`` also refuses a corner whose supply lies outside 1.28 V to 1.95 V, the span of the
kit's own cell corners (``ss_n40C_1v28`` to ``ff_n40C_1v95``), naming the supply and the range.

Benches
-------

Every input is driven by an ideal source. VPB is tied to VPWR and VNB to VGND. The output carries
only its load capacitor.

==========================  ======================================================================================
Figure                      Bench
==========================  ======================================================================================
Delay and slew tables       A straight ramp whose 0 to 100 % time is the table slew divided by 0.6, so that its
                            20 % to 80 % time is the table slew. Delay is 50 % to 50 %, slew 20 % to 80 %. Every
                            side state that lets the pin move the output is run over the whole grid, and a table
                            holds the slowest side state at each point. The select pin of mux2_1 has a positive
                            and a negative timing group, each from its own side state.
Enable arcs                 The output is held at the rail opposite its final value by a switch that opens when
                            the enable edge starts.
Disable arcs                A 100 kOhm resistor pulls the output toward the rail opposite its driven level for the
                            whole run. The delay runs from the enable pin's 50 % point until the output has moved
                            10 % of VDD from its settled level. ``cell_rise`` is the 0 to Z edge and ``cell_fall``
                            the 1 to Z edge. The transition tables are zero.
Pin capacitance             Charge into the pin over its swing divided by VDD, at slew 0.122 ns and load 5.48 fF,
                            the largest over the pin's sessions, for the rise and the fall edge.
                            ``capacitance`` is the larger of the two.
Three-state output          With the driver off in each disabled state, the output is ramped from 0 V to VDD and
capacitance                 back in 0.1 ns. The largest charge over swing is written.
Internal energy             Supply charge times VDD over the edge's window, less the DC supply leakage of the
                            state the edge ends in over the window and, on a rising driven output, the load's
                            C VDD^2. One ``internal_power`` group per related pin and side state carries the side
                            state as its ``when``. The energy of a disable edge is taken in the enable session,
                            with nothing pulling the output.
Input energy                A pin that moves no output in a side state (S with A0 = A1, a deselected data input,
                            A with TE = 0) is toggled over the slew index at the least load. Its energy is an
                            ``internal_power`` group of the input pin, with the side state as ``when``.
Leakage                     A DC operating point at gmin 1e-15 S, and again at 1e-16 S, in every static input
                            state. A disabled state is simulated with the output held at 0 V and at VDD, and the
                            larger figure is written. The ``leakage_power`` figure is the power drawn from VPWR and
                            from the source that holds a disabled output. ``cell_leakage_power`` is the mean.
==========================  ======================================================================================

The grid is the kit's slew index and a load index that keeps the slowest output slew of these
drive-1 cells near the 1.5 ns ``max_transition``. An output's ``max_capacitance`` is the
greatest load at which every slew in its tables stays within 1.5 ns.

========  ======================================================================
Index     Values
========  ======================================================================
Slew      0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns
Load      0.0005, 0.00111, 0.00247, 0.00548, 0.0122, 0.027, 0.06 pF
========  ======================================================================

Each edge's window allows for 200 kOhm times the load after the ramp, and each output must
settle within 2 % of its rail before the window ends, or the run fails. A delay may be negative, because a slow ramp into a light load can move the output
before the pin's mid-swing.

Three-state outputs
-------------------

A three-state output keeps a ``capacitance``, its off-state capacitance, because every disabled
driver on a bus loads the net. OpenSTA adds that pin capacitance to the net's load before it
looks up the driver's own tables, so a table indexed by the external load alone would count the
output's own diffusion twice, once in the extracted netlist and once in the pin. The tables of a
three-state output are therefore indexed by the whole load on its net, the pin's own
capacitance included. Each bench loads the output with the plain load index above, and the
Liberty writes that load plus the pin capacitance as ``index_2`` of every timing and
``internal_power`` table of the pin, and as ``max_capacitance``. The kit's
``sky130_fd_sc_hd__einvp_1`` indexes its Z timing tables the same way, though not its energy tables. OpenSTA's switching power
charges the pin capacitance too, so the internal energy of an edge that drives the output high
has the C VDD^2 of the pin taken off as well as the load's. einvp_1's rise energies are
therefore below zero (-0.0022 to -0.0001 pJ), because Z's own diffusion draws less while
the driver is on than the 3.114 fF that the pin carries for the bus.

On a bus the pin capacitance is only a rough figure. einvp_1's A device sits next to Z, so the
load that a disabled driver adds by the enabled one's 50 % point depends on its A level and on
the edge. With one einvp_1 enabled and seven disabled on 10 fF, OpenSTA reads the path 10.5 %
fast to 41.6 % slow against ngspice (review case ``review21/einvp_bus``, listed as
``gap:paths:einvp_bus``). You should allow that margin on a bus of einvp_1. Putting the enable
devices next to Z would leak three times as much at 25 C (``doc/cells.rst``).

======================  ===========================================================
einvp_1, pin Z          Value
======================  ===========================================================
Off-state capacitance   3.114 fF
Load index              0.003614 to 0.06311 pF (external 0.0005 to 0.06 pF)
max_capacitance         0.03011 pF (external 0.027 pF)
======================  ===========================================================

signoff's ``arcs`` check reads such an index as the external load, so it simulates einvp_1's Z
tables 3.1 fF too heavy and fails their delay and slew items, and it takes off only that load's
C VDD^2 from Z's energy. The three ``tool:`` rows in ``signoff/pending`` record what it prints. The hand benches in ``tests/test_char_compare.py``
stand in for it: they check every einvp_1 Z table from A and TE, delay and slew, at one grid
point with the external load that the index less the pin capacitance gives.

Whole paths
-----------

signoff's ``arcs`` check simulates each table at its own grid point, so a path of several cells
is checked in ``tests/test_paths.py``. OpenSTA reads the committed Liberty with a 100 ps input
slew, ``set_load`` on the output and no wire parasitics, and ngspice runs the same chain of
``signoff extract``'s netlists at tt, 25 C, 1.8 V. Each path delay must agree within 8 %, half
the error that einvp_1's double-counted pin capacitance gave. A chain that misses it is a listed
miss with a ``gap:paths`` row.

================  ===========  =======================  ===========  ===========  ========
Chain             Input edge   Arrival at               OpenSTA ps   ngspice ps   Error
================  ===========  =======================  ===========  ===========  ========
einvp_1 to 10 fF  rise         einvp_1 Z                113.4        113.5        -0.2 %
einvp_1 to 10 fF  fall         einvp_1 Z                329.2        329.1        +0.0 %
inv_1, mux2_1     rise         inv_1 Y, mux2_1 A0       74.7         54.3         +37.6 %
inv_1, mux2_1     rise         mux2_1 X, 10 fF          331.1        326.2        +1.5 %
inv_1, mux2_1     fall         inv_1 Y, mux2_1 A0       126.1        99.4         +26.9 %
inv_1, mux2_1     fall         mux2_1 X, 10 fF          445.7        437.5        +1.9 %
mux2_1 fanout 4   rise         mux2_1 X, four A0        598.6        507.8        +17.9 %
mux2_1 fanout 4   rise         first load's X, 5 fF     1032.4       917.2        +12.6 %
mux2_1 fanout 4   fall         mux2_1 X, four A0        411.0        331.7        +23.9 %
mux2_1 fanout 4   fall         first load's X, 5 fF     731.5        719.2        +1.7 %
================  ===========  =======================  ===========  ===========  ========

Every path end agrees within 2 % except the rise through mux2_1 X into four A0 inputs, which
reads 12.6 % slow and is listed as ``gap:paths:mux2_1_fanout_4``. The split along a path is
less accurate than its end, because A0 and A1 of mux2_1 are transmission-gate inputs. Such an
input takes much of its charge after its driver has passed 50 %, since the charge flows on
through the gate into the node behind it. A 0 V source in series with A0 measures it.

=====================  ==========  ==========================  ==============  ================
Driver into A0         Input edge  Charge by driver's 50 %     Effective (fF)  Share of 8.36 fF
=====================  ==========  ==========================  ==============  ================
inv_1                  rise        3.09 fC of 15.06 fC         3.43            41 %
inv_1                  fall        4.28 fC of 15.06 fC         4.76            57 %
mux2_1 X, fanout 4     rise        5.84 fC of 14.97 fC         6.49            78 %
mux2_1 X, fanout 4     fall        4.40 fC of 14.97 fC         4.94            59 %
=====================  ==========  ==========================  ==============  ================

The charge over the whole edge gives back the Liberty's 8.36 fF, so the pin capacitance itself
is right. STA, which lumps it, reads inv_1 driving A0 20 to 27 ps slow and mux2_1 X driving four
A0 inputs 18 to 24 % slow, and the mux stage after the pin about 5 % fast, so the two nearly
cancel at the path end. You should read an arrival time or slew at an A0 or A1 pin as
pessimistic. These figures come from ``pytest -s tests/test_paths.py`` on the layout of commit 8b001ab.

Figures that move with gmin
---------------------------

A leakage figure is accepted only if it moves by less than 5 % between gmin 1e-15 S and
1e-16 S, and if its magnitude is at least the power of one gmin conductance across the supply
(3.24 fW at 1.8 V). A smaller figure is round-off or gmin's own current, whatever its sign. A
figure that is refused is carried as a bound, the larger magnitude of the two, and is
marked in the Liberty with a comment. The run fails if a bound could be the cell's worst state,
that is, if it is not below the greatest accepted figure, and also if an accepted figure is
negative, which points to a wrong sign rather than to a small current. At tt 25 C the disabled
states of einvp_1 (below 0.06 pW) and the only state of conb_1 (below 0.0001 pW) are bounds.
conb_1 holds no transistor that is off between the rails, so only junctions leak.

Results at tt, 25 C, 1.8 V
--------------------------

These figures are read from the Liberty that ``make views`` wrote on 8 workers for the layout of
commit 8b001ab, which that commit holds. The delays are at slew 0.122 ns and load 5.48 fF, the
point that the Verilog ``specify`` blocks use.

=========  ====================  ==============  ==============  ================
Cell       Arc                   Rise (ps)       Fall (ps)       Pin cap (fF)
=========  ====================  ==============  ==============  ================
inv_1      A to Y                115             70              A 2.77
mux2_1     A0 to X               272             256             A0 8.36
mux2_1     A1 to X               278             252             A1 8.42
mux2_1     S to X, positive      324             368             S 6.12
mux2_1     S to X, negative      327             258
einvp_1    A to Z                237             94              A 3.21
einvp_1    TE to Z, enable       265             84              TE 4.17
einvp_1    TE to Z, disable      110 (0 to Z)    271 (1 to Z)    Z 3.11 (off)
=========  ====================  ==============  ==============  ================

``calm leak`` gives the worst state's total leakage beside the kit counterpart's, from the same
bench on ``signoff extract``'s netlists of both cells. The ratio at 25 C is what the locked
spec rows judge, through the ``leak_mux2_1`` and ``leak_einvp_1`` benches.

=======  ===========  ===========  ================  =======  ===============  ========
Cell     Temperature  Worst state  Ours, total (pW)  Ratio    Kit worst state  Kit (pW)
=======  ===========  ===========  ================  =======  ===============  ========
mux2_1   25 C         !A0&!A1&S    under 0.186       <0.015   A0&A1&S          12.4
mux2_1   125 C        !A0&!A1&S    134.5             0.773    A0&!A1&S         174
einvp_1  25 C         !A&TE        0.203             0.030    A&TE             6.77
einvp_1  125 C        !A&TE        80.3              0.687    A&TE             117
=======  ===========  ===========  ================  =======  ===============  ========

These figures come from ``calm leak`` and ``calm leak --temp 125`` on the layout of commit
8b001ab, in the run of ``python -m calm.cells.figures --label after``. Every
state of mux2_1 at 25 C lies below what gmin resolves, so its worst figure and its ratio are
upper bounds. Both cells meet the target and the stretch goal of a third of the kit's figure at
25 C. Neither meets that goal at 125 C, where the drain and source junctions of the 1.0 um
pull-ups set the floor (see the split by device in ``doc/leakage.rst``).

``calm leak`` applies the same gmin rule to both cells, and prints a bound with a leading ``<``,
followed by a line that says what the mark means. It stops, like ``calm char``, if a bound
could be a cell's worst state. Where every state of a cell is a bound, as for conb_1, it prints
the states and the worst-state line. The ratio is formed only over an accepted kit figure, and
is itself marked ``<`` when the worst figure of our cell is a bound. When the kit's worst figure
is a bound, the line says that no ratio is formed.

``calm leak --bench``, which signoff's spec check runs, refuses a kit cell whose worst state is
a bound, because a bound in the denominator would only bound ``worst_ratio`` from beneath. It
prints no figures for signoff in that case and exits with status 2. Where our cell's worst state
is a bound, it reports that bound as ``worst_pw`` and the ratio over the kit's accepted figure as
``worst_ratio``, both upper bounds, and says so in a comment line. An upper bound that meets a
maximum shows the spec row met.

What is checked
---------------

signoff's ``arcs`` check simulates one point of every delay and slew table, three leakage
states, the input pin capacitances and one energy sum per pin again, and ``liberty`` reads
the file with OpenSTA and Yosys. signoff does not simulate disable arcs, the three-state output
capacitance, the energy of the enable pin, disabled-state leakage or the total leakage that
includes input sources, and it reads einvp_1's Z tables at the wrong load (see Three-state
outputs). Each of these is compared at one point with a second, hand-written simulation in
``tests/test_char_compare.py``.

=============================  =====================================  ==========  ===========
Figure                         Compared with                          Tolerance   Agreement
=============================  =====================================  ==========  ===========
Disable delay, 0 to Z, 1 to Z  hand-written deck, same definition     2 %         0.1 %
Z capacitance, driver off      AC analysis over the swing             10 %        4 %
TE energy, turn-on, turn-off   hand-written deck, 5 ns windows        3 %         1.6 %
Disabled-state leakage, 125 C  hand-written deck, both holds          1 %         0.0 %
Total leakage, mux2_1, 125 C   hand-written deck, every source        1 %         0.0 %
Leakage of every state, 25 C   committed Liberty read back by         1 %         0.07 %
                               ``when``, hand-written deck
Enable delay, Z held           hand-written deck, switch on Z         2 %         0.1 %
Enable slew, Z held            the same deck, 20 % to 80 %            2 %         0.7 %
A to Z delay and slew          hand-written deck at the index less    2 %         0.5 %
                               Z's capacitance
=============================  =====================================  ==========  ===========

The agreement column is from a run of ``pytest -s tests/test_char_compare.py`` on commit
f40736f, the rows of the enable slew and A to Z on commit f3def4a and the TE energy row on 7a11084, where conb_1 is left out of the read-back row because its figure is below the gmin
floor. In each pair the two figures that a
swap would exchange (rise and fall, the two holds, supply
and total) differ by more than the tolerance, so a swapped edge or sense fails the test.

The read-back test takes every ``leakage_power`` group of inv_1, mux2_1, einvp_1 and conb_1
from the committed Liberty in ``lib/`` by its ``when`` string, and compares it with a hand-written
deck run at both gmin values, with disabled outputs held at 0 V and at VDD. It reads the
committed file because the unit tests run before ``make char`` writes one under ``build/``.
After a change that moves a cell's netlist, you must run ``make views`` before this test
passes. The test also checks that the two disabled states of einvp_1 differ by more than twice
the tolerance, so a pin swapped in a disabled state's ``when`` fails it. A
figure below the power of one gmin conductance, such as conb_1's, is compared only with that
floor, since both sides are round-off.

The planted fault that draws mux2_1's output pull-up as a plain ``pfet_01v8`` is caught by
``arcs`` through seven delay and slew items. Its leakage moves by 0.9 % only (0.1867 pW to
0.1883 pW in the worst state at 25 C, in the ``hvt_fault_leakage`` review case on commit
f40736f), because at W = 1.0 um and L = 0.25 um an off ``pfet_01v8`` leaks about as little as
the hvt device at 25 C.

Time
----

``make char`` took 55 s on 8 workers and 165 s on 2, in the two CI runs of commit e08da00 that
the README lists. The plan allows 15 minutes on 2 cores.
