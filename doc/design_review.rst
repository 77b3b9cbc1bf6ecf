Design review findings
======================

This table follows each finding of the design review of the architecture, and each case of its second review, to the fix in ImpedanceAudit and the test or run that covers it. A row whose part is not built yet says so, and its rule stands on ``signoff/pending`` until the part is built. The runs named here are the test command ``make check`` (unit tests, ``impedance-audit run`` from a cold cache and ``signoff run signoff/sg13g2.toml``) and the tests under ``tests/``.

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
     - Not built yet. Direct runs will load the network written from the SPEF, never the pi model.
     - Pending rows ``brief:interconnect`` and ``brief:faults:pi_near_far_swap``.
   * - 2
     - sg13g2_ebufn_4 enable arcs started from a floating Z, and disable arcs into a capacitor never crossed 50 %.
     - high
     - Not built yet. Enable starts from the opposite rail. Disable is measured by the driver current falling to 10 % of its enabled value (second review, case 2).
     - Pending row ``brief:three-state``.
   * - 3
     - One libngspice abort broke the whole pool and dropped cells quietly; whole point lists were lost with a crash.
     - high
     - A failed work item is retried once in a new worker process; a second failure stops the stage with a non-zero exit and the deck's hash. Each point is cached as soon as it is measured. The product never writes the pending list.
     - ``tests/test_engine.py``: garbled netlist line, interrupted run resumed from the cache.
   * - 4
     - Bench rows at ss and ff would fail before those corners exist, and three full corners do not fit 60 minutes on 2 cores.
     - high
     - The project has no bench row yet. The ss and ff corners are not built; each stands on the pending list, and CI prints each step's time.
     - Pending rows ``sg13g2:liberty:ss/present``, ``sg13g2:liberty:ff/present`` and ``brief:corner-samples``.
   * - 5
     - A rise and fall swap on an xnor2_1 arc where the two differ by 1.5 ps could slip through.
     - medium
     - Not built yet. The fault will swap B to Y ``when !A``, delay and transition tables both.
     - Pending row ``brief:faults:xnor2_rise_fall_swap``.
   * - 6
     - The cache key missed the OSDI binaries, the model files reached through ``cornerMOSlv.lib`` and the simulator version.
     - medium
     - The key holds the deck, the point's commands, every file reached through ``.lib`` and ``.include``, the OSDI binaries named in ``.spiceinit``, ``.spiceinit`` itself and the libngspice binary.
     - ``tests/test_engine.py``: one changed model line misses the cache.
   * - 7
     - Charge integrated until the cell settles gave the same value for both edges, and the planned cross-check compared two different quantities.
     - high
     - Pin capacitance is the charge over the input ramp at the smallest index slew and load, worst side state, rise and fall apart. A current mirror of gain 1000 into a 1 pF capacitor reads the same charge inside the circuit, and both readings must agree within 3 % or 0.1 fF for every input pin and edge, or ``characterise`` fails. signoff's rough capacitance check integrates until the cell settles, which is the rejected definition; on sg13g2_buf_8 pin A the two stand just past its factor of 1.35.
     - ``tests/test_refinement.py`` (capacitance from charge, both edges); the pin check in every ``impedance-audit run``; pending row ``sg13g2:arcs:sg13g2_buf_8/tt/capacitance/A`` (``tool:``).
   * - 8
     - Cp grew with input slew, every arc broke the linearity bound, R was short by ln 2, and rising outputs were rescaled as if they discharged.
     - medium
     - Delays at the smallest index slew are rescaled by ln(1/0.35) / ln 2 for both edges and fitted over the loads above the first fit's Cp; Cp comes only from that fit. R and t0 at the other slews are reported as tables.
     - ``tests/test_switchres.py``: RC steps in ngspice, discharging and charging; ``reports/switchres_tt.md``.
   * - 9
     - sg13g2_ebufn_4's load index already holds Z's own capacitance, so simulating the index as an external capacitor counted it twice.
     - medium
     - Not built yet. The external capacitor will be the index less Z's capacitance for the edge.
     - Pending rows ``sg13g2:liberty:sg13g2_ebufn_4/tt/present`` and ``brief:three-state``.
   * - 10
     - Every cell was budgeted at sg13g2_nor3_2's time per point, while sg13g2_mux4_1 holds 64 of the 98 side states at up to four times the cost.
     - high
     - Not built yet for the cells with several side states an arc; the two built cells have one. ``characterise`` prints the points of each round and each step's time.
     - Pending row ``brief:screening``; step times printed by ``make check``.
   * - 11
     - A shared 13 by 13 index grew every table to 169 points when any side state missed.
     - high
     - Every table keeps its own index. Second differences choose which midpoints to simulate; a midpoint joins the index only where interpolation misses it by more than 1 % or 0.5 ps.
     - ``tests/test_refinement.py``; the table sizes printed by ``impedance-audit run``.
   * - 12
     - A table-driven ramp into the 2 mm Metal2 net missed ngspice by 12.7 %.
     - high
     - Not built yet. The default driver will be the switch-resistance model of ``switchres.py``, in closed form.
     - Pending row ``brief:interconnect``.
   * - 13
     - The sign-off run, the faults and validation had no budget, and a fault without a build never reached the built Liberty.
     - medium
     - Each fault has a build that reruns only its stage: ``characterise --cell sg13g2_nor3_2`` for the netlist fault, ``characterise`` from the cache for the capacitance fault. ``make check`` prints each step's time.
     - ``signoff run`` faults ``nor3_nmos_length``, ``nor3_nmos_length_slew`` and ``pin_capacitance_x1000``.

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
     - not built yet
     - Findings will report a difference as unresolved, with no replacement value, until the cell has a netlist extracted from the kit's layout.
     - Pending rows ``brief:findings`` and ``brief:extraction``.
   * - 2
     - A disable delay into a pull resistor measures the bench's resistor and load, 32 ps at 300 fF with 1 kohm.
     - not built yet
     - Every disable point will be measured by the driver current falling to 10 % of its enabled value, checked by a second simulation at a small and a large load.
     - Pending row ``brief:three-state``.
   * - 3
     - Slew looked up at the delay's Ceff is far too fast on a resistive net, and no check compares it.
     - not built yet
     - Driver slew will come from the closed-form pi waveform or a second Ceff matched between the slew thresholds, and the Ceff check will compare driver and sink slew with ngspice.
     - Pending row ``brief:interconnect``.
   * - 4
     - The plan let a class of arcs take a bound up to twice the original.
     - fixed
     - The project widens no bound: its sign-off configuration has no ``wider`` entry, and an arc that misses its bound is left out of the Liberty and listed by name with its measured error.
     - ``tests/test_configuration.py``.
   * - 5
     - The Ceff lookup of sg13g2_ebufn_4 would leave out Z's own capacitance, which its load index includes.
     - not built yet
     - The driver pin's Liberty capacitance for the edge will be added to C1 before Ceff is computed and looked up, and not to the ngspice deck.
     - Pending row ``brief:interconnect``.
   * - 6
     - Cp = t0 / R counted the internal stage of sg13g2_buf_8 as output capacitance.
     - fixed
     - Where the output stage's gates share one internal net, delay for the fit runs from that net's 50 % crossing (``net1`` of sg13g2_buf_8); where they do not, R is reported without Cp. The report keeps the fit of the whole delay beside it. Cp through the first stage still holds the slew of ``net1``.
     - ``reports/switchres_tt.md``; ``tests/test_switchres.py`` (20 ps internal stage); ``tests/test_cells.py`` (output-stage input of each cell); pending row ``brief:switchres-internal-slew``.
