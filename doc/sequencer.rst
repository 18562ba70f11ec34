Test sequencer
==============

``jerstat_seq`` (``rtl/jerstat_seq.sv``) lets a production tester step jerstat through its range with one strobe. It holds a 4-bit count k, clocked by the rising edge of ``strobe`` and by nothing else. While ``test_en`` is high the count advances on each strobe and stops at 15, and ``code`` carries the test code of k. Outside test mode ``code_in`` passes straight to ``code``. The count clears asynchronously while ``rst_n`` or ``test_en`` is low, so every entry into test mode starts at code 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``strobe``
     - in
     - tester strobe, clocks the count
   * - ``rst_n``
     - in
     - asynchronous clear, active low
   * - ``test_en``
     - in
     - test mode; low also clears the count
   * - ``code_in[7:0]``
     - in
     - code in normal mode
   * - ``code[7:0]``
     - out
     - to the code pins ``code0`` ... ``code7``

The ports are plain scalars and vectors in this order, and the file carries a timescale, so the test-mode bench can load the module into ngspice through ``d_cosim`` with Icarus. Compile it with ``iverilog -g2012``.

Test codes
----------

The code for count k is 16 k plus a low nibble that equals k when k has an even number of ones and the complement of k when it has an odd number.

.. list-table::
   :header-rows: 1

   * - k
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - code
     - 0
     - 30
     - 45
     - 51
     - 75
     - 85
     - 102
     - 120
     - 135
     - 153
     - 170
     - 180
     - 204
     - 210
     - 225
     - 255

The codes rise monotonically with steps of at most 30 LSB, and for every pair of bits there is a code with the first set and the second clear, and one the other way round. A code bus wired in reverse, a swap of any two bits or a bridge between two pins therefore changes at least one reading. The earlier choice, 16 k + bitrev(k), gives bit palindromes (b7 = b0, b6 = b1 and so on) and misses exactly those faults. Four of the codes (0, 102, 153 and 255) read the same in either bit order, so a reversed bus shows in the other twelve readings.

Benches
-------

Both benches run in Icarus. ``python3 -m jerstat.seq`` compiles and runs them, and prints ``failures`` and ``unknowns_after_reset``. It exits non-zero and prints no figure if a compile or a run fails, if a bench stops before its end marker, or if a count is missing, garbled or printed twice. ``make seq`` runs it through sign-off as the ``seq`` bench, against the rows ``seq_bench`` and ``seq_reset``.

``benches/seq_tb.sv`` drives the sequencer into a real-valued model of the DAC, RE = VDD (29 + code)/313 at 1.8 V, and checks each reading both as a code and as a voltage within 0.1 LSB. An unknown code bit gives the model NaN, which fails every voltage check. The bench counts a failure for each wrong reading in these steps:

- the table itself, monotonic, with steps of at most 30 LSB and every bit pair in both orders
- all 16 codes from a cleared count, with ``code_in`` changing under them
- five more strobes, which must leave the code at 255
- ``rst_n`` low at k = 15 and at k = 6, which must clear at once without a strobe and hold the count through strobes
- ``test_en`` low at k = 9 and at k = 15, which must pass ``code_in`` through and leave the count at 0 when test mode returns
- strobes outside test mode, which must not move the count
- the pass-through of walking ones, walking zeros and the 16 test codes, in normal mode from power-up and again with ``test_en`` low

``benches/seq_reset_tb.sv`` starts two copies with an unknown count in test mode. One is cleared by ``rst_n`` and the other by ``test_en``, and each is then strobed 17 times and cleared once more while the strobe is high. After every step the bench counts the output bits that are X or Z.

A test in ``tests/test_seq.py`` swaps each pair of code bits in a copy of the RTL, and every one of the 28 swaps fails ``seq_tb`` both in test mode and in the pass-through.

Timing
------

``python3 -m jerstat.flow`` takes the RTL through the kit's stock OpenROAD flow on sky130_fd_sc_hd (``flow/config.mk`` and ``flow/jerstat_seq.sdc``) and prints the detailed router's violations and the worst setup and hold slack from the final report. ``make flow`` runs it through sign-off as the ``flow`` bench. It uses ``NUM_CORES`` from the environment, and every core otherwise.

The flow times two corners in one session. The slow one is ss at 1.60 V and -40 C, and the fast one is ff at 1.95 V and -40 C. These are the slowest and fastest views the kit ships near our 1.62 V to 1.98 V range, so the slow view is a little pessimistic and the fast one a little optimistic for hold. Every cell and net delay is derated by 5% early and late, and hold is repaired with a 0.1 ns margin.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - ``strobe`` period
     - 100 ns
     - a rate any production tester can give
   * - clock uncertainty
     - 0.5 ns setup, 0.1 ns hold
     -
   * - ``test_en``, ``code_in`` input delay
     - 0 ns to 20 ns after the strobe
     - tester pins may move at the strobe edge
   * - ``code`` output delay
     - 20 ns before the next strobe, no hold check
     - the DAC captures nothing on the strobe
   * - ``rst_n``
     - at most 20 ns to every register, no hold check
     - the tester releases it with no strobe nearby
   * - drive and load
     - sky130_fd_sc_hd__buf_4 on every input, 50 fF on every output
     -

The die is fixed at 60 um by 60 um with the core 5 um inside it, because a core sized from the utilization of so few cells would be too small for the kit's met4 and met5 straps.

Results
-------

These come from one run of ``signoff sim signoff/jerstat.toml seq`` and one of ``signoff sim signoff/jerstat.toml flow`` with ``NUM_CORES=2``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - ``seq.failures``
     - 0
     - 0 in 325 checks
   * - ``seq.unknowns_after_reset``
     - 0
     - 0 in 42 checks of 8 bits
   * - ``flow.drc_violations``
     - 0
     - 0
   * - ``flow.setup_slack_ns``
     - at least 0
     - 19.53, the ``rst_n`` bound at the slow corner
   * - ``flow.hold_slack_ns``
     - at least 0
     - 0.23, bit 0 of the count onto itself at the fast corner

The worst path from a tester pin, ``test_en`` to ``code[4]``, has 55.6 ns of setup slack, and the count's own paths have 96.4 ns. Besides fill, the routed block holds 80 cells in 598 um2. Of these 4 are registers, 30 are taps and 19 are port and hold buffers. The ``seq`` bench took about 2 CPU seconds and the flow about 95 CPU seconds on two cores.

The planted logic fault ``tests/faults/seq_code_bus_reversed.patch`` drives the code bus bit-reversed. Under it the bench counts 186 failures and the row ``seq_bench`` fails.
