Test sequencer
==============

``jerstat_seq`` is the logic that lets a production tester step jerstat through its range with one strobe. It is not built yet; this page fixes what it must do so that its bench and the test-mode bench can be written against it.

Outside test mode ``code_in`` passes straight to ``code``. While ``rst_n`` or ``test_en`` is low the count clears asynchronously. In test mode a 4-bit count k advances on each rising edge of ``strobe``, which is its only clock, and stops at 15.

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

Test codes
----------

The code for count k is 16 k plus a low nibble that equals k when k has an even number of ones and the complement of k when it has an odd number. This gives 0, 30, 45, 51, 75, 85, 102, 120, 135, 153, 170, 180, 204, 210, 225 and 255. The codes rise monotonically with steps of at most 30 LSB, and for every pair of bits there is a code with the first set and the second clear, and one the other way round. A code bus wired in reverse, a swap of any two bits or a bridge between two pins therefore changes at least one reading. The earlier choice, 16 k + bitrev(k), gives bit palindromes (b7 = b0, b6 = b1 and so on) and misses exactly those faults.
