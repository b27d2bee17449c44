Design review
=============

Two reviews of the plan found the failing cases below by reading the requirements and the plan; the
second says that nothing was simulated for it. Each case held for the plan as written. It was taken into
the design, or, where its part is not built yet, into the pending list with its rule; the last column names
the test or run that answers it. The project's review table
(Review table, in the docs) gives the result of each run, or says which part will answer it later.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An AC operating point has no clock edge, so the sequencer's flip-flops settle anywhere; a stray
       PD or SEL reads as a phase of -90, -27 or -63 degrees.
     - high
     - The analog emulator ``yucca_emu`` is separate from ``yucca_ctrl``; AC and THD benches hold its
       control pins with kit buffers; the logic acts only in the transients, which start from reset.
     - zac, stab, thd on ``yucca_emu``; control levels printed by idd, pd and func
   * - DR2
     - A second wake with only the synchroniser cleared keeps the old count, BOOST and READY; EN falling
       during BOOST leaves BOOST high in power-down.
     - high
     - The synchronised enable is the asynchronous clear of every other register; PD overrides BOOST.
     - wake (second wake), pd (entered during BOOST)
   * - DR3
     - Breaking the port loop at R's input leaves C's negative conductance closed, so the open loop has
       a right-half-plane pole and its Bode margin means nothing.
     - high
     - The port loop is opened on P's sense line, with every input that senses P beyond the break.
     - stab's port loop; the margin measurement's tests with a known loop and an unstable one
   * - DR4
     - The port loop crosses at 3.6 MHz at alpha 0.7 with the bench's 10.5 pF; stab ran one code.
     - high
     - stab runs every code and prints the least margin; the least port capacitance goes in the datasheet.
     - stab rows at every code; capacitance sweep (later)
   * - DR5
     - Synchroniser and clock gate still clocked in power-down spend the 200 nA budget.
     - medium
     - The first cell after CLK is a clock gate enabled by raw EN.
     - pd with CLK running, split into macro and logic alone
   * - DR6
     - Ratio errors, a negative port conductance and OTA lag together overspend the 10 kHz edge.
     - high
     - Ratio error of at most 0.6 %, R and C one matched pair, net port conductance between 0 and 0.2 uS.
     - zac's edge phases at every corner; blocks' port conductance
   * - DR7
     - The yield budget forgot the systematic error that each sample also carries.
     - medium
     - Mismatch gets 1.9 degrees: sigma of the phase at most 0.5 degrees at either edge.
     - the yield row (later)
   * - DR8
     - \|Z\| holds only if integrator and port gm move together.
     - medium
     - One OTA cell with gm proportional to its bias current, every coefficient a bias ratio.
     - magnitude at every corner; blocks' unit gm and gm ratio

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The sequencer's order outputs were a vector and the emulator's pins were named by order, so the
       two readings of the bit order could swap alpha 0.3 and 0.7 unseen: every bench at the default
       code passes, and zac sets the order pins directly.
     - high
     - The sequencer's outputs are named SEL3, SEL5 and SEL7, as the emulator's pins are.
     - func through the logic at ALPHA 01 and 10, phase at 31.6 kHz against -27 and -63 degrees
       (row function_alpha)
   * - R2.2
     - No bench measured the current out of N, so a grounded element, or integrating capacitors
       returned to N (50 nA of 1 uA at 31.6 kHz), passed every row.
     - high
     - Integrating capacitors return to VSS; the port OTAs have balanced outputs.
     - zac's current out of N against the current into P, 10 to 100 kHz, every corner (row floating)
   * - R2.3
     - Supply current was measured at alpha 0.5 only, while 0.7 needs about twice the differentiator's
       current.
     - medium
     - idd steps through every code, reading each once BOOST is over and the bias has settled, and
       prints the largest current.
     - idd (row budget)
   * - R2.4
     - The crossings never set passives against transistors: slow transistors with low resistors and
       capacitors is the worst case for the port loop at alpha 0.7.
     - medium
     - The crossings run ss, 1.14 V, -10 C with R and C bcs, and ff, 1.32 V, 85 C with R and C wcs,
       each with stab.
     - the crossing runs before corners close (later)
