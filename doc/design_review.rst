Design review
=============

The plan was reviewed before design work began, and a second review of the plan added six cases
(C1 to C6). Each finding below was worked with numbers from the kit's models and Liberty tables.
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
     - The DC weighting of C4 below. The 2 us retention run is not built yet.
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
     - ``access``, ``margin``, ``march``, ``supply`` and ``standby`` simulate the routed netlist with its
       SPEF capacitances. The flow's hook takes the tree buffers off the clock gate, so SAE follows
       ``clk`` by 0.49 ns at the flow's slow corner instead of 1.02 ns.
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
     - At ``fs``, 85 C, 1.98 V, Q's leakage with the bit line grounded and at VDD is weighted by its share
       of a write-1 cycle, and net outflow is required at 0.2 V.
     - The cell characterisation in the design notes.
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
