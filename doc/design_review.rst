Design review findings
======================

This table follows each finding of the design review of the architecture, each case of its second review, each finding of the review of the revised plan and each finding of the third review to the fix in ImpedanceAudit and the test or run that covers it. A row whose part is not built yet says so, and its rule stands on ``signoff/pending`` until the part is built. The runs named here are the test command ``make check`` (unit tests, the plain tt library and the extracted sample from a cold cache, ``impedance-audit ceff``, and ``signoff run`` with ``signoff/sg13g2.toml`` and ``signoff/sg13g2_extracted.toml``) and the tests under ``tests/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - Pi near and far capacitances swapped on a 2 mm Metal2 net, while the direct run used the same pi model, so the fault could not be caught.
     - high
     - Direct runs never go through ``interconnect/pimodel.py``. The whole run loads the network written from the SPEF by ``interconnect/netdeck.py``, one resistor per SPEF resistor and one capacitor per node, and the pi run loads the pi that ``interconnect/acmoments.py`` reduces by code of its own from the moments of an ngspice AC analysis (row 19). The fault ``pi_near_far_swap`` swaps C1 and C2 in ``pimodel.py``, and ``signoff run`` reruns the Ceff check on the patched copy, which finds the direct runs in the cache unchanged. In ``signoff run`` of commit 2eabe34 (its ``report.json``), the patched copy put the worst drawn point at 72.42 times its bound against the pi and the named case at 10.37 times against the whole network.
     - ``tests/test_netdeck.py`` (a hand-written two-resistor net against its written deck, line by line, and that deck in ngspice against the Elmore delay); ``tests/test_pimodel.py``; ``tests/test_acmoments.py`` (the AC pi with ``pimodel.pi_model`` broken); ``signoff run`` faults ``pi_near_far_swap`` (spec row ``ceff_delay``) and ``pi_near_far_swap_named`` (spec row ``ceff_named``).
   * - 2
     - sg13g2_ebufn_4 enable arcs started from a floating Z, and disable arcs into a capacitor never crossed 50 %.
     - high
     - Enable holds the disabled Z at the other rail with a conductance, lets go and then enables, with A at its final level throughout; switching A while disabled was tried first and left Z short of the rail, because ``net24`` shares its charge with Z. Disable holds Z with an ideal source at the opposite rail and ends when that source's current falls to 10 % of its enabled value.
     - ``tests/test_threestate.py`` (Z at the rail when enabling and at the other at the end, the held source's end point and its second reading); the disable check of ``characterise``; ebufn_4 arcs in the tt library; pending row ``sg13g2:arcs:sg13g2_ebufn_4/tt/*``.
   * - 3
     - One libngspice abort broke the whole pool and dropped cells quietly; whole point lists were lost with a crash.
     - high
     - Each worker takes one work item at a time, so a crash or a failed point is charged to that item alone. It is retried once in a new worker; a second failure stops the stage with a non-zero exit. The message names the cell, the deck's hash, the point, the line of the deck or netlist that ngspice rejected and ngspice's last messages, read from the log that each worker writes as ngspice runs. Each point is cached as soon as it is measured. The product never writes the pending list.
     - ``tests/test_engine.py``: three garbled netlist lines, each named in the message; three items where one crashes and the other two run once; reports from made-up logs; an interrupted run resumed from the cache.
   * - 4
     - Bench rows at ss and ff would fail before those corners exist, and three full corners do not fit 60 minutes on 2 cores.
     - high
     - The Ceff bench's spec rows carry ``corners = ["tt"]`` with the reason. The ss and ff corners are not built; each stands on the pending list, and CI prints each step's time.
     - Pending rows ``project:corner:ss``, ``project:corner:ff`` and ``project:corner-samples``.
   * - 5
     - A rise and fall swap on an xnor2_1 arc where the two differ by 1.5 ps could slip through.
     - medium
     - The fault swaps the rise and fall tables of B to Y ``when !A``, delay and transition both, in the Liberty writer; its build rewrites the Liberty from the records with ``impedance-audit liberty``, and it names the delay item of that arc.
     - ``signoff run`` fault ``xnor2_rise_fall_swap``.
   * - 6
     - The cache key missed the OSDI binaries, the model files reached through ``cornerMOSlv.lib`` and the simulator version.
     - medium
     - The key holds the deck, the point's commands, every file reached through ``.lib`` and ``.include``, the OSDI binaries named in ``.spiceinit``, ``.spiceinit`` itself and the libngspice binary.
     - ``tests/test_engine.py``: one changed model line misses the cache.
   * - 7
     - Charge integrated until the cell settles gave the same value for both edges, and the planned cross-check compared two different quantities.
     - high
     - Pin capacitance is the charge over the input ramp, rise and fall apart, read at the smallest index load for every index slew and side state. ``rise_capacitance`` and ``fall_capacitance`` are the largest over slews and side states, the ranges hold the least and the largest over slews, and ``capacitance`` is their mean. This replaced the first definition, the smallest index slew alone, because that is the least value over slews: the late Miller charge of a slow ramp is left out, so every driver of the pin is timed optimistic. A current mirror of gain 1000 into a 1 pF capacitor reads the same charge inside the circuit, and at the slew and side state behind each written value both readings must agree within 3 % or 0.1 fF, or ``characterise`` fails.
     - ``tests/test_pin_capacitance.py`` (largest and range in both orders, the integrator bound, refused readings); ``tests/test_refinement.py`` (readings taken from every slew); the pin check in every ``impedance-audit run``; signoff's capacitance items on every built pin.
   * - 8
     - Cp grew with input slew, every arc broke the linearity bound, R was short by ln 2, and rising outputs were rescaled as if they discharged.
     - medium
     - Delays at the smallest index slew are rescaled by ln(1/0.35) / ln 2 for both edges and fitted over the loads above the first fit's Cp; Cp comes only from that fit. R and t0 at the other slews are reported as tables.
     - ``tests/test_switchres.py``: RC steps in ngspice, discharging and charging; ``reports/switchres_tt.md``.
   * - 9
     - sg13g2_ebufn_4's load index already holds Z's own capacitance, so simulating the index as an external capacitor counted it twice.
     - medium
     - The index of Z is the shipped external loads plus Z's measured capacitance for the edge, and each deck's capacitor is the index less that capacitance. OpenSTA adds Z's written capacitance to the net and so reads the tables at that total. signoff's arcs check puts the whole index into its capacitor, so its ebufn_4 items stand on a ``tool:`` row with that evidence.
     - ``tests/test_dcalc.py`` (OpenSTA ``report_dcalc`` with the committed Liberty against ngspice on A to Z and the enable arc); pending row ``sg13g2:arcs:sg13g2_ebufn_4/tt/*``.
   * - 10
     - Every cell was budgeted at sg13g2_nor3_2's time per point, while sg13g2_mux4_1 holds 64 of the 98 side states at up to four times the cost.
     - high
     - Every side state is screened at the four corners and the centre of its grid, and only states within 2 % of the slowest state of one of their arcs get a full grid. The screen keeps every side state of sg13g2_mux4_1, so a near state whose delay and transition agree with a slower near state of the same arcs within 0.1 % or 0.1 ps at all five points is carried by that state's grid, and a candidate midpoint of refinement is simulated for the states slowest at its interval's ends, every state once it joins the index. Two runs of ``impedance-audit characterise`` on a job of sg13g2_mux4_1 alone, outside ``make check`` and with 20 time points an edge, set the two against each other. A full grid for every near state, with every state at every candidate, took 20,884 points, and carriers with candidates for the deciding states took 8,778. The two runs ended with equal indexes, and over their 5,576 table entries the written delays differ by 0.0074 % at most and the transitions by 0.066 %. ``characterise`` prints each cell's points and core-seconds, and ``make check`` each step's time.
     - ``tests/test_refinement.py`` (screen points, the 2 % bound just within and just past, the slower state in both orders, each arc's own slowest, full grids for kept states only, the matching bound in percent and in seconds just within and just past, the slower carrier in both orders, no carrier across arcs, a missing transition, candidates for the deciding states in both orders); ``reports/screening_tt.md``.
   * - 11
     - A shared 13 by 13 index grew every table to 169 points when any side state missed.
     - high
     - Every table keeps its own index. Second differences choose which midpoints to simulate; a midpoint joins the index only where interpolation misses it by more than 1 % or 0.5 ps.
     - ``tests/test_refinement.py``; the table sizes printed by ``impedance-audit run``.
   * - 12
     - A table-driven ramp into the 2 mm Metal2 net missed ngspice by 12.7 %.
     - high
     - The switch-resistance driver of the plan, a ramp behind R in closed form, misses the named net by 13 % as well (``reports/ceff_tt.md``), so the judged Ceff comes from the arc's measured output current instead (D1 below, which the revised plan takes in). The named case is judged against the whole network on its own spec row and is within 1.3 % of ngspice on all three inputs in ``reports/ceff_tt.md``. The switch-resistance and table drivers are reported beside it.
     - ``tests/test_ceff.py`` (the closed form against ngspice on the hand circuit); ``tests/test_currentdriver.py``; ``signoff run`` spec rows ``ceff_delay`` and ``ceff_named``; ``reports/ceff_tt.md``.
   * - 13
     - The sign-off run, the faults and validation had no budget, and a fault without a build never reached the built Liberty.
     - medium
     - Each fault has a build that reruns only its stage: ``characterise --cell sg13g2_nor3_2`` for the netlist fault, ``characterise`` from the cache for the capacitance fault, ``liberty`` for the rise and fall swap and ``ceff`` for the pi swap. The cache keys a netlist by its content, not by its folder, so the copy that signoff plants a fault in finds the points of the original. ``make check`` prints each step's time.
     - ``signoff run`` faults ``nor3_nmos_length``, ``nor3_nmos_length_slew``, ``pin_capacitance_x1000``, ``xnor2_rise_fall_swap``, ``pi_near_far_swap`` and ``pi_near_far_swap_named``; ``tests/test_engine.py`` (a netlist in another folder keeps its key).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - status
     - fix, or the reason for none
     - covered by
   * - 1
     - Findings would blame shipped tables and pin capacitances for layout parasitics that plain netlists leave out.
     - fixed
     - ``impedance-audit findings`` compares every shipped entry and pin capacitance with the plain and the extracted simulation. A finding is raised, resolved with the extracted figure as the value to write, only where the extracted simulation differs past the bound. Where only the plain one differs, the report counts a difference of the layout and raises nothing.
     - ``tests/test_findings.py`` (a resolved table finding, a layout difference, the bound just inside and just past on each side, for tables and pin capacitance; a missing extracted record or Liberty fails); ``reports/findings_tt.md``.
   * - 2
     - A disable delay into a pull resistor measures the bench's resistor and load, 32 ps at 300 fF with 1 kohm.
     - fixed
     - Every disable point holds Z with an ideal source at the opposite rail and ends when that source's current falls to 10 % of its enabled value, so nothing of the bench enters the end point. ``characterise`` reads the same end point from the output transistor's channel current (XP3, XN2) at the smallest and the largest index slew and fails past 5 % or 2 ps. The enabling transistor's current, the second reading that the first plan named, turns off before the stack's inner node stops feeding Z and misses at three of the four readings.
     - ``tests/test_threestate.py`` (the check just inside and just past its bound in both directions, both transistors' readings at both slews).
   * - 3
     - Slew looked up at the delay's Ceff is far too fast on a resistive net, and no check compares it.
     - fixed
     - Driver slew is read from the near node of the pi model under the judged driver, between the slew thresholds, and ``impedance-audit ceff`` prints driver and sink slew against ngspice beside the slew looked up at Ceff. Slews are printed, not gated, as the plan sets.
     - ``tests/test_ceff.py`` (the 20 % to 80 % time of the hand circuit against ngspice); ``tests/test_currentdriver.py`` (the same circuit through the node equations); ``reports/ceff_tt.md``.
   * - 4
     - The plan let a class of arcs take a bound up to twice the original.
     - fixed
     - The project widens no bound: its sign-off configuration has no ``wider`` entry, and an arc that misses its bound is left out of the Liberty and listed by name with its measured error.
     - ``tests/test_configuration.py``.
   * - 5
     - The Ceff lookup of sg13g2_ebufn_4 would leave out Z's own capacitance, which its load index includes.
     - fixed
     - The driver pin's Liberty capacitance for the edge is added to C1 before Ceff is computed and looked up, and not to the ngspice deck.
     - ``tests/test_ceff_check.py`` (Z's capacitance on C1 by hand, and only the wire and sink pin in the deck); the sg13g2_ebufn_4 points of ``reports/ceff_tt.md``.
   * - 6
     - Cp = t0 / R counted the internal stage of sg13g2_buf_8 as output capacitance.
     - fixed
     - The output stage is cut from the kit netlist (every device on a source-drain path from the output to a rail) and ``net1`` is driven alone with a near step, 1 ps between the slew thresholds; R, t0 and Cp come from that sweep. Where the output stage has no single input net, R is reported without Cp. The report keeps the fit at the smallest index slew, the fit from ``net1``'s crossing inside the whole cell and the fit of the whole delay beside it. A small-signal run of the same stage gives its charge over the swing as a second figure for Cp. In ``tests/test_output_stage.py`` the step's Cp is 1.15 and 1.24 times that figure rising and falling, and the fit at the smallest index slew 2.16 and 2.57 times, because t0 there still holds the delay of the input ramp itself.
     - ``reports/switchres_tt.md``; ``tests/test_cells.py`` (the cut stage of sg13g2_buf_8 and sg13g2_ebufn_4); ``tests/test_output_stage.py`` (the stage output reaches both rails, the small-signal figure by hand, the step's Cp within a factor of 1.4 of it).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - status
     - fix, or the reason for none
     - covered by
   * - 14
     - An output-stage harness of only the devices gated by the stage input left sg13g2_ebufn_4's output floating.
     - fixed
     - The cut follows channels from the output until every branch ends on a rail, keeping XP2, XP3, XN2 and XN3 for sg13g2_ebufn_4, and holds the other gates at their side-state levels: TE_B low and ``net21`` high, found switch by switch. R of the pull-up is 2172 ohm.
     - ``tests/test_cells.py`` (series devices in any order, both rails reached, settled internal nets); ``tests/test_threestate.py`` (held levels, the stage output reaches both rails); ``reports/switchres_tt.md``.
   * - 15
     - A disable end point read from the channel current moved with the pull resistor.
     - fixed
     - Z held by an ideal source at the opposite rail, as in row 2 above; the pull-up disable at 18.6 ps takes 24.10 ps and the pull-down 42.15 ps in ``tests/test_threestate.py``.
     - ``tests/test_threestate.py``; the disable check of ``characterise``.
   * - 16
     - Driver slew from a second Ceff matched between the slew thresholds was fast or left the interval from C1 to C1 + C2.
     - fixed
     - Driver slew from the waveform of the driver model into the pi model, as in row 3 above.
     - ``tests/test_ceff.py``; ``tests/test_currentdriver.py``; ``reports/ceff_tt.md``.
   * - 17
     - Pin-capacitance findings compared the largest measured value with the shipped nominal, which lies inside the shipped range.
     - fixed
     - The largest reading of each edge is compared with the top of the shipped range and the least with its bottom, past 3 % and 0.1 fF. A pin with no shipped range is compared at the smallest index slew, and one shipped value for both edges is a finding of its own where the readings differ.
     - ``tests/test_liberty_read.py`` (shipped ranges of sg13g2_buf_8 pin A); ``tests/test_findings.py`` (each bound just past, a pin without a range); ``reports/findings_tt.md``.
   * - 18
     - Magic's extraction renames devices and splits fingers, so measurements that name devices inside the cell find none.
     - fixed
     - ``impedance-audit extract`` writes each cell's ports in the kit's order and matches the netlist to the kit netlist with netgen before any use; a cell that does not match stops the stage with netgen's lines. Every measurement on an extracted netlist is made at the ports. The switch-resistance fit and the second disable reading, which name devices, stay on the plain netlists.
     - ``tests/test_extract.py`` (port order, a changed and a missing device and other ports each refused, the cache, the output net of sg13g2_inv_1 against a hand calculation); ``signoff run signoff/sg13g2_extracted.toml`` and its fault ``extracted_capacitors_dropped``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - status
     - fix, or the reason for none
     - covered by
   * - 19
     - The Ceff gate judged against ngspice with the whole network, which no Ceff between C1 and C1 + C2 reaches where a strong driver meets a long resistive wire, so the gate passed only where the draw missed such points.
     - fixed
     - Every drawn point is judged against an ngspice run with the pi that ``interconnect/acmoments.py`` reduces from the moments of an ngspice AC analysis of the whole network, by code of its own. The whole network still runs at every point, judges the named case and the sink delays and gives the pi's reduction error, which the report prints at every point and as the worst point of each arc. In ``reports/ceff_tt.md`` the worst drawn point is 0.53 of its bound and 7 of 507 points have a reduction error past 5 % or 2 ps. The driver fitted at Ceff drives the whole RC tree as well, and that tree's near node holds within 5 % or 2 ps of the whole network at every point, which the report states, so the reduction error no longer stands as a study row. To make that report the same on every machine, the output-current driver's fit is scaled and held by a weak pull on its ramp, and the fit and the node equations run in plain floats with fixed steps.
     - ``tests/test_ceff_check.py`` (drawn points against the pi and the named case against the whole network, with unequal references in both orders; the reduction count just inside and just past its bound; the pi deck by hand; the report lines under four BLAS kernel and thread settings); ``tests/test_acmoments.py`` (the named line's AC pi against C/6, 12R/25 and 5C/6 within 1 %; reduction apart from ``pimodel.py``); ``tests/test_currentdriver.py`` (the ramp given back under three pulls, the pull where the tables leave the ramp free); ``signoff run`` spec rows ``ceff_delay`` and ``ceff_named`` and faults ``pi_near_far_swap`` and ``pi_near_far_swap_named``; spec row ``sink_delay`` and fault ``sink_elmore_only``; ``tests/test_tree.py`` (the tree solution against ngspice on a hand net and against the closed form of a capacitor).
   * - 20
     - A Liberty fault's build writes ``build/lib``, while a configuration that names committed full libraries would judge the clean copy, and naming both is refused.
     - fixed for both tt libraries; ss and ff not built yet
     - CI rebuilds sg13g2_nor3_2, sg13g2_xnor2_1 and sg13g2_ebufn_4 from their plain and their extracted netlists and writes each judged library, the committed one with those three cell groups built afresh in their place (``characterise --judged``). Each configuration names its judged library, ``[[rebuilt]]`` holds it equal to the committed one, and every fault's build rebuilds a sampled cell or rewrites the sample's groups, so it reaches the file that signoff judges.
     - ``tests/test_liberty_write.py`` (the judged library swaps only the sampled cells, adds a template only they use, refuses a missing cell or a garbled file); ``signoff run`` faults ``nor3_nmos_length_slew``, ``pin_capacitance_x1000``, ``xnor2_rise_fall_swap`` and ``extracted_capacitors_dropped``, each caught; pending row ``project:corner-samples``.
   * - 21
     - With CI samples, the gates of the unsampled cells would come only from committed full reports, so a committed report past its bound could pass.
     - fixed
     - The bench ``reports`` prints the worst drawn, named and sink ratios of the committed ``reports/ceff_tt.md`` with spec rows at max 1, and a unit test holds that each committed full report names the run of the committed full library of its netlist. CI runs the Ceff check, the findings and the histograms on its sample, so the committed full reports come from the full build.
     - ``tests/test_report_figures.py`` (figures printed, a missing file, section or figure and a garbled value each fail); ``tests/test_reports.py``; spec rows ``committed_ceff_delay`` and ``committed_ceff_named``.
   * - 22
     - The enable bench of the plan started from a floating Z, and the disable second reading named the enabling transistor, which misses.
     - fixed
     - A conductance holds the disabled Z at its starting rail and lets go before TE_B switches, as row 2 says. The output transistor (XP3, XN2) reads the disable end point a second time within 5 % or 2 ps at the smallest and the largest index slew, and ``characterise`` fails past that bound. The enabling transistor's readings stay in the tests as a measured fact.
     - ``tests/test_threestate.py`` (Z within 1 % of its starting rail at the start of both enable edges at the smallest and the largest index slew and load; the disable check just inside and just past its bound; both transistors' readings).

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - plan
     - what ImpedanceAudit does, and why
     - covered by
   * - D1
     - The Ceff of the accuracy figure comes from the arc's switch-resistance model, a ramp behind R. The revised plan takes this departure in.
     - A linear R charges a capacitor with a 20 % to 80 % time of twice its delay slope, while the own tables of sg13g2_nor3_2's rising output give 1.38 times between the index loads 216 and 360 fF at an input slew of 110 ps. The driver saturates, so a resistor overstates how much of the far capacitance it charges before the threshold. On the named net that driver gives Ceff 252.5 fF and a delay 13 % above ngspice (``reports/ceff_tt.md``). The judged driver is the arc's DC output current from ngspice, switched on by a linear ramp whose length, start and the output's own capacitance are fitted to the own Liberty around each Ceff. Ceff still matches the pi model's charge at the delay threshold, and the iteration keeps the plan's start, stops and interval. The switch-resistance driver and the table driver stay in the report beside it.
     - ``tests/test_currentdriver.py`` (closed forms by hand, the fit given back, the node equations against the closed form of a step behind R, the sweep against a transient into 5 pF, both edges); ``signoff run`` spec rows ``ceff_delay`` and ``ceff_named``.
   * - D2
     - Unseen points are drawn uniformly in the logarithm of net size inside the index.
     - Withdrawn. An earlier release judged only points up to 2 mm of wire against the whole network. Every drawn point is now judged against the pi of its AC moments (row 19), and the reduction error of the pi at long wires stands on the pending list as a study.
     - ``tests/test_ceff_check.py``; ``reports/ceff_tt.md``; spec row ``sink_delay`` and fault ``sink_elmore_only``; ``tests/test_tree.py`` (the tree solution against ngspice on a hand net and against the closed form of a capacitor).
   * - D3
     - Every arc carries at each index point the slowest side state that it allows, with that state's delay and slew.
     - The delay is the slowest state's. The transition is a tied state's, within 2.5 % or 1 ps, one state a table where ties allow. An arc without ``when`` that still changes state between points is left out.
     - ``tests/test_refinement.py``; ``tests/test_default_arcs.py``.
   * - D4
     - The refinement stops at 13 points an axis.
     - After refinement, each interval flagged against the arcs bound is simulated at its geometric middle, and each cell flagged on the sum of its two axes' predictions at its centre. A point that misses adds a middle, up to 20 points an axis, and an arc that still misses is left out.
     - ``tests/test_refinement.py``; ``tests/test_enable_between_points.py``.
   * - D5
     - Pin capacitance is the charge over the input ramp at the smallest index load, worst side state.
     - TE_B's rising charge of sg13g2_ebufn_4 is read while the enabled cell drives Z into the smallest index load, not in the disable bench, where Z held against the driver adds contention charge.
     - ``tests/test_enable_pin_charge.py``.
