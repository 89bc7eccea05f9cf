# CALM

CALM is a 12-track SKY130 standard-cell library of multiplexers and tri-state drivers for always-on logic, whose main cost is leakage in sleep. Every cell is drawn from source by the `calm` Python package with gdstk, signed off by the `signoff` command, and compared with the kit's own cells in area, delay, energy and leakage.

## Quick start

On a fresh machine, these two commands do all the set-up:

| Command | Does |
|---|---|
| `make library` | installs the package in `.venv`, builds every cell, runs `calm check` on each, characterises every cell at tt and runs `calm block alu8_sel` (the main job) |
| `make test` | installs, runs the unit tests and the review cases, builds and characterises every cell, places and routes the proving block, runs `signoff run signoff/calm.toml` and prints `signoff/pending` |

`.ci/run` calls `make test` and works with an empty `HOME`.

`make` installs the `calm` command in `.venv`, not on your `PATH`. Run it as `.venv/bin/calm`, or activate the environment first:

```
source .venv/bin/activate
calm build mux2_1 && calm check mux2_1
```

`make library` ends with `SIGNOFF PARTIAL`, and that is expected there. It runs signoff twice with `--only`: `calm check` runs the drawn checks of one cell and `calm block` runs the `routed` check of the block, and a run with `--only` leaves the other checks out, so it cannot sign anything off. The whole sign-off is `signoff run signoff/calm.toml`, which `make test` runs.

## Tools you need

The package itself needs Python 3.11 and gdstk, which `make` installs from PyPI into `.venv`. The flow needs these tools on `PATH`, with the SKY130 kit in `$PDK_ROOT/sky130A`:

| Tool | Used for |
|---|---|
| `signoff` | the library's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, spec, rebuilt views and planted faults |
| ngspice | characterisation, `calm leak` and the pull-down length and whole-cell leakage studies |
| Magic, Netgen, KLayout | run by `signoff`; KLayout also merges the proving block's GDS |
| OpenROAD | `calm access`, `calm block` and their unit tests, with the sky130hd platform under `$FLOW_HOME/platforms/sky130hd` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the proving block's testbench in `calm block` |

`signoff` is the sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The library is not released while that file holds a row.

## Cells

Full cell names are `calm_sc12t__NAME`, and the commands take the short name.

| Cell | Function | Width (sites) | State |
|---|---|---|---|
| inv_1 | Y = !A | 3 | drawn and characterised, passes signoff's drawn checks, liberty and arcs at tt, and logic at tt and ss |
| mux2_1 | X = S ? A1 : A0 (select inverter, two transmission gates, two-stage buffer) | 11 | drawn and characterised, passes signoff's drawn checks, liberty and arcs at tt, logic at tt and ss, and the leakage spec row. It is 1.83 times the kit cell's area (`gap:mux2_1:area`). Its channel holds met1 jumpers on the internal nets M and S_B, which its LEF lists under OBS, because the router finds no routing in li1 and poly alone (`gap:mux2_1:jumpers`, see `doc/cells.rst`). |
| einvp_1 | Z = TE ? !A : high impedance (enable inverter, clocked-CMOS stack) | 5 | drawn and characterised, passes signoff's drawn checks, liberty at tt, logic at tt and ss, and the leakage spec row. Its Z tables are indexed by the whole load on the net, Z's own 3.1 fF included, as OpenSTA reads them, and signoff's arcs check reads that index as the external load, so its Z delay and slew items stand in `signoff/pending` as `tool:` rows (see `doc/characterisation.rst`) |
| conb_1 | HI = 1, LO = 0 (cross-coupled tie pair) | 3 | drawn and characterised, passes signoff's drawn checks, liberty at tt, and logic at tt and ss. Its leakage lies below what gmin lets ngspice resolve, and its Liberty figure is a bound. Disturbed into the wrong state (HI low, LO high), it recovers only through leakage, and until then a decoder fed by it can enable two bus drivers at once. After a fast supply ramp at -40 C and 1.6 V with slow nfets (ss, sf), outside the signed-off corners, it can also come up partly wrong when LO feeds mux2_1 data inputs, and a decoder fed by it then enables several bus drivers at once until it settles. |
| tapvpwrvgnd_1 | N-tap to VPWR, P-tap to VGND | 1 | drawn, passes signoff's drawn checks. Its Liberty entry is physical only (`dont_use`). |

Pull-ups are `sky130_fd_pr__pfet_01v8_hvt`. Every pull-down is `sky130_fd_pr__nfet_01v8` at the library length chosen in `doc/pulldown_length.rst` (0.18 um). The widths and lengths of the mux2_1 and einvp_1 pull-ups, and the width of the einvp_1 stack pull-downs, come from the whole-cell leakage study in `doc/leakage.rst`. It gives each pull-up its own width and length and takes the lowest worst-state leakage at 25 C among the sizings that stay within 1.5 times the kit cell's delay on every arc and below the kit cell's leakage at 125 C. Every release 1 cell is placed and routed in the proving block alu8_sel (`doc/block.rst`), the result stage of an 8-bit ALU, which passes signoff's `routed` check with its taps 14.72 um apart, a distance derived from the kit's latch-up rules in the cell template's Taps section. No cell is released yet: `signoff run signoff/calm.toml` ends in `SIGNOFF OPEN`, and the cells, checks and studies still to come are listed in `signoff/pending`.

## Antenna areas

Each cell's LEF gives every signal input the gate area (W x L of each gate that its poly reaches) as `ANTENNAGATEAREA`, and every signal pin that reaches diffusion that area as `ANTENNADIFFAREA`, in the kit's form. `calm build` measures both on the drawn shapes and refuses a cell with an input that reaches no gate and no diffusion, or an output that reaches no diffusion. Routers such as OpenROAD's `check_antennas` read them. The kit cell's figures are given beside CALM's.

| Cell | Pin | Gate area (um2) | Diffusion area (um2) | Kit cell (um2) |
|---|---|---|---|---|
| inv_1 | A | 0.2670 | | gate 0.2475 |
| inv_1 | Y | | 0.4373 | diffusion 0.4290 |
| mux2_1 | A0, A1 | | 0.4975 | gate 0.1260 |
| mux2_1 | S | 0.6512 | | gate 0.2520 |
| mux2_1 | X | | 0.4975 | diffusion 0.4290 |
| einvp_1 | A | 0.3670 | | gate 0.2475 |
| einvp_1 | TE | 0.4426 | | gate 0.2235 |
| einvp_1 | Z | | 0.5838 | diffusion 0.4455 |
| conb_1 | HI, LO | | 0.1113 | none |

mux2_1's data inputs A0 and A1 drive its transmission gates, so they reach diffusion and no gate, and carry only a diffusion area. CALM's pull-downs are 0.18 um long against the kit's 0.15 um, and the pull-ups of mux2_1 and einvp_1 are 0.25 um long, so its inputs carry more gate area than the kit's.

## Commands

| Command | Does |
|---|---|
| `calm build NAME ...` | draws the cells (and the tap cell) and writes `build/gds/` and `build/views/`, with the antenna areas in each LEF. The same source gives the same bytes. A Verilog model keeps its `specify` delays when the cell was characterised at tt on the layout just drawn, and otherwise `calm build` says that it wrote the model without them |
| `calm check NAME` | runs signoff's drawn checks other than `routed` on one built cell and the tap cell, prints signoff's output and exits with its status |
| `calm char --corner tt_025C_1v80 NAME ...` | characterises the cells (or `all`) on `signoff extract`'s netlists and, once every cell has a result at that corner, writes the library's Liberty under `build/views/`, and at tt the Verilog models with `specify` delays (see `doc/characterisation.rst`). It refuses a corner whose temperature lies outside -40 C to 125 C, and a process that the kit's model library does not hold, naming the kit's processes. It characterises tt, ss, ff, sf and fs only, because the kit's ll, hh, hl and lh corners keep typical transistors and vary only resistors and capacitors. |
| `calm access NAME ...` | runs OpenROAD's pin access on the built LEF of the cells (or `all`) in R0 and MX, prints the access points on and off each signal pin, and fails when a pin has none on it (see the cell template's Pin access section) |
| `calm leak [--temp T] NAME` | prints the supply and total leakage of every static state beside the kit counterpart's, from one bench on both cells' extracted netlists, then the worst states and their ratio. The heading names both cells and the process, temperature and supply. A figure that gmin does not resolve is printed as a bound marked `<`, never below the power of one gmin conductance across the supply (0.00324 pW at 1.80 V), and the ratio is left out when the kit's worst figure is a bound. A cell without a transistor (tapvpwrvgnd_1) is refused with exit status 2. T must lie from -40 C to 125 C (default 25). |
| `calm block alu8_sel` | checks the proving block's netlist against its behavioural model in Icarus Verilog, places and routes it with OpenROAD on calm12t rows, checks its antennas, merges its GDS with KLayout and runs signoff's `routed` check (see `doc/block.rst`). `--sim-only` stops after the Icarus check and `--no-signoff` before signoff. |
| `make access` | builds every cell and runs `calm access all` |
| `make block` | builds every cell and runs `calm block alu8_sel` |
| `make block-netlist` | rewrites `flow/alu8_sel.v` from its generator |
| `make char` | builds every cell and runs `calm char --corner tt_025C_1v80 all` |
| `make views` | characterises, then copies the built LEF, Verilog, CDL and Liberty into the committed folders `lef/`, `verilog/`, `cdl/` and `lib/` |
| `make pulldown-study` | reruns the pull-down length study and rewrites `calm/data/pulldown.toml` and `doc/pulldown_length.rst` |
| `make leakage-study` | reruns the whole-cell leakage study of mux2_1 and einvp_1 against the kit cells, and rewrites `calm/data/leakage_mux2_1.csv`, `calm/data/leakage_einvp_1.csv`, `doc/leakage.rst` and the two schematics. It runs about 1,700 candidates and takes about 15 minutes on 6 jobs |
| `python -m calm.cells.figures --label LABEL` | builds mux2_1 and einvp_1, extracts them and their kit counterparts, runs `calm leak` at 25 C and 125 C, reads the tt Liberty delays and writes `calm/data/cell_figures_LABEL.toml`. Run it from the tree's root after `make views`. It takes about a minute |
| `python -m calm.cells.figures --table` | writes `doc/cell_figures.rst` from the before and after files |

You can check one cell right after drawing it:

```
calm build inv_1 && calm check inv_1
```

`calm leak mux2_1` prints, on the layout of commit 8b001ab:

```
state at tt, 25 C, 1.80 V   calm_sc12t__mux2_1 supply, total pW   sky130_fd_sc_hd__mux2_1 supply, total pW
!A0&!A1&!S                                   <0.1531    <0.1531                           2.836      2.836
!A0&!A1&S                                    <0.1861    <0.1861                           6.834      6.834
!A0&A1&!S                                    <0.1108    <0.1203                           2.878      2.878
!A0&A1&S                                     <0.1361    <0.1539                           8.475      8.475
A0&!A1&!S                                    <0.1033    <0.1211                           4.478      4.478
A0&!A1&S                                     <0.1438    <0.1533                           6.875      6.875
A0&A1&!S                                    <0.06095   <0.07787                           8.375      8.375
A0&A1&S                                     <0.09392    <0.1108                           12.37      12.37
worst state: !A0&!A1&S at <0.1861 pW; kit A0&A1&S at 12.37 pW; ratio <0.015
< marks an upper bound: the figure moves with gmin, or is smaller than the power of one gmin conductance across the supply (0.00324 pW), the least the bench resolves
```

Committed views are never written by a build. After a change that moves a view, run `make views` and commit the result, because signoff's `rebuilt` check compares the committed files with a fresh build.

## Using the library in your own block

You can place and route CALM cells in your own OpenROAD flow with the settings that `flow/alu8_sel.tcl` and `calm block` use for the proving block. Build the cells first (`make cells`), because the GDS is not committed.

| Setting | Value |
|---|---|
| Technology LEF | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` |
| Cell LEF | `lef/calm12t.lef` and `lef/calm_sc12t__*.lef` |
| Liberty | `lib/calm_sc12t__tt_025C_1v80.lib`, the only corner built so far |
| Verilog models | `verilog/calm_sc12t__*.v` |
| GDS | `build/gds/calm_sc12t__*.gds`, written with a 1 nm database unit |
| Site | `calm12t`, 0.46 x 4.08 um (`initialize_floorplan -site calm12t`) |
| Tracks and RC | `make_tracks.tcl` and `setRC.tcl` of the sky130hd platform in `$FLOW_HOME/platforms/sky130hd` |
| Tap cell | `calm_sc12t__tapvpwrvgnd_1`, placed by `tapcell -distance 14.72` (the cell template's Taps section derives the distance) |
| Filler | `calm_sc12t__tapvpwrvgnd_1` in `filler_placement`, until fill_1 and fill_2 are drawn. Rows must have no gaps, because two n-wells 0.46 um apart break nwell.2a |
| Tie cell | `calm_sc12t__conb_1`, pins HI and LO; see the conb_1 row under Cells for power-up at -40 C |
| `dont_use` | `calm_sc12t__tapvpwrvgnd_1`, which is physical only in the Liberty |
| Global connections | VPWR and VPB to the power net, VGND and VNB to the ground net |
| Power grid | met1 follow-pins 0.48 um wide, joined by met4 and met5 straps, with the supply pins on met5. Flipped rows share rails in pairs, so met1 rails alone leave every second VPWR rail in a separate piece |

Each LEF pin carries its antenna areas, so `check_antennas` works as it does on the kit's cells. A three-state output's tables already count its own pin capacitance (see `doc/characterisation.rst`), so give `set_load` the external load only, as you would for any other cell.

## Documents

| Document | Holds |
|---|---|
| `doc/template.rst` | the cell template, generated from the rule table |
| `doc/cells.rst` | how the row planner draws the cells, and each cell's islands, rooms and jumpers |
| `doc/cell_figures.rst` | mux2_1 and einvp_1 before and after the shared-diffusion redraw, beside the kit cells |
| `doc/pulldown_length.rst` | the pull-down length study and its result |
| `doc/leakage.rst` | the whole-cell leakage study that sizes mux2_1 and einvp_1 |
| `doc/characterisation.rst` | the characterisation benches, the Liberty, and the leakage beside the kit cells |
| `doc/block.rst` | the proving block alu8_sel, its flow and its results |
| `doc/design_review.rst` | the design review's findings and what covers each |

## Build and test times

`scripts/test.sh` prints each stage's wall time as it runs. The table gives the times of two runs of `.ci/run` on clean clones of commit 5d580b2 with an empty `HOME`, one after the other on one 8-core machine: one on all 8 cores and one held to 2 cores with `taskset -c 0,1`, each in a clone beside the shared lock. `calm char` runs as many workers as it has cores and OpenROAD as many threads.

| Stage | 8 cores | 2 cores |
|---|---|---|
| system packages (none were missing) | 0 s | 1 s |
| install (venv and pip) | 15 s | 12 s |
| one-cell check (`calm build inv_1 && calm check inv_1`) | 7 s | 8 s |
| unit tests (1066 tests, most of the time in the ngspice, OpenROAD and signoff cases) | 430 s | 429 s |
| review cases (33 cases of the eight design reviews, side by side, each in its own copy of the project, as many at a time as there are cores, each with `CALM_JOBS=1`) | 124 s | 435 s |
| listed misses (mux4_1 in its 16 column orders, mux2_1 in 10 sites and in its three other column orders, the fanout-4 path and five open review cases, one process per case, which never fail the stage) | 317 s | 1661 s |
| build cells | 6 s | 9 s |
| characterise at tt (`make char`: 23 ngspice sessions) | 41 s | 160 s |
| user sequence (`calm build`, `calm check` and `calm char` of mux2_1 after `make char`) | 40 s | 124 s |
| block (`calm block alu8_sel --no-signoff`: Icarus, OpenROAD, KLayout merge) | 13 s | 20 s |
| `signoff run signoff/calm.toml`, with the 12 planted faults | 125 s | 254 s |
| whole run | 1118 s | 3113 s |

The CI budget is 60 minutes, the whole run must stay under 40 minutes on 2 cores, and characterisation must fit 15 minutes on 2 cores. The 2-core run above took 52 minutes, past the 40-minute target, because the listed misses route mux4_1's 16 column orders first without met1 and then with jumpers (`gap:ci:two_core_time`).
