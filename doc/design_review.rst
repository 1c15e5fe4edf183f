Design review
=============

The plan was reviewed before design work began, and a second review of the plan added six cases
(C1 to C6). Each finding below was worked with numbers from the kit's models and Liberty tables.
The first cut was reviewed once built (F1 to F8), and the plan's changes after it were reviewed in
turn (G1 to G4). The drawn column was reviewed against its schematic and the plan's estimates (L1 to
L7), and the sequencer against its kit cells as drawn (K1).
The table gives the failing case, its severity, the fix and the run that covers it. A finding
whose covering run does not exist yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's ``sf`` is fast nfet with slow pfet, and ``fs`` the reverse. A cell sized for hold at
       ``sf`` hot loses a stored 0 at ``fs`` hot.
     - serious
     - Corners ``fs_cold`` and ``sf_hot``. Hold is judged at every process at both ends of supply and
       temperature.
     - ``hold`` at every corner, 0 and 85 C, 1.62 and 1.98 V. ``march`` and ``margin`` at ``fs_cold``.
   * - R2
     - A flip-flop alone takes 0.63 to 0.72 ns at the slow corner, so an SAE from a register makes Q
       valid at 4.1 to 4.45 ns at ``ss_cold``.
     - serious
     - SAE rises straight from the clock through ``sky130_fd_sc_hd__dlclkp_1``.
     - ``access`` at every corner, printing the time SAE reaches the far column.
   * - R3
     - The bit line of a 1 levels off near 0.8 V at ``ss_cold``. With a skewed-inverter trip near
       0.65 V and about 1 ns of development, a 1 misses 120 mV of margin.
     - serious
     - READ and WLEN leave together at tick 0 and the decoder opens the word line once the array is
       ready, giving about 1.9 ns of development. The sense amplifier's pull-up is weak, so its trip
       sits below the nfet threshold.
     - ``margin`` at every corner with 10 samples, ``access`` printing the word line and SAE at the far
       column and the bit line at SAE with its ceiling.
   * - R4
     - A clock stopped mid-cycle leaves READ high or a bit line floating, and stored 0s are lost.
     - serious
     - ``en`` low for one whole cycle before the clock stops or reset is asserted. Every cycle is back at
       idle by tick 3.
     - ``standby`` enters standby that way, and ``sequencer`` checks the idle state at each allowed stop
       (27 stops, clock held up to 100 ns).
   * - R5
     - ngspice's default gmin puts about 2 pA across each junction at 1.98 V, more than the leakage that
       holds a stored 0.
     - serious
     - Hold decks set gmin to 1e-15, give junction areas, set nodesets on Q and X, and check the state.
     - ``hold`` at every corner and both temperatures. The run at the default gmin is recorded in the
       design notes.
   * - R6
     - 256 cells at 6 nA and 0.5 uA of periphery make 2.04 uA, over the 2 uA limit.
     - serious
     - 5 nA a cell and 0.5 uA of periphery. MF, MP and MC are off minimum length.
     - ``standby``, printing array and periphery currents apart.
   * - R7
     - A rising-edge flip-flop through one gate into a falling-edge flip-flop misses the half period at
       the slow corner.
     - minor
     - One-hot phase register, each falling-edge flip-flop fed straight from a rising-edge one.
     - ``flow``: the two half-cycle paths have 0.135 and 0.185 ns of slack at the slow corner.
   * - R8
     - Under continuous access to another row the bit line is grounded for only part of each cycle.
     - minor
     - Hold ratio of 5 at ``fs``, 85 C, 1.98 V. The word lines idle at VWLL, which also biases MA off when
       Q rises.
     - ``hold_active``, the DC weighting of C4 below.
   * - R9
     - The whole-macro decks hold about 2,800 transistors, so CI takes far more than first estimated.
     - minor
     - Long runs first, ``march`` has a ``minutes`` limit, and the CPU time of each bench is recorded.
     - The CPU times in the README.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A decoder that ignores address bits passes a checkerboard march, since words n and n+8 hold the
       same data.
     - serious
     - ``march`` checks all 16 word lines in every cycle. An addressed line that stays shut, or any other
       line that opens, is an error.
     - ``march``, row ``word_line_errors`` of the project's configuration.
   * - C2
     - The routed sequencer adds clock-tree and port buffers that the Yosys netlist lacks, about 0.45 ns
       at ``ss_cold``.
     - serious
     - The decks simulate the flow's routed netlist with its extracted wire capacitance, and the clock
       gate is fed from the clock pin with no tree stage ahead of it.
     - ``strobes`` simulates the routed netlist with its SPEF capacitances, ``access`` the part of it
       that drives the read path, and ``margin`` that part's logic in a run of its own, replayed into
       its port buffers and clock gate. ``march``, ``supply`` and ``standby``,
       which judge function and currents, carry the Yosys netlist. The flow's hook takes the tree buffers off the
       clock gate, so SAE follows ``clk`` by 0.49 ns at the flow's slow corner instead of 1.02 ns.
   * - C3
     - Trimming each sample at its own corner hides a chip whose one static code misses 120 mV at the
       other end of its supply and temperature range.
     - serious
     - The code is chosen at the corner's process at 1.8 V and 25 C and then judged at the corner's own
       supply and temperature.
     - ``margin``. One code for all columns together is not yet covered, since each run holds one sample.
   * - C4
     - A 2 us retention run cannot show a stored 0 that drains too slowly under continuous writes of 1
       to another row.
     - minor
     - Q's leakage with the bit line grounded and at VDD is weighted by the largest share of a cycle
       that the bit line is high, and Q must settle under 0.2 V.
     - ``hold_active`` at every corner, 0 and 85 C, 1.98 V (row ``hold_q0_active``).
   * - C5
     - Reads alone cannot tell the trim script which code has 120 mV of margin.
     - serious
     - The script sees only whether each code reads the pattern back, and takes the passing code with
       the lowest trip. The margin is computed afterwards at the code it returned.
     - ``margin`` and the trim tests.
   * - C6
     - The first edge of a cycle after an idle period is undefined.
     - minor
     - A cycle starts at the first rising edge with ``en`` high, at least four ticks after the previous
       start.
     - ``sequencer``, with restarts after 0 to 7 idle ticks after reads and writes and en pulses inside a
       cycle.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss and fs, 0 C, 1.98 V a stored 0 sat at 36 mV, and the highest Q of the far column over 30
       mismatch samples reached 0.167 V, so the tail of a 256-cell die reaches 0.2 V. At VWLL 20 mV
       low it failed.
     - serious
     - MA 3/0.2, MF 2.5/1, MN 2/0.15, MP 0.42/1, VWLL nominal 0.22 V (design notes, cold hold with
       mismatch).
     - ``hold`` with 30 samples at ``tt``, ``ss_cold`` and ``fs_cold``, 0 and 85 C, 1.98 V, rows
       ``hold_q0_samples`` (every sample) and ``hold_q0_3sigma``.
   * - F2
     - Under writes of 1 to another row every cycle, a stored 0 rose steadily at ss, 0 C, 1.98 V and
       would reach 0.2 V in about a millisecond. A 2 us transient cannot show it.
     - serious
     - The cell of F1, whose MA leaks less back from a high bit line. Q must settle under 0.2 V when the
       bit line is high for the largest share of a cycle that any sequence gives.
     - ``hold_active`` at every corner, 0 and 85 C, 1.98 V, row ``hold_q0_active`` (duty-weighted DC).
   * - F3
     - The word-line idle supply had no tolerance in any run.
     - serious
     - Every deck and script takes VWLL as its nominal in ``benches/vwll.sp`` plus the corner's
       ``vwll_delta`` (20 mV low cold, 20 mV high hot).
     - ``hold``, ``hold_active``, ``margin``, ``march``, ``access`` and ``standby`` at every corner of the
       locked configuration.
   * - F4
     - ``standby_ua`` subtracted the current that VWLL sinks, which had come from VDD through the
       word-line drivers.
     - serious
     - The figure is the current drawn from VDD, plus the sequencer's, plus any current that VWLL
       sources. Each supply is printed apart.
     - ``standby`` at tt, 85 C, 1.98 V, VWLL 20 mV high (locked ``standby_current``).
   * - F5
     - A and D had to stay until DIS rose, about 7 ns into the cycle, while a synchronous requester
       changes them about 0.3 ns after the edge.
     - serious
     - A, D and ``we`` are captured at the edge that starts a cycle in registers of ``fri5t_seq``, and
       the flow times the request pins from the clock pin.
     - ``march`` changes A, D, ``we`` and ``en`` 0.25 ns after the edge, and ``access`` changes A and
       ``en``. ``strobes`` changes the address during the read and prints the highest level of every
       other word line. ``sequencer`` changes them at every tick. ``make pin-timing`` gives each pin's setup and hold.
   * - F6
     - The access time was the first crossing of Q, so a repeated 1 whose Q dips through mid-supply
       was counted valid too early.
     - serious
     - A read is valid from the time after which Q stays on its side of mid-supply. ``access`` reads 1
       after 1, 0 after 1, 0 after 0 and 1 after 0 and takes the worst.
     - ``access`` at every corner (``read_access``). ``margin`` reads a repeated 1 in every sample.
   * - F7
     - The DC trip overstates the margin that a read can use at the cold corners, and the slowest 1
       sets every read's time.
     - serious
     - ``margin`` prints the time from SAE to Q of each read beside the DC margin. The access of every
       mismatch sample is a project row.
     - ``margin`` with 10 samples at every corner, row ``sample_access``. The access budget at
       ``ss_cold`` and ``fs_cold`` is in the design notes.
   * - F8
     - CI took 293 to 368 CPU-minutes, over the 120 minutes that a 2-core machine allows.
     - serious
     - March, supply and standby carry the Yosys netlist of the sequencer, the march's step may grow
       to 200 ps with a truncation-error tolerance of 15, and supply's to 200 ps. ``access`` reads a
       preset array through the part of the routed sequencer that a read uses. ``margin`` runs that
       part's logic apart and replays it into a read path that holds only its port buffers and clock
       gate, and finds each trip from a coarse and a fine sweep. The fine step is held only while the
       bit line develops and the latch resolves. Each bench's CPU time is recorded against an
       allocation. The clean-clone CI took 114 CPU-minutes, and no ngspice run took over 9.6 minutes.
     - The CPU table in the README, from a clean-clone run of ``.ci/run``, and the step, replay and
       march comparisons in the design notes.

Findings of the review of the changes
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With one bit line the latch takes a 0 only once no 1 has arrived by its deadline, so the slowest
       1 sets every read's time.
     - serious
     - A dip before the access time is allowed and counted. The 0 deadline and the slowest 1 are lines
       of the access budget.
     - ``margin`` with 10 samples at every corner, row ``sample_access`` (at most 4 ns), and the budget
       in the design notes.
   * - G2
     - Raising VWLL for the cold hold costs standby at VWLL's upper end.
     - serious
     - The cold hold is fixed in the cell first (F1), and VWLL rises by 20 mV only.
     - ``standby`` at tt, 85 C, 1.98 V, VWLL 20 mV high (locked ``standby_current``).
   * - G3
     - A 50 ps step moved the dip of a repeated 1 by 180 mV, which a comparison of access and bit line
       alone does not see.
     - serious
     - The step is held under 10 ps from SAE until the latch closes, and the comparison also holds the
       SAE-to-Q time and the lowest Q of a repeated 1.
     - ``access`` fails when a step in that span exceeds 10 ps. The comparison against a 10 ps run is in
       the design notes.
   * - G4
     - The first cut's measured costs sum well over 150 CPU-minutes.
     - serious
     - Each bench has an allocation, recorded against its measured time, and the allocations keep 20
       CPU-minutes for the drawn column and the model. Before the column was drawn every bench was
       within its allocation and the clean-clone CI took 114 CPU-minutes. With the extracted column
       it takes 152.4, over the budget by 2.4 and with no room for the model, so this finding is open
       again.
     - The CPU table in the README.

Findings of the layout
----------------------

These were found while drawing the far column and running its extraction in the whole-macro decks.
Every covering run is part of ``.ci/run`` unless it says otherwise, and the figures of the design
notes and the README come from the clean-clone ``.ci/run`` of commit a17b859.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sense amplifier's first layout put 1.85 fF of wire on DETECT, 1.55 fF on SENSE and an 8 um
       SAE lane in the block, which made the read at ``ss_cold`` 4.017 ns.
     - serious
     - Second cut with the detector beside the input device and the latch input, and the delay chain
       nearer its users.
     - ``access`` and ``margin`` (10 samples) at every corner on the extracted column, rows
       ``read_access`` and ``sample_access``.
   * - L2
     - The extracted wire raised the read current to 406 uA at ``tt``, over its 400 uA limit.
     - serious
     - The same second cut, with shorter SAE nets.
     - ``supply`` at ``tt``, row ``read_current``.
   * - L3
     - The bit line carries 13.0 fF of wire against the 9 fF estimate, a third of it to the cells' Q
       nodes.
     - moderate
     - The estimate is gone from the macro, and every whole-macro row runs on the extraction.
     - ``bl_cap`` of ``signoff/column.toml`` (no row, recorded in the design notes), and every
       whole-macro row.
   * - L4
     - READ's 150 fF estimate counted its run up each column, which the extraction now carries too.
     - moderate
     - The macro keeps 18 fF across the columns. ``margin`` stands the nearer columns in by the loads
       of the extracted column.
     - ``strobe_load`` of ``signoff/column.toml`` (no row, recorded in the design notes), and
       ``access`` and ``supply``.
   * - L5
     - Presets and probes reached through ``fri5t_macro`` keep the schematic's names, which the flat
       extraction does not have, and a preset of a missing net would leave the array unset.
     - serious
     - The stimulus names the extracted nets, and ngspice stops on a preset of a net that does not
       exist. ``margin`` finds its nets and devices in the netlist it is given.
     - ``access``, ``supply``, ``standby`` and ``margin`` at every corner they run, and the pytest cases
       of ``fri5t.program`` and of ``margin``'s column reader.
   * - L6
     - A bit-line contact left out of the cell, or any slip that leaves a net open or shorted, would
       still simulate on the schematic.
     - serious
     - DRC (KLayout and Magic) and LVS of the drawn column, and the planted fault
       ``tests/faults/bit_line_contact_missing.patch``.
     - ``signoff run signoff/column.toml``: drc, lvs and the fault, which the LVS catches.
   * - L7
     - The extracted column made the whole-macro runs 25 to 40% slower, and the kit cells as drawn
       another 20 to 55%. The clean-clone CI run of commit 5af32af took 194.3 CPU-minutes against 150
       (98.3 minutes on two cores), leaving no room for the model.
     - serious
     - Open, listed in ``signoff/pending``. At most four runs at once (from six) saved 10 CPU-minutes,
       and ``trtol=15`` a fifth of the standby run's iterations. Lumped coupling capacitors, a smooth
       clock in the march and breakpoint-free replays in ``margin`` were tried and not used (design
       notes).
     - The CPU table in the README, from the clean-clone run.

Findings on the kit cells as drawn
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The kit cells' layout capacitance opened the word line 0.48 ns later, and ``ss_cold`` read in
       4.11 ns.
     - serious
     - One clock buffer, WLEN out of the opening path, faster SAE, READ and word-line drivers.
     - ``access``, ``margin`` and ``march`` at ``ss_cold``.
