Design review
=============

Second review of the plan
-------------------------

The plan was read a second time against the specification, working concrete cases through it. The case
below held for the plan as it stood, and was fixed in the design before its blocks were built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - The tester procedure set a least trim clock (20 MHz) but no greatest. Settling was sized in
       clocks (two for the DAC, one for the detector), so a 100 MHz tester leaves 20 ns between the end
       of det_rst and the strobe. A detector that needs 50 ns stays below rep, every bit is cleared, the
       search ends at code 0 and G6 lands near 18 dB instead of 12 dB, while every bench at 20 MHz passes.
     - high
     - The procedure allows 20 to 25 MHz. The DAC and the detector are sized to settle at 25 MHz at every
       corner (80 ns for the DAC, 40 ns for the detector), and every bench with a clock runs at 25 MHz.
     - Rows ``dac_settle`` and ``detector_settle`` of signoff/jorna.toml at every corner; the system
       bench's trim at 25 MHz.
