# ImpedanceAudit

ImpedanceAudit characterises drivers of the IHP sg13g2 standard-cell library and their sky130_fd_sc_hd counterparts in ngspice, writes its own Liberty for them, and fits each arc's switch resistance by the method of Application-Specific Integrated Circuit Design, Section 2.1. It reads each kit where it is installed (`$PDK_ROOT/ihp-sg13g2`, `$PDK_ROOT/sky130A`) and copies no table from the shipped Liberty. Every number in its output comes from its own ngspice runs on the kit's models, with the kit's transistor netlists or with netlists that it extracts from the kit's layout.

This release characterises six drivers, sg13g2_nor3_2, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_a221oi_1, sg13g2_mux4_1 and sg13g2_ebufn_4, and the two cells that a technology mapper needs, sg13g2_inv_1 and sg13g2_nand2_1, at the typical, slow and fast corners, each once from the kit's plain netlists and once from netlists extracted from the kit's layout. It runs the textbook study of the method, checks the driver delay at the effective capacitance of each test net against ngspice, and lists findings on the shipped Liberty for the kit's maintainers, each with the value to write. It times every sink through the whole RC tree, sets OpenSTA's delay calculation beside its own and ngspice, and writes SDF that OpenSTA reads back. It times ten whole paths in ngspice against OpenSTA from its Liberty and from its SDF, and Yosys maps a small design with each written library, which OpenSTA then times. It runs the Ceff check and the findings at every corner. The same code characterises the sky130_fd_sc_hd counterparts of the eight cells at tt, runs their switch-resistance fit, Ceff check and findings, and sets both kits side by side in `reports/kits_tt.md`. The timed paths run at tt only, the sky130 ss and ff corners are not built yet, and no sky130 cell is extracted. The arcs without `when` of sg13g2_xnor2_1, of the selects of sg13g2_mux4_1 and of sky130_fd_sc_hd__xnor2_1 B miss between index points and are left out of the libraries, with their `when` arcs kept. `signoff/pending` lists each of these.

## Design

The tool is a chain of stages, each reading and writing files.

| stage | module | reads | writes |
|---|---|---|---|
| kit | `kit.py` | the job's kit under `$PDK_ROOT`, its model library | kit and corner records, run folders with the kit's init file as `.spiceinit` |
| header | `liberty/read.py` | shipped Liberty of the corner | thresholds, slew derate, units, index templates, cell pins and functions |
| cells | `cells.py` | kit stdcell SPICE, Liberty `function` | `build/netlists/CELL.sp`, arcs and side states by the Boolean difference |
| extraction | `extract.py`, `extract/magic_extract.tcl`, `extract/netgen_setup.tcl` | kit GDS, the kit's Magic technology file, kit netlist | `build/extracted/ihp-sg13g2/CELL.spice`, matched by netgen |
| simulation | `spice/deck.py`, `session.py`, `pool.py`, `cache.py` | `decks/harness.sp` | measured points, cached one by one in `build/cache/` |
| characterise | `characterise.py` | arcs, shipped index, plain or extracted netlists | `build/sky130hd/lib/tt/sky130hd_impedance_tt.lib` | the Liberty of the sky130 job's cells at tt from the plain netlists; `lib/sky130hd_impedance_tt.lib` is its committed copy, from the full build, and in CI this file is the judged library |
| `build/sky130hd/reports/*.md` | the sky130 reports of switch resistance, screening, Ceff, the OpenSTA peer and findings at tt, from the plain netlists alone; `reports/sky130hd/` holds their committed copies with the findings histograms |
| `reports/kits_tt.md` | the two kits side by side, written by `impedance-audit kits` and committed |
| `tests/cases/nets_sky130hd/NET.spef`, `sta/nets_sky130hd/NET.v`, `sta/nets_sky130hd/arcs.tcl` | the sky130 test nets from `platforms/sky130hd/setRC.tcl` on met2 to met4, written by `impedance-audit nets --job impedance_audit/jobs/sky130hd.toml` and committed |
| `build/characterise/CORNER/CELL.json`, `build/characterise/CORNER_extracted/CELL.json` |
| Liberty | `liberty/write.py` | cell records, shipped header, kit LEF areas | `build/lib/CORNER/sg13g2_impedance_CORNER.lib`, `sg13g2_impedance_CORNER_extracted.lib` |
| switch resistance | `switchres.py`, `smallsignal.py` | cell records | `build/reports/switchres_CORNER.md` |
| textbook study | `parasitics.py`, `textbook.py` | `decks/textbook_inverter.sp`, `decks/textbook_op.sp` | `build/reports/textbook.md` |
| test nets | `interconnect/testnets.py`, `interconnect/spef.py` | the flow's `platforms/ihp-sg13g2/setRC.tcl`, the own Liberty | `tests/cases/nets/NET.spef`, `sta/nets/NET.v` |
| pi model | `interconnect/pimodel.py`, `interconnect/acmoments.py` | SPEF nets | C1, R and C2 of each net |
| network decks | `interconnect/netdeck.py` | SPEF nets, sink pin capacitance | SPICE lines of the whole network with a probe a sink |
| effective capacitance | `interconnect/ceff.py`, `interconnect/currentdriver.py`, `interconnect/tree.py` | pi models, RC trees, output currents, own Liberty | Ceff, driver and sink figures |
| Ceff check | `interconnect/check.py` with `drawing.py`, `predict.py`, `direct.py`, `judge.py`, `ceffreport.py` | test nets, records, own and shipped Liberty | `build/reports/ceff_CORNER.md` |
| OpenSTA peer | `interconnect/peer.py`, `interconnect/peerreport.py`, `sta/dcalc_peer.tcl` | the Ceff check's points and outcomes | `build/reports/dcalc_peer_CORNER.md` |
| SDF | `interconnect/sdf.py`, `interconnect/sdfnets.py`, `sta/sdf_read_back.tcl` | the project's figures of each test-net design | `build/sdf/CORNER/NET.sdf`, read back in OpenSTA |

Each worker process holds one libngspice instance (InSpice `NgSpiceShared`) in its own run folder, with `OMP_NUM_THREADS=1` and `OMP_THREAD_LIMIT=1`. A worker loads one harness deck for each cell and corner, then runs every point as an `alter` of the sources and the load, a `tran` and `meas` commands inside ngspice. A cache entry is keyed by the deck, the point's commands, the netlist, every model file reached through `.lib` and `.include`, the OSDI binaries, `.spiceinit` and the libngspice binary.

Each corner is a section of the kit's `cornerMOSlv.lib` with its supply and temperature, compared with the shipped Liberty of the same conditions. Thresholds, units and every table's starting index come from that corner's own shipped file.

| corner | model section | VDD (V) | temperature (C) | shipped Liberty |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 | 25 | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| ss | `mos_ss` | 1.08 | 125 | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| ff | `mos_ff` | 1.32 | -40 | `sg13g2_stdcell_fast_1p32V_m40C.lib` |

### Kits

A kit is a record in `kit.py`: its folder under `PDK_ROOT`, its standard-cell library and netlist, its model library with one section a corner, the init file that every run folder receives as `.spiceinit`, the corners with their shipped Liberty, the supply ports with the harness node that feeds each, the pattern of its transistor subcircuits and the name under which ngspice reports a transistor's channel current. No stage names a kit. The job file names it with the key `kit`, and a job that names none runs ihp-sg13g2. A job may also give its own `build` folder and a `[samples]` table of the cells that CI characterises afresh at each corner.

| job | kit | cells | build folder | written Liberty |
|---|---|---|---|---|
| `impedance_audit/jobs/default.toml` | ihp-sg13g2 | the eight sg13g2 cells | `build` | `sg13g2_impedance_CORNER.lib` |
| `impedance_audit/jobs/sky130hd.toml` | sky130A | sky130_fd_sc_hd__nor3_2, __buf_8, __xnor2_1, __a221oi_1, __mux4_1, __ebufn_4, __inv_1 and __nand2_1 | `build/sky130hd` | `sky130hd_impedance_CORNER.lib` |

The two records differ where the kits do.

| item | ihp-sg13g2 | sky130A |
|---|---|---|
| models | `libs.tech/ngspice/models/cornerMOSlv.lib`, PSP through OSDI | `libs.tech/combined/sky130.lib.spice`, BSIM4 |
| init file copied as `.spiceinit` | `libs.tech/ngspice/.spiceinit`, which loads the OSDI binaries | `libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa` |
| corners | `mos_tt`, `mos_ss`, `mos_ff` | `tt` 1.80 V 25 C, `ss` 1.60 V 100 C, `ff` 1.95 V -40 C |
| supply ports | VDD, VSS | VPWR and VPB on the supply, VGND and VNB on ground |
| channel current | `@n.xcell.X.nMODEL[ids]` | `@m.xcell.X.mMODEL[id]` |
| wire RC of the test nets | the flow's `platforms/ihp-sg13g2/setRC.tcl`, Metal2 to Metal4 | `platforms/sky130hd/setRC.tcl`, met2 to met4 |

Only the sky130 tt corner is built so far. A sky130 deck loads its model library in about 5 s against 0.13 s for sg13g2, measured on the harness of nor3_2 of each kit in one ngspice session on one core, so each worker keeps the harness that it has loaded and takes that harness's queued work first, and workers that change harness take one that no other worker holds. Loading the three harnesses of sky130_fd_sc_hd__ebufn_4 twice over in one ngspice session took 4.8, 11, 22, 32, 34 and 51 s of CPU time, so a sky130 worker starts a fresh ngspice for each harness. The output stage of sky130_fd_sc_hd__ebufn_4 drives Z through four parallel fingers on each side, and the second disable reading takes the first finger, because fingers that share nets, gate, model and size carry equal shares of the current. The shipped sky130 Liberty gives the disable transitions of that cell as scalar tables of 0, which the reader keeps apart from the tables and the findings hold against the own tables, and it gives Z a single `capacitance`, which stands for both edges when the load index moves to the measured capacitance of Z. A shipped index that began below the pin's own capacitance would hold a load that no net can give, and `characterise` refuses it. At a slow input the sky130 disable end point comes before the input's threshold crossing, so a disable delay may be negative, as the shipped tables' are. An end point before the input ramp starts still fails.

Thresholds, slew derate and units come from the shipped header. The input is a straight ramp whose time between the slew thresholds equals the index slew times the derate. Delay runs from the input's threshold crossing to the output's, and the table slew is the time between the output's slew thresholds divided by the derate.

Arcs and side states come from the Liberty `function` by the Boolean difference. Each related pin and sense gets one arc without `when`. Where the sense depends on the side state, as on sg13g2_xnor2_1, the arc without `when` is `non_unate`, and each sense also gets one arc per cube of a minimal cover of its side states, whose `when` and `sdf_cond` name only the deciding pins, such as `B` and `(B == 1'b1)`. Every arc's delay table carries, at each index point, the slowest side state that the arc allows. Its transition table carries the slew of one state whose delay ties with the slowest there, within 2.5 % or 1 ps, whichever is larger. Of the tied states it takes the one that ties at the most index points of the table, the earlier in group order between equals, so that the table keeps one state wherever the ties allow. On sg13g2_xnor2_1 the two states' delays tie within a fraction of a percent over much of each table while their slews differ by a factor of 1.95 to 4.23 at every index point of the rise tables of characterisation run 87e67da37a8cc992, and a table that followed the slower state point by point would alternate between those slews, so that interpolation between its points gives a slew that no state has.

Side states are screened before the full grid. Every state is simulated at the four corners and the centre of its grid, and a state is near the slowest if its delay comes within 2 % of the slowest state of one of its arcs at one of those points. Only near states get a full grid. A near state whose delay and transition agree with those of a slower near state of the same arcs within 0.1 % or 0.1 ps, whichever is larger, at all five points needs no grid of its own, because that slower state's grid carries it. Such states differ only in inputs that the switching path never reaches, such as the unselected data inputs of sg13g2_mux4_1. The screen sets, with the carrier of each state, are written to `build/reports/screening_CORNER.md`.

Each table starts on the shipped index of its own arc. Second differences along each axis predict where bilinear interpolation misses. Those midpoints are simulated for the side states that give the tables at either end of their interval, and a midpoint that interpolation misses by more than 1 % or 0.5 ps, whichever is larger, joins that table's index, up to 13 points an axis. A midpoint that joins the index is then simulated for every state with a full grid. Delay and transition of one output edge share one index, because one transient gives both.

Every arc is then checked between its index points against the arcs bound, 5 % or 2 ps, whichever is larger. The check simulates two kinds of point, each for every state with a full grid, on full axes too.

| point | where the check simulates it |
|---|---|
| middle of an interval | the geometric middle of each interval of one axis whose second differences predict a miss of at least half the bound, on each index line of the other axis that predicts it |
| centre of a cell | the geometric middle of both axes, in each table cell whose predicted misses along slew and along load add up to the same share of the bound, once every middle holds or its axis is full |

A cell's centre is judged on the sum because bilinear interpolation misses at the centre by about the misses at the middles of its slew and load edges together, so a cell can miss at its centre where neither edge does. The delay at a point is held against the slowest state, and the transition against the slew of each state whose delay ties with the slowest within the same bound. A middle that misses by more than half the bound joins the index, up to 20 points an axis, because points that the check does not simulate, such as the quarter points of a cell, can miss by more than those it does. A centre that misses by as much adds its middle on the axis with the larger predicted miss, or on the other where that axis is full. The check then runs again on the new index. A transition that misses between points whose tables come from different states joins no index, because the change of state stays inside an interval or a cell however many points are added. The check sees no point that it does not simulate, so a miss inside an interval or a cell whose index values predict none stays unseen. `tests/test_enable_between_points.py` therefore simulates the enable arc of each library's ebufn_4 at the centre and the four quarter points of every cell between the last five index slews and the first five index loads, and at the middles of the first three load intervals on the upper half of the index slews, both edges of Z, and holds delay and transition within the arcs bound. `tests/test_default_arcs.py` does the same for the xnor2_1 arcs at named and drawn points. An arc that still misses the bound itself is left out of the written library and named with its largest miss in the library's header comment. Where the grid holds one arc, its timing group is left out. Where it holds an arc without `when` and `when` arcs, only the group that misses is left out, so the `when` arcs of sg13g2_xnor2_1 stay when its arc without `when` goes. The Ceff check passes over an arc without `when` that is left out, and a timed path then takes the `when` arc whose condition holds at its stage's held levels.

Input pin capacitance is the charge the driving source delivers over the input ramp, divided by the swing. It is read at the smallest index load, for a rising and a falling input apart, at every index slew of each side state with a full grid of its own and at the smallest and the largest index slew of every other state, which screening simulated there. It grows with the input slew, because a slow ramp is still moving when the cell's internal nodes switch and pull their Miller charge through the pin. The Liberty gets these attributes for each input pin.

| attribute | value |
|---|---|
| `rise_capacitance`, `fall_capacitance` | the largest reading over index slews and side states |
| `rise_capacitance_range`, `fall_capacitance_range` | the least and the largest over index slews, each slew at the largest of the side states read at it |
| `capacitance` | the mean of the rise and fall values |

A current-controlled source in the harness mirrors the pin current into a capacitor, so ngspice integrates the same charge a second time. At the slew and side state behind each written value, the two readings must agree within 3 % or 0.1 fF, whichever is larger, or the stage fails.

The three-state output of sg13g2_ebufn_4 is measured with three benches of its own.

| arc | bench | end point |
|---|---|---|
| `three_state_enable` (TE_B falling, `negative_unate`) | A at its final level throughout; a conductance holds the disabled Z at the other rail, lets go, and TE_B then enables with the index ramp | Z crossing the delay and slew thresholds, so the edge is a full swing |
| `three_state_disable` (TE_B rising, `positive_unate`) | an ideal source holds Z at the rail opposite to the one the driver holds | the source's current falls to 10 % of its enabled value; the transition runs from 80 % to 20 % of it |
| pin capacitance of Z | TE_B high, Z driven like an input, A at either level | charge over the ramp, as for an input pin |
| pin capacitance of TE_B, rising | A at either level, the enabled cell drives Z at A's level into the smallest index load, and nothing drives against it | charge over the ramp, as for an input pin |
| pin capacitance of TE_B, falling | the enable bench at the smallest index load, Z let go from the other rail before TE_B falls | charge over the ramp, as for an input pin |

TE_B's rising charge is read on every disable grid's index slews with A at each level. The disable bench is no place for it, because there the output stage conducts into the source that holds Z until it turns off, and that contention pulls Miller charge through TE_B that no working bus presents.

The disable end point is read a second time from the channel current of the output transistor that held Z, XP3 for the pull-up and XN2 for the pull-down, at the smallest and the largest index slew of each edge. The two readings must agree within 5 % or 2 ps, whichever is larger. Where they do not, `characterise` prints the miss, leaves that disable timing group out of the written library, names it with its measured error in the library's header comment and goes on with the other arcs. A missing or broken reading still fails the stage. The extracted library leaves out the same group, because only the plain netlist names the output transistor, so `characterise --netlist extracted` needs the plain record of a three-state cell at the same corner. The findings list such a group under its own heading and compare none of its shipped tables. A job file may also list arcs under `[[left_out]]`, each with its corner, netlist, cell, related pin, timing type, output edge and a point off the index. `characterise` simulates that point at the slowest side state, leaves the arc out where its table misses there by more than 5 % or 2 ps, and names it in the header with that miss. An entry whose table holds at its point, or that matches no arc of its cell, fails the stage, so no entry outlives its cause (tests/test_left_out.py). Neither job lists one, because the check between index points finds such misses itself. The enabling transistor (XP2, XN3) turns off before the stack's inner node stops feeding Z, reads 10.6 to 23.8 ps early and misses the bound at three of the four readings (tests/test_threestate.py), so it is no second reading. A conductance holds Z within 1 % of its starting rail until TE_B switches, at the smallest and the largest index slew and load of both enable edges (tests/test_threestate.py).

Liberty reads a disable arc's rise tables as the output leaving 0 and its fall tables as it leaving 1. Z holds its own capacitance, which the Liberty writes as it does for an input, and the load index is the total on the net, as OpenSTA uses it: the shipped external loads plus the measured capacitance of Z for the edge. Each deck's capacitor is the index less that capacitance.

Where the output transistors share one internal gate net, as `net1` of sg13g2_buf_8 does, the tool cuts the output stage out of the kit netlist. The stage holds every device on a source-drain path from the output to a rail, with any other gate held at its side-state level, an internal one such as `net21` of sg13g2_ebufn_4 at the level that the whole cell settles to, found switch by switch. A harness of its own drives that net alone over the arc's loads with a near step, 1 ps between the slew thresholds, because the method of the reference text assumes a step, and the switch-resistance fit takes R, t0 and Cp from that sweep. A ramp of the smallest index slew leaves part of itself in t0: on sg13g2_buf_8 it gives Cp 46.17 fF rising and 55.58 fF falling, against 24.51 and 26.87 fF from the step and a small-signal charge of 21.37 and 21.67 fF from ngspice AC runs of the same stage (tests/test_output_stage.py, which holds the step within a factor of 1.4). The report keeps the fit at the smallest index slew, the fit from the net's crossing inside the whole cell and the fit of the whole delay beside the step's.

The textbook study checks the method on the 0.6 um inverter of Application-Specific Integrated Circuit Design, Figure 2.1.3 and Section 2.2, before it is trusted on the kit. `parasitics.py` holds the junction, overlap and gate capacitance formulas of Table 2.2.2 and the Level 3 cards of Table 2.1.1 as the parameter set `TEXTBOOK_LEVEL3`, with the reading of the garbled conversion written beside it. The inverter is rebuilt as an ngspice Level 3 deck, its load sweep goes through the same switch-resistance fit as the kit cells, and its R, t0 and Cp stand beside the text's 817 ohm and 1281 ohm as a comparison. ngspice's operating-point capacitances of both transistors are set against the formulas. Junction and overlap capacitances must agree within 1 % or the command fails, and gate capacitances are compared region by region with the cause of each difference.

### Extraction

The shipped tables were characterised with layout parasitics, so the tool characterises each cell a second time from a netlist extracted from the kit's layout. `impedance-audit extract` reads the kit's stdcell GDS into Magic with the kit's own magicrc and technology file, extracts each cell with devices and capacitance, coupling included, and no resistance, and writes it with `ext2spice cthresh 0`, so that no small capacitor is dropped. Magic names devices and internal nets afresh and splits fingers, so sg13g2_ebufn_4 comes out as X0 to X19. The tool rewrites the subcircuit's port list in the kit netlist's order and matches the cell to the kit netlist with netgen, with the kit's set-up file and the capacitors left out of the match. A cell that does not match stops the stage with netgen's own lines, and no plain netlist stands in for it.

Each matched netlist is written to `build/extracted/ihp-sg13g2/CELL.spice` with a key beside it. The key covers the GDS, the technology file and every file that it includes, the magicrc, the netgen set-up, both scripts, the cell's kit netlist and the versions of Magic and netgen, so a change to any of them extracts the cell again. Extracting and matching the eight cells took 0.8 s in the full extracted build (characterisation run 3d7e5e4907795589).

`impedance-audit characterise --netlist extracted` runs the same grids on these netlists and writes `build/lib/CORNER/sg13g2_impedance_CORNER_extracted.lib`, whose header names its netlists. Every measurement on an extracted cell is made at its ports. Two readings stay on the plain netlists, because they name devices inside the cell: the switch-resistance fit, which cuts the output stage by device names, and the second reading of the disable end point from the output transistor's channel current. The held-Z disable bench itself needs no device inside the cell.

The extracted capacitance is read a second time by hand. `tests/test_extract.py` reads the Metal1 of sg13g2_inv_1 from the GDS, takes the piece under the Y label and adds its area and perimeter capacitance over the field and the sidewall coupling to the nearest other Metal1 across each edge, with the nominal values of the kit's extraction rules. It gives 0.55 fF against 0.465 fF that Magic extracts on Y, and holds the two within 30 %, so a factor of 2 either way fails.

### Test nets and pi models

Nets are RC trees read from SPEF. `interconnect/spef.py` reads and writes IEEE 1481 SPEF with its units, name map, `*CONN`, `*CAP` and `*RES`, and roots each net's resistors at its driver. A garbled, truncated or unit-less file fails with the file and line, and a net whose resistors do not form a tree from its driver fails with the net's name. A coupling capacitor is grounded at its full value on this net's node and counted, never dropped.

`impedance-audit nets` generates the project's test nets with a fixed seed from the per-micron wire resistance and capacitance of Metal2 to Metal4 in the flow's sg13g2 platform, from 10 um to 2 mm, with one to eight sinks. Each of the six drivers drives two nets, and every sink is an input pin of one of the six. The SPEF holds only the wire, as a router writes it, and each sink takes the pin capacitance of the own Liberty for the edge. Three nets have names of their own, because the checks that follow always use them.

| net | wire | driver |
|---|---|---|
| `pi_single` | one resistor between two capacitors | sg13g2_xnor2_1 |
| `m2_line_2mm` | 2 mm of Metal2 in 20 sections, about 5 kohm and 340 fF | sg13g2_nor3_2 |
| `tree_8sinks` | 1 mm of Metal3 branching to eight sinks | sg13g2_buf_8 |

`interconnect/pimodel.py` computes the first three moments y1, y2 and y3 of each tree's driving-point admittance in one pass from the sinks to the driver, and reduces them to a pi model with C1 at the driver: C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3. A net with no resistance reduces to C1 alone. It also gives the Elmore delay and the second moment of each sink. `interconnect/acmoments.py` reads the same three moments a second time from an ngspice AC analysis of the whole network at low frequency, and the unit tests hold the two within 1 % on the three named nets.

`interconnect/netdeck.py` writes the whole network of a SPEF net into a deck, one resistor per SPEF resistor and one capacitor per node with the sink's pin capacitance added, and names one probe per sink. Direct ngspice runs load a cell with these lines, never with the pi model.

`scripts/sta_nets` runs `sta/read_nets.tcl` in OpenSTA. It reads the own Liberty, links each net's Verilog, reads its SPEF and reports the driver arc with `report_dcalc`. Any warning or error, or a missing report, fails the step.

### Effective capacitance

`impedance-audit ceff` sets the delay that the own Liberty gives at the effective capacitance of a net against ngspice runs of the cell with the net's pi load. It takes every combinational arc and output edge of the built cells with every test net, at one point each drawn with a fixed seed off the index, and adds the named case, 2 mm of Metal2 unscaled into the rising output of sg13g2_nor3_2 from each of its inputs. A draw picks the input slew and the net size uniformly in the logarithm inside the arc's index, and scales every resistance and capacitance of the net by one length factor so that C1 + C2 is the drawn load, sink pins included. Every drawn point is judged, whatever length of wire the scaling gives.

The driver is the arc's output current. `interconnect/currentdriver.py` reads it from a DC sweep of the output in ngspice, with the related pin at its final level and the side state of the direct run held, at 49 biases from 0 to the supply. The current switches on along a linear ramp, and the output's own capacitance sits beside the load. The ramp's length, its start and that capacitance are fitted by least squares to the own Liberty's delay and slew at six loads around the current Ceff, and the driver into a capacitor has a closed form. Into the pi model the two node equations are integrated. Ceff is the single capacitor that holds, at the delay threshold, the charge that C1 and C2 have taken when the near node reaches it. The own capacitance holds the same charge on both sides and drops out. The iteration starts at C1 + C2, refits the driver at each step and stops when Ceff moves by less than 0.1 %. Each fit refines the best start of a grid of ramps and own capacitances. A slow input lets ramp and own capacitance trade places, so the fit can have two minima, and an iteration that takes each in turn never settles. Where the first iteration runs 30 steps without settling, a second one refits from the three best starts and keeps the least cost. sg13g2_buf_8 rising at ff with a 2 ns input on 1.3 mm of Metal2 needs it, with minima at a residual of 0.8 % and 2.5 % (tests/test_currentdriver.py). Refining three starts everywhere moved other points onto minima of nearly equal cost that hop the same way, so it stays the second try. The iteration fails with its last steps in the message when the second one does not settle either, or when Ceff leaves the interval from C1 to C1 + C2. A three-state output's own Liberty capacitance for the edge is added to C1, because its load index includes it, and not to the ngspice deck.

| figure | how it is found |
|---|---|
| driver delay | the own Liberty at the drawn slew and Ceff |
| driver slew | the near node of the pi model between the slew thresholds, under the fitted driver |
| slew at Ceff | the own Liberty at Ceff, printed beside the driver slew |
| tree delay | the near node of the whole RC tree under the driver fitted at Ceff, from the input's threshold |
| sink delay | each sink of the whole RC tree under that driver, from the input's threshold |
| sink slew | each sink of the whole RC tree between the slew thresholds |
| Elmore sink delay and slew | the driver delay plus the tree's Elmore delay to the sink, and the driver slew and the tree's spread from its second moment added in quadrature, given beside |

`interconnect/tree.py` integrates the node equations of the whole tree, sink pins included, with the fitted driver's current source and own capacitance at the root. Each implicit step takes one pass from the leaves to the root and one back. The ramp's end, where the drive has a corner, is a step boundary, the first step after the start and after the corner is a trapezoidal one and the others use the second-order backward difference formula, with 3,000 fixed steps over the drive's time scale in plain floats. The pi's own node equations are this tree of two nodes. On a hand net of two resistors and two capacitors behind an ideal 50 ps ramp, the sink's delay and slew agree with ngspice within 1e-5 of their values, while swapping the two capacitors moves the delay by 31 %, and on a lumped load the crossings agree with the closed form within 1e-6 (tests/test_tree.py).

ngspice runs every point twice, with the same side state and input ramp.

| run | load on the output | judges |
|---|---|---|
| pi | C1, R and C2 reduced from the three moments of an ngspice AC analysis of the whole network, sink pins included | the driver delay of every drawn point, and the driver slew, printed |
| whole | the whole network from the SPEF, one element per SPEF element | the named case, the sink delays, the tree delay and the reduction error of the pi |

The pi of the reference runs comes from `acmoments.py`, which fits the moments to the AC admittance and reduces them by code of its own, never through `pimodel.py`. A fault in the project's pi model therefore moves only the prediction. For the named line, whose 20 sections hold 5,070 ohm and 338.2 fF, that pi gives C1 56.73 fF, R 2,438 ohm and C2 281.5 fF, within 1 % of C/6, 12R/25 and 5C/6 (tests/test_acmoments.py).

A delay passes within 5 % or 2 ps of its reference, whichever is larger. Three spec rows of `signoff run` judge the largest error over its bound: `ceff_delay` over every drawn point against the pi run, `ceff_named` over the named case against the whole run, and `sink_delay` over every sink of every point against the whole run. The reduction error is the pi run's delay against the whole run's. A single pi does not hold the early response of a strong driver into a long resistive wire, so the points where it passes 5 % or 2 ps lie on nets scaled to several millimetres. The report gives it at every point and the worst point of each arc, and beside it the tree delay, the near node of the whole tree under the driver fitted at Ceff. In the committed reports of all three corners the tree delay holds within the bound at every point.

Two other drivers stand beside the judged one in the report. The switch-resistance driver is a voltage ramp as long as the input's behind the arc's R from `switchres.py`. In `reports/ceff_tt.md` it lies 13 % above ngspice on the named case, because a linear resistance does not saturate as the output transistors do (doc/design_review.rst, row 12). Its waveform into the pi model has a closed form from the two poles of the circuit (`interconnect/ceff.py`). For a step behind 200 ohm into C1 = 50 fF, R = 500 ohm and C2 = 250 fF it gives a 20 % to 80 % time of 75.6 ps at the near node and a Ceff of 59.9 fF, and ngspice runs of the same circuit with a 1 ps and a 100 ps ramp agree with its delay and slew within 0.01 % (tests/test_ceff.py). A resistor's current fed through the node equations gives the same times within 0.1 % (tests/test_currentdriver.py). The table driver takes its resistance from the delay slope at C1 + C2 over ln 2, the slope of a step behind a resistor, and at each Ceff fits the ramp whose output into Ceff meets the table's delay and slew there.

Neither driver model is read by a tool, so `interconnect/playback.py` writes both as ngspice circuits and plays them back into the pi of the AC moments at the first drawn point of each arc and edge off the named net: the switch-resistance driver as a ramp behind R, and the output-current driver as a current source that follows the swept current against the node voltage, switched on by its fitted ramp, beside its fitted own capacitance. A three-state output's own capacitance joins the near end, as in the prediction. Each played-back driver delay is set against the transistor netlist's pi run. The spec row `playback_current` holds the output-current driver within 5 % or 2 ps, and the switch-resistance driver's error is printed. The report lists every played-back point. A resistor's current played back through the current-source circuit gives the closed-form crossing of a step behind R within 0.5 %, while swapping C1 and C2 moves it far past that (tests/test_playback.py).

The DC sweep is read a second time by a transient of sg13g2_nor3_2 into 5 pF for each output edge. Its 20 % to 80 % time agrees with the sweep's current integrated over the same part of the swing within 1 % (tests/test_currentdriver.py).

#### The same report on every machine

The committed report must come out the same on any machine, so the driver's numbers do not depend on the machine's BLAS kernels or thread count.

- The fit works on three parameters scaled to about one: the ramp's logarithm over the input's full ramp, the start plus half the ramp over the first table delay, and the own capacitance over the first load. Where every crossing lies past the ramp, the tables fix only the start plus half the ramp, so a weak pull of 1e-4 draws the ramp towards the input's full ramp there and leaves a ramp that the tables fix within 1e-4 of its value (tests/test_currentdriver.py).
- The fit's damped Gauss-Newton steps and the node equations run in plain floats with fixed steps, where an adaptive solver's choice of steps moved its result by its own tolerance. The points are predicted in worker processes, and each prediction is the same whichever worker takes it.
- The report gives times, capacitances and resistances to three significant digits, because Ceff settles to 0.1 %, and errors to 0.1 %.

A unit test predicts the named case and two other points under the OpenBLAS kernels Haswell, Prescott and SkylakeX and one and two threads, and holds every report line and every unrounded figure equal (tests/test_ceff_check.py).

The command prints the figures as `name = number` lines and writes `build/reports/ceff_CORNER.md`, whose committed copy is `reports/ceff_CORNER.md` for each corner.

### OpenSTA as a peer

`impedance-audit ceff` also writes every point, the named case included, into one design with its scaled net in SPEF and runs OpenSTA's `report_dcalc` on it with the own Liberty, the drawn input slew and the side state that the check holds, once with the default delay calculator and once with `arnoldi` (`interconnect/peer.py`, `sta/dcalc_peer.tcl`). Any warning, error or report line that the parser does not know fails the run. OpenSTA's driver delay and slew are those its timing graph takes, because `report_dcalc` prints no wire and, under `arnoldi`, prints the lumped table figures rather than the ones timing uses. A sink's delay is that driver delay plus the wire's. `interconnect/peerreport.py` sets OpenSTA's figures and the project's two sets, the Ceff lookup with the Elmore sinks and the whole tree, against the whole ngspice run and writes the worst error of each figure, the named case and where the table driver and OpenSTA's default calculator part to `build/reports/dcalc_peer_CORNER.md`, whose committed copy is `reports/dcalc_peer_CORNER.md` for each corner, with every point in `build/ceff/dcalc_peer_CORNER.csv`.

### SDF

For each test-net design the command also predicts the driver arc of `sta/nets/arcs.tcl`, both edges into the unscaled net at one drawn slew, and writes SDF 3.0 to `build/sdf/CORNER/NET.sdf` with a timescale of 1 ps (`interconnect/sdfnets.py`, `interconnect/sdf.py`). The IOPATH is the own Liberty's delay at Ceff, and each sink's INTERCONNECT is the whole tree's crossing at the sink less its crossing at the near node, rise and fall apart. OpenSTA then reads each file with `read_sdf` on the net's Verilog and the own Liberty, and its annotated delays are read back arc by arc (`sta/sdf_read_back.tcl`). Each must equal the written figure of its edge within 0.01 ps, so a swapped rise and fall fails the command, as does any warning. A design whose driver arc the own Liberty leaves out gets no SDF, so the sg13g2 designs pi_single and random_pi_1, which sg13g2_xnor2_1 drives, have none, and `signoff/pending` lists that.

### Findings

`impedance-audit findings` sets the shipped Liberty of the corner against the project's own simulations of the built cells, from the plain and from the extracted netlists, and lists what a kit maintainer should look at. Each finding names the cell, the arc (related pin, output pin, timing type and `when`), the table, the index point, the shipped, plain and extracted figures, the error and what to change.

| kind | raised when | what to change |
|---|---|---|
| `table` | a shipped entry differs from the extracted table at the same index point by more than 5 % of the extracted value and by more than 2 ps | write the extracted value |
| `logic` | a shipped combinational arc without `when` runs faster than the slowest side state that it allows by more than the table bound, and another side state matches the shipped table better | write the slowest state's tables; the finding names that state and the one the shipped table matches |
| `ceff_index` | the Ceff of a test net, for an arc of its driver at the first or last shipped index slew, lies outside the arc's shipped load index | extend `index_2` to cover it, or drive the net with a stronger cell |
| `monotonic` | a delay or slew table, shipped or own from either netlist, falls as load rises, or a slew table falls as input slew rises | recharacterise; every falling pair is listed |
| `pin_capacitance` | the largest extracted rise or fall reading differs from the top of the shipped range, or the least from its bottom, by more than 3 % and 0.1 fF; a pin with no shipped range is compared with its reading at the smallest index slew | write the extracted value |
| `single_capacitance` | the shipped file gives one value for a pin whose largest extracted rise and fall readings differ by more than 3 % and 0.1 fF | write the extracted rise and fall values apart |
| `nonlinear_delay` | the switch-resistance fit of an arc departs from the line | the load range where a single R holds |
| `three_state_capacitance` | the extracted capacitance of a disabled three-state output, per edge, differs from the shipped value by more than 3 % and 0.1 fF | write the extracted value |
| `transition_equals_delay` | a shipped transition table equals the delay table of the same arc and edge, entry for entry | recharacterise the transition table |
| `stuck_entries` | three or more neighbouring shipped entries along input slew, or along load outside a disable table, hold one value within 0.01 %, while the extracted entries at the same points spread by more than 5 % of their largest and 2 ps | recharacterise; the run and the extracted values are given |

The shipped tables were characterised with layout parasitics, so a table or capacitance finding names its value from the extracted netlist. It is resolved, with the extracted figure as the value to write, where the extracted simulation differs from the shipped entry by more than the bound. Where the plain simulation differs and the extracted one does not, the difference is the layout's. No finding is raised, and the report counts such cases by kind and cell as differences of the layout. Logic, Ceff index and non-linear delay findings come from the plain netlists and stay open, as do the checks of the tables' shape. A three-state output's load index holds the pin's own capacitance, so its tables are matched at the same external load, the shipped index less the shipped capacitance and each own index less the capacitance measured on its netlist. A disable table is flat over load by definition, so flatness alone is no finding there. A `transition_equals_delay` finding has no measure of its own, so its severity is 1.

Severity is the error over its bound: 5 % or 2 ps for tables and for the simulated spread under stuck entries, 3 % or 0.1 fF for capacitances, the end value of the index for a Ceff outside it, the table bound at the larger entry for a falling pair, and the fit's own bound for a non-linear delay. Findings come worst first, and equal severities are ordered by cell, arc, table and index point, so that the order never depends on the input order.

Every shipped table is compared. The own Liberty writes each arc without `when` and one `when` for each cube of a minimal cover of the side states that set its sense. A shipped `when` group with another condition, such as the 17 single-state groups of sg13g2_a221oi_1, is simulated by `characterise` on its own shipped index at the slowest side state that its condition allows, on both netlists, and its table is kept in the record under `shipped_when`. Conditions match by their truth table over the cell's inputs, however they are written.

A `logic` finding asks whether the kit characterised the wrong side state. At every shipped index point the slowest state is the own table of the arc without `when`. Where the shipped entry falls below it by more than the table bound, the side states are matched against the shipped table at the five screen points, where every state was simulated, and the state whose largest miss over its bound is least matches best. The finding is raised when that state is not the slowest one, at the point of the largest shortfall. A shipped table that is below every state is a table finding only, because no side state explains it.

| output | content |
|---|---|
| `build/findings/findings_CORNER.csv` | every finding, worst first, with the shipped, plain and extracted figures, for tools |
| `build/reports/findings_CORNER.md` | the runs of both netlists, counts by kind and cell, resolved and open findings, the differences of the layout by kind and cell, the worst ten, how shipped `when` groups are simulated, and the error medians by arc class on both netlists; `reports/findings_CORNER.md` is its committed copy for each corner |
| `build/reports/findings_CORNER_delay.png`, `findings_CORNER_slew.png` | histograms of shipped less extracted, in percent, at every compared index point, one panel per arc class (positive unate, negative unate, non-unate, three-state enable, three-state disable); the committed copies are in `reports/` |
| `build/reports/findings_CORNER_sample.md`, `build/findings/findings_CORNER_sample.csv` | the same for the cells given with `--cell`, as CI runs it on its sample |

### Timed paths

`impedance-audit paths` generates ten paths with a fixed seed and writes each as Verilog and SPEF to `tests/cases/paths/` (`impedance_audit/paths.py`). Each path chains four to eight of the eight cells. Every stage drives an RC tree of the test nets' wire model to the next stage's input and to one to seven side loads, inputs of further cells whose other inputs are tied to 0 and whose outputs are open. Each stage holds its other inputs at a side state that makes its output follow the path, by the Boolean difference. `impedance-audit timing` then times every path from a rising and a falling launch at a slew drawn inside the first stage's index, four ways (`impedance_audit/pathtiming.py`).

| timing | how |
|---|---|
| ngspice, the reference | the whole path on the kit's transistor netlists, side loads and every tree from the SPEF included, with a largest step of 1 ps (`impedance_audit/pathsim.py`) |
| OpenSTA from the Liberty | `report_checks` with the own Liberty and the SPEF, the default calculator and `arnoldi` (`sta/time_path.tcl`) |
| OpenSTA from the SDF | the same with the project's SDF of the path in place of the SPEF |
| the project's chain | each stage's delay from the own Liberty at the Ceff of its output-current driver, each wire from the whole-tree solution under that driver, and each sink's slew handed to the next stage; the SDF carries these figures |

Each ngspice run of a path is cached in `build/cache/` under a key of its deck, every model and netlist file that the deck reaches, the OSDI models, `.spiceinit` and the ngspice binary, so a second `timing` with the same decks reads the runs back (tests/test_paths.py). The sign-off bench and the SDF fault time the paths again without simulating them.

The arrival at every stage output is set against ngspice's. Two spec rows of `signoff run` hold the worst error at any path's end within 10 % of ngspice: `path_liberty` for OpenSTA from the Liberty with its default calculator and `path_sdf` for OpenSTA from the SDF. The fault `sdf_iopath_swap` swaps rise and fall in one IOPATH of every SDF file and must fail `path_sdf`. The report `build/reports/paths_tt.md`, whose committed copy is `reports/paths_tt.md`, gives every stage of every path. A two-stage path by hand, the inverter's delay from its table at the lumped load, the wire's Elmore delay and the NAND's delay, agrees with OpenSTA term by term within 25 % (tests/test_pathtiming.py). `scripts/path_steps` halves the largest step of the ngspice runs on a path and prints how far each arrival moves. On path_8, whose shortest stage delay makes the step weigh most, it moved no arrival or stage delay by more than 0.0113 %. It is a measurement and `make check` does not run it.

### Mapping

`impedance-audit mapping` maps the small combinational design `tests/cases/mapping/small_logic.v`, which asks for an XNOR, a 4:1 multiplexer, an AND-OR-invert, a three-input NOR, a NAND, an inverter and a buffer, with Yosys `abc -liberty` onto each written library (`impedance_audit/mapping.py`, `yosys/map.tcl`). The ABC script is the combinational part of Yosys's default one, because its `scorr` step warns on a design with no register. The mapped netlist must hold only cells of that library, at least three kinds of them, and no Yosys gate or constant, since the libraries have no tie cell. OpenSTA then times it with the same library against a virtual clock of 10 ns, with 0.1 ns input transitions and 5 fF output loads (`sta/time_design.tcl`). A warning or error of either tool, or a report line that the reader does not know, fails the command. It writes `build/reports/mapping.md`, whose committed copy is `reports/mapping.md`.

### Two kits side by side

`impedance-audit kits` sets the cells of the default job beside their sky130A counterparts and writes `reports/kits_tt.md`. It runs no simulation. Each row pairs the two cells of one function, the cell's name without its library prefix, so sg13g2_nor3_2 and sky130_fd_sc_hd__nor3_2 both give nor3_2.

| part | source |
|---|---|
| R, t0 and Cp of each arc and output edge | the switch-resistance fit on each kit's records |
| weakest switch of each function and output edge | the arc with the greatest R in each kit, with the ratio of the two |
| rise and fall capacitance of every input and of the three-state output | the records |
| kit median error of the plain library | signoff's reference figure from `build/signoff/NAME/report.json`, named with its signoff version |
| Ceff worst driver delay error over its bound | each kit's Ceff report |
| findings by kind | each kit's findings CSV |

The report names the characterisation run of each kit's records and the command that made it. Build its inputs first: `characterise`, `ceff` and `findings` of both jobs at the corner, and `signoff run` of `signoff/sg13g2.toml` and `signoff/sky130hd.toml`. The command stops with the command to run where an input is missing or garbled, where a Ceff or findings report comes from other records than the present ones, and where a function, arc or pin is in one kit only. With `--job` given twice it sets two other jobs side by side, `--corner` reads another corner and `--out` writes the report elsewhere.

### Own models against ngspice

`impedance-audit histograms` sets the project's own models against ngspice by the same arc classes and judges nothing. It reads the own Liberty, the arcs check of `build/signoff/sg13g2/report.json` and `build/ceff/ceff_CORNER.csv`, the table of every Ceff point that `impedance-audit ceff` writes. Each signoff item is classed through the own Liberty's timing group that it names. Each error is the predicted figure less ngspice, in percent of ngspice.

| figure | predicted | ngspice |
|---|---|---|
| delay | `table_ps` of signoff's item | the largest of the item's ngspice runs over the side states, because each table carries the slowest state |
| slew | `table_ps` of signoff's item | the nearest end of the range of the item's ngspice runs, because the report does not name the slew of the state with the slowest delay |
| Ceff delay | the own Liberty at Ceff | the pi run for a drawn point, the whole run for the named case |

It writes `build/reports/models_CORNER.md` with a picture each for delay, slew and Ceff delay on fixed bins. It fails, naming the file, when an input is missing, the signoff report was made from another Liberty or the Ceff table from another characterisation run, and it fails, naming the item, when an item maps to no single timing group. `make check` runs it after the sign-off run, so no `[[rebuilt]]` entry holds the committed copies, `reports/models_CORNER.md` and `reports/models_CORNER_*.png`, equal to the built ones. Refresh them with the other reports.

## Set-up and use

You need the machine's ngspice 45 with libngspice, OpenSTA (`sta`), Magic 8.3 and netgen, Python 3.12 and the `signoff` command, and two folders that the environment names.

| variable | what it must hold | default in `make` and `scripts/check` |
|---|---|---|
| `PDK_ROOT` | the kits, with `ihp-sg13g2` and its `libs.tech/ngspice/.spiceinit`, `libs.ref/sg13g2_stdcell` and the ngspice models, and `sky130A` with `libs.tech/ngspice/spinit`, `libs.tech/combined` and `libs.ref/sky130_fd_sc_hd` | `/opt/pdk` |
| `FLOW_HOME` | the flow folder of OpenROAD-flow-scripts, whose `platforms/ihp-sg13g2/setRC.tcl` and `platforms/sky130hd/setRC.tcl` give the wire RC of the test nets | `/opt/orfs/flow` |

`impedance-audit nets` and `tests/test_testnets.py` read `FLOW_HOME` and fail with a message naming it when it is unset, so set it yourself when you run them outside `make`. Two commands do all set-up from a fresh clone.

| command | what it does |
|---|---|
| `make run` | installs the virtual environment and runs the default job, both tt libraries whole; `impedance-audit run --corner ss` and `--corner ff` build the other corners |
| `make check` | installs the virtual environment, then runs the unit tests, reads the test nets in OpenSTA, extracts and matches every cell, builds the sample of both libraries of each corner from a cold cache (`scripts/corner_sample`), runs the switch-resistance fit, the textbook study, and the Ceff check and the findings of each corner's sample, maps the small design with all six libraries, times the paths, builds the sky130 sample at tt from a cold cache with its switch-resistance fit, Ceff check and findings, runs `signoff run` with all three configurations and draws the histograms of the own models |

`make check` is the test command that CI runs (`.ci/run`). It prints `signoff/pending` and the time of each step. Its last step, `scripts/pending_rows signoff/pending`, fails if an accuracy figure stands on the pending list: any row of signoff's spec check, and any arcs delay or slew row or reference row. A `tool:` row may stand on an arcs or reference item, because there signoff cannot judge it and the project's own check that the row names gates it instead. Every spec row of this project judges an accuracy figure, so no reason lets one stand. The project's own rows start with `project:`.

The command `impedance-audit` has these sub-commands.

| sub-command | what it does |
|---|---|
| `run` | characterise the job from the plain netlists, write the Liberty and fit the switch resistance, then extract the cells and characterise them from the extracted netlists |
| `extract [--cell CELL]` | extract the job's cells (or only the named ones) from the kit's layout and match them to the kit netlist |
| `characterise [--netlist plain\|extracted] [--cell CELL] [--judged LIB]` | simulate the job's cells (or only the named ones) and write the Liberty and the screening report from every job cell's record; with `--judged`, write the committed library LIB with the named cells' groups built afresh in their place, and no screening report |
| `liberty [--netlist plain\|extracted] [--cell CELL --judged LIB]` | rewrite the Liberty and the screening report from the records, without simulating; with `--judged`, the judged library of the named cells |
| `switchres [--cell CELL]` | fit R, t0 and Cp of every arc from the records and write the report; with `--cell`, of the named cells, as `switchres_CORNER_sample.md` |
| `textbook` | run the textbook study and write its report; it reads no kit file |
| `ceff [--cell CELL]` | the effective-capacitance check of the built cells on the test nets against ngspice, with the sinks through the whole tree, OpenSTA as a peer and the SDF of each test-net design read back; with `--cell`, of the named cells' arcs, its outputs named `_sample`; signoff runs it on the sample as a bench |
| `findings [--cell CELL]` | the findings on the shipped Liberty from both netlists, ranked worst first, with the CSV, the report and the histograms; with `--cell`, of the named cells only |
| `histograms [--cell CELL]` | the own Liberty against signoff's ngspice runs and the Ceff delay against its direct runs, by arc class, after `signoff run`; with `--cell`, from the sample's Ceff points |
| `mapping` | Yosys maps the small design with each written library of every corner, both netlists, and OpenSTA times the mapped netlist |
| `timing` | every committed path in ngspice, in OpenSTA from the own Liberty and from the project's SDF, and by the project's chain, at tt; another corner is refused, because the paths' ngspice runs are tt's; signoff runs it as a bench |
| `paths [--out DIR]` | regenerate the timed paths as Verilog and SPEF (default `tests/cases/paths`) |
| `nets [--job FILE] [--out DIR] [--verilog DIR]` | regenerate the test nets of the job's kit as SPEF (default `tests/cases/nets`, or `tests/cases/nets_PLATFORM` for sky130A) with a Verilog netlist each (default `sta/nets`, or `sta/nets_PLATFORM`) |
| `kits [--job FILE --job FILE] [--corner NAME] [--out FILE]` | the two jobs' kits side by side, by default the default job and `impedance_audit/jobs/sky130hd.toml`, into `reports/kits_CORNER.md` |

Every sub-command but `paths`, `nets` and `kits` takes `--job FILE` (default: the embedded job `impedance_audit/jobs/default.toml`), `--corner NAME`, `--build DIR` (default: the job's `build` key, else `build`) and `-j N` (default: the cores the process may use). Give `--job impedance_audit/jobs/sky130hd.toml` to run a stage for sky130A. `scripts/sta_nets --job FILE` reads that kit's test nets in OpenSTA with its own library. A missing or garbled input stops the command with a message naming the file and, for Liberty, the line. A point whose window ends before a crossing is run again with twice the stop time, at most twice. A transient that ngspice stops for too small a time step is run again with halved steps, at most twice; a sky130 pi run of nor3_2 stopped so at the corner of its input ramp and ran with one halving.

Each worker process takes one work item at a time and writes ngspice's output to `ngspice.log` in its run folder as it comes. When a point fails or the worker crashes, only that item is retried, once, in a new worker. A second failure stops the stage with a non-zero exit. The message names the cell, the deck's hash, the point, the line of the deck or netlist that ngspice rejected, and ngspice's own last messages. ngspice does not always give the line. The tool then takes the line that ngspice quotes or numbers, or the line that gives a parameter named in ngspice's message a malformed value, and says so when it finds none.

## Results

| file | content |
|---|---|
| `build/lib/CORNER/sg13g2_impedance_CORNER.lib` | the Liberty of the job's cells at the corner from the plain netlists; `lib/sg13g2_impedance_CORNER.lib` is its committed copy for tt, ss and ff, from the full build, and in CI this file is the judged library |
| `build/lib/CORNER/sg13g2_impedance_CORNER_extracted.lib` | the Liberty of the job's cells at the corner from the extracted netlists; `lib/sg13g2_impedance_CORNER_extracted.lib` is its committed copy for tt, ss and ff, from the full build, and in CI this file is the judged library |
| `build/extracted/ihp-sg13g2/CELL.spice` | each cell extracted from the kit's layout and matched to the kit netlist, with its key in `CELL.key`; never committed |
| `build/reports/switchres_CORNER.md` | R, t0 and Cp of every arc, and R and t0 at every index slew; `reports/switchres_CORNER.md` is its committed copy for each corner |
| `build/reports/screening_CORNER.md`, `screening_CORNER_extracted.md` | the screen set of every arc that allows more than one side state, with the delays at the five screen points, for each netlist; the files of the same names in `reports/` are their committed copies for each corner |
| `build/reports/textbook.md` | the textbook inverter's R, t0 and Cp beside the text's, and the formulas beside ngspice's operating point; `reports/textbook.md` is its committed copy |
| `build/reports/ceff_CORNER.md` | every point of the Ceff check with C1, R, C2, Ceff, the looked-up delay and slew against the pi and whole ngspice runs with their errors, the tree delay and the sink errors of the tree and of the Elmore figures, the named case with its AC pi, and the pi's reduction error at its worst point of each arc; `reports/ceff_CORNER.md` is its committed copy for each corner |
| `build/reports/dcalc_peer_CORNER.md` | OpenSTA's default and `arnoldi` calculators and the project against the whole ngspice run, worst error of each figure, the named case and where the table driver parts from the default calculator; `reports/dcalc_peer_CORNER.md` is its committed copy for each corner |
| `build/reports/paths_tt.md` | every stage of every timed path, each timing's arrival against ngspice; `reports/paths_tt.md` is its committed copy |
| `tests/cases/paths/path_N.v`, `path_N.spef` | the timed paths, written by `impedance-audit paths` and committed |
| `build/reports/mapping.md` | the cells that Yosys maps the small design to with each of the six written libraries, and the worst arrival that OpenSTA times; `reports/mapping.md` is its committed copy |
| `build/sdf/CORNER/NET.sdf` | the SDF of each test-net design from the project's figures, read back in OpenSTA by every `impedance-audit ceff`; not committed |
| `build/reports/findings_CORNER.md` | the findings report with its histograms; `reports/findings_CORNER.md` and `reports/findings_CORNER_*.png` are its committed copies for each corner |
| `build/reports/models_CORNER.md` | the own Liberty and the Ceff delay against ngspice by arc class, with three pictures; `reports/models_CORNER.md` and `reports/models_CORNER_*.png` are its committed copies for each corner |
| `tests/cases/nets/NET.spef`, `sta/nets/NET.v`, `sta/nets/arcs.tcl` | the test nets, their Verilog netlists and the driver arc of each, written by `impedance-audit nets` and committed |
| `build/sky130hd/lib/tt/sky130hd_impedance_tt.lib` | the Liberty of the sky130 job's cells at tt from the plain netlists; `lib/sky130hd_impedance_tt.lib` is its committed copy, from the full build, and in CI this file is the judged library |
| `build/sky130hd/reports/*.md` | the sky130 reports of switch resistance, screening, Ceff, the OpenSTA peer and findings at tt, from the plain netlists alone; `reports/sky130hd/` holds their committed copies with the findings histograms |
| `reports/kits_tt.md` | the two kits side by side, written by `impedance-audit kits` and committed |
| `tests/cases/nets_sky130hd/NET.spef`, `sta/nets_sky130hd/NET.v`, `sta/nets_sky130hd/arcs.tcl` | the sky130 test nets from `platforms/sky130hd/setRC.tcl` on met2 to met4, written by `impedance-audit nets --job impedance_audit/jobs/sky130hd.toml` and committed |
| `build/characterise/CORNER/CELL.json`, `build/characterise/CORNER_extracted/CELL.json` | every table with its own index, the slowest side state and the state whose transition is written at each point, any arc left out with its miss, the pin charge readings behind each written capacitance, the output-stage sweeps with the step and at the smallest index slew (plain netlists only), and the tables of the shipped `when` groups that the own Liberty does not write |

The committed libraries and reports come from a full build. For each corner, `impedance-audit run --corner CORNER` builds both libraries, and `ceff --corner CORNER` and `findings --corner CORNER` follow. Then `timing`, `mapping`, both `signoff run` and `histograms` finish it. Refresh the committed files after such a build with `cp build/lib/*/*.lib lib/` and `cp build/reports/*.md build/reports/*.png reports/`, leaving out the `_sample` files. CI builds a sample and judges the committed files three ways. The sign-off runs hold each judged library, the committed one with the sample built afresh in its place, equal to the committed library. The bench `reports` judges the gate figures of the committed Ceff report of each corner. A unit test holds that every committed full report names the characterisation run of the committed library of its netlist.

## Cost

A point's largest time step is the smaller of a 200th of its step window and a tenth of the faster of the input ramp and the output edge. The step window runs to twice the estimated delay and slew after the input ramp, plus 20 ps. The run itself ends once that estimate and 20 ps after the ramp (`SETTLE_SPAN` and `SETTLE_QUIET` in `spice/deck.py`), and a missed crossing doubles it. Every time point up to the end is then the one that a run over the whole step window takes. `scripts/steps` runs 20 points of each of sg13g2_nor3_2 and sg13g2_mux4_1, drawn with a fixed seed, at these steps and at twice as many, and prints the largest difference of each figure. It was run before the run window was cut, with the same time steps. It is a measurement, not a test, and `make check` does not run it.

| cell | delay | transition | pin charge |
|---|---|---|---|
| sg13g2_nor3_2 | 0.024 %, 0.43 ps | 0.150 %, 0.66 ps | 0.017 %, 0.001 fF |
| sg13g2_mux4_1 | 0.011 %, 0.06 ps | 0.457 %, 0.66 ps | 0.019 %, 0.001 fF |

### Where the time goes

sg13g2_mux4_1 holds 10,717 of the 22,373 points and 1,812 of the 2,390 core-seconds of a tt build from a cold cache on all eight cores (run e774d1bff22fcc06). Its select arcs grow to 13 by 13 points, and the 16 side states of S0 differ enough to need a grid each. ngspice's own counters in the run of `scripts/benchmark --settings --usage 60` below give, on 60 of its points before the cut, 480 accepted and 47 rejected time points a point, 2.82 Newton iterations a time point, and 92.3 % of the transient time spent loading the matrix, which evaluates every one of its 26 PSP transistors. Device evaluation is therefore what a point costs, and fewer time points are the only saving that leaves the devices alone. The old run went on to twice the estimate of delay and slew after the ramp, far past the output's last crossing, and the same run shows the cut taking 392 time points a point in place of 480.

`scripts/benchmark --settings` holds a candidate to the settings before the cut, side by side on the same points in the harness, and fails if any delay or transition moves by more than 0.1 % or 0.1 ps, whichever is larger. Changes of the simulator options or of the step limits each moved some transition past that bound (reltol 1e-3 by 1.89 ps, trtol 2 and STEPS_PER_EDGE 8 by 0.3 to 0.4 ps, in runs with `--options` and `--steps-per-edge` on 40 points a cell of an earlier draw), because the step error of the settings is itself larger than the bound. Ending the run at one estimate holds every figure to the last digit. Its run on 60 points each of sg13g2_nor3_2, sg13g2_mux4_1 and sg13g2_ebufn_4, two of each doubling their window, on two cores:

| cell | core-seconds a point before | after | ratio | largest difference |
|---|---|---|---|---|
| sg13g2_nor3_2 | 0.058 | 0.051 | 1.14 | 0 |
| sg13g2_mux4_1 | 0.286 | 0.252 | 1.14 | 0 |
| sg13g2_ebufn_4 | 0.094 | 0.086 | 1.09 | 0 |
| all 180 points | 0.146 | 0.130 | 1.13 | 0 |

The tt plain library built afresh with the cut is byte-equal to the one built before it. The tt extracted library differs in 10 entries by at most 0.0015 % or 0.01 ps, in the sixth digit that the Liberty prints.

### Libraries

The committed sg13g2 libraries come from the runs below, each `impedance-audit characterise --corner CORNER --netlist NETLIST` from the point cache that an earlier build of all seven libraries with `-j 6` had filled, so each simulated only the points that the cache did not hold, and its time is no measure of a build. The tt extracted run used `-j 8`, the others `-j 2` beside other work on the machine. Runs of the other five sg13g2 libraries and of the sky130 library with `-j 8` and the same code simulated no point and wrote the same libraries below the header. The extraction was already cached.

| corner | netlist | points | simulated in the run | characterisation run |
|---|---|---|---|---|
| tt | plain | 23,643 | 124 | e774d1bff22fcc06 |
| tt | extracted | 21,793 | 88 | c1ae068d618e1f01 |
| ss | plain | 21,387 | 27 | 6290d02162ee6bbf |
| ss | extracted | 20,722 | 34 | 95815cf6fb4c4103 |
| ff | plain | 23,059 | 77 | 0afa3b27c7f573f1 |
| ff | extracted | 21,502 | 0 | 4615085f53e0ef4a |

The sky130 tt library was built from an empty point cache into a build folder of its own, with `--job impedance_audit/jobs/sky130hd.toml -j 6` while other work shared the machine at times. It holds 16,637 points in 2,541 core-seconds, 10 min 24 s, run 8521fc277753f074. A sky130 point costs 0.083 core-seconds on sky130_fd_sc_hd__a221oi_1 to 0.337 on __buf_8 in that run, and every load of a harness adds about 5 s.

The core-seconds are the workers' own, summed over cells and output stages.

| figure | goal of the plan | measured | run |
|---|---|---|---|
| tt library from a cold cache, 8 cores | 10 minutes | 5 min 32 s, 2,390 core-seconds, the committed library byte for byte below its header | `characterise --corner tt -j 8` into an empty build folder, nothing else running, run e774d1bff22fcc06 |
| tt library from a cold cache, 2 cores | 25 minutes | 16 min 20 s, 1,936 core-seconds, the committed library byte for byte below its header | `characterise --corner tt -j 2` into an empty build folder, pinned to two cores while the report builds ran on the other six, run e774d1bff22fcc06 |
| core-seconds a point, sg13g2_nor3_2 | 5 times fewer than one process a point | 0.055 against 0.194, 3.55 times fewer | `scripts/benchmark`, 14 points a cell, one job |
| core-seconds a point, sg13g2_mux4_1 | 5 times fewer than one process a point | 0.200 against 0.383, 1.91 times fewer | the same run |
| peak memory a worker | 1 GB | 164 MiB | the 8-core run above |

`scripts/benchmark` without `--settings` sets the harness against one ngspice process a point, on the same decks and the same points, and checks that both ways give the same delay and slew. Its harness figure holds one harness load a worker. Without that load the harness takes 0.036 and 0.179 core-seconds a point, 5.33 and 2.14 times fewer than a process. The ratio of sg13g2_mux4_1 misses the plan's goal because its device evaluations, which both ways share, outweigh the start of a process, and `signoff/pending` lists that. The tt library meets both build-time goals in the runs above. An earlier tt library, run 87e67da37a8cc992, took 11 min 37 s and 5,155 core-seconds from a cold cache on eight cores of the machine it was built on, where a point cost about twice as much, so a build's time depends on its host. The benchmark runs shared the machine with the library builds on the other cores. CI prints the time of each of its steps as well.

## Sign-off

The project needs the `signoff` command of this machine; it judges what the project built and builds nothing. Two configurations include the sg13g2 locked limits, one for each netlist, and a third includes the sky130hd locked limits. Each names the judged library of every corner that is built.

| configuration | judged libraries | netlist that signoff simulates |
|---|---|---|
| `signoff/sg13g2.toml` | `build/lib/CORNER/sg13g2_impedance_CORNER.lib` at tt, ss and ff | the kit's plain netlist |
| `signoff/sg13g2_extracted.toml` | `build/lib/CORNER/sg13g2_impedance_CORNER_extracted.lib` at tt, ss and ff | the project's own extracted netlist, `build/extracted/ihp-sg13g2/CELL.spice` |
| `signoff/sky130hd.toml` | `build/sky130hd/lib/tt/sky130hd_impedance_tt.lib` at tt | the kit's plain netlist, with the models of `libs.tech/combined` |

`signoff run` simulates each Liberty again in ngspice at its corner, reads it with OpenSTA and Yosys, compares it with the kit's tables of the same corner and plants the faults of `tests/faults/`. The plain configuration also runs `impedance-audit ceff` at each corner on that corner's sample as the bench `ceff` for its spec rows, and the bench `reports`, which prints the worst drawn, named and sink ratios of the committed `reports/ceff_CORNER.md` of each corner for three more spec rows at most 1, so that a committed report past its bound fails. Both commands read the corner from `SIGNOFF_CORNER`, which signoff sets for a bench command. The timed paths run at tt only, so the rows `path_liberty` and `path_sdf` hold `corners = ["tt"]`, and `signoff/pending` lists the paths of the other corners. The reference check holds the kit median at 25 % for the plain library and 10 % for the extracted one. Its `extracted` key makes signoff simulate exactly the netlist that was characterised, after it has checked that the netlist matches the kit netlist and holds at least half of the capacitance that its own Magic run finds.

CI cannot afford six whole libraries on two cores, so it rebuilds a fixed sample of each from a cold cache, named by corner in the `[samples]` table of each job and printed as `--cell` flags by `scripts/corner_sample CORNER [JOB]`. At tt the sample is sg13g2_nor3_2, sg13g2_xnor2_1 and sg13g2_ebufn_4, which cover negative unate, non-unate, `when`, three-state and capacitance arcs. At ss and ff it is sg13g2_nor3_2 alone, on both netlists, because it drives the named case of the Ceff check and the findings need both netlists of a cell. `characterise --judged` then writes each judged library, the committed full library with the sampled cell groups built afresh in their place. Each configuration names its judged library, `[[rebuilt]]` holds it equal to the committed one, and every fault that rebuilds a sampled cell or rewrites the Liberty reaches it. The Ceff check in CI and in the bench `ceff` runs on the sample's arcs, and the committed full report of every arc is judged by the bench `reports`. The fault `extracted_capacitors_dropped`, which raises Magic's `cthresh` past every capacitor, extracts and recharacterises sg13g2_nor3_2 into the judged extracted library. The fault is caught by `[[rebuilt]]`, because 18 entries of sg13g2_nor3_2 then move past 1 %. signoff's own rule on extracted netlists refuses that netlist too, since it holds 0 fF of the 3.84 fF that Magic finds, but it does so as an error item that a clean run never has, and signoff's fault check counts that as no catch. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the one list of unmet figures and of parts not built yet. A row whose reason starts with `tool:` marks an item where the command cannot judge the design, with what was seen. The ebufn_4 items of both configurations at every corner stand on such rows: signoff's arcs check puts the whole load index into the capacitor on Z, where the Liberty's index holds Z's own capacitance too, and `tests/test_dcalc.py` checks OpenSTA's delay calculation with each of the six libraries against ngspice on its own netlist at its corner in their place.

`signoff/sg13g2.limits.toml` and `signoff/sky130hd.limits.toml` are equal copies of the locked limits, so `signoff lock` passes. Do not edit them. Each names the six drivers and the two mapping cells of its kit, and signoff judges all eight in each configuration. The sky130hd limits name the ss and ff corners too, which have no library yet, so `signoff/sky130hd.toml` gives them no `lib`, and `signoff/pending` lists both as `project:sky130hd-corners`. The sky130 configuration has the same Ceff benches and spec rows as the sg13g2 one, at tt. Its faults are the sg13g2 ones whose part exists in that kit: the longer NMOS of nor3_2 on its delay and on its slew, the pin capacitance scaled by 1000 and the swapped xnor2 tables, each built into the sky130 judged library, and the three Ceff faults, which the bench `ceff` runs again in the fault's copy. One of the Ceff faults is not caught on sky130 and stands on `signoff/pending` as a listed miss with its figures: the swapped pi leaves the sky130 named case under its bound. At tt the sky130 sample is sky130_fd_sc_hd__nor3_2, __xnor2_1 and __buf_8, named in the `[samples]` table of its job. buf_8 is in it because the Elmore sink figures miss only where a strong driver loads a long net, so the fault `sink_elmore_only` needs it. The sky130 ebufn_4 stays out, because each of its five harnesses costs a fresh ngspice and a model load, and CI has no time for them. The ebufn_4 items of `signoff/sky130hd.toml` stand on a `tool:` row for the same cause as the sg13g2 ones, with `tests/test_dcalc.py` checking the sky130 library too.

## Packages

The specification names InSpice for the simulator interface. On Python 3.11, PyPI serves InSpice 1.6.3.3, which fails to import with a syntax error, so the project runs in a Python 3.12 virtual environment with InSpice 1.7.0.7. The other packages are served as named: liberty-parser, numpy, scipy, matplotlib and pytest, pinned in `pyproject.toml`.
