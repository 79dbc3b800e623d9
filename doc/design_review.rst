Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each finding below was shown with a failing case, and the plan was fixed before work began. The last column names the test or run that covers the fix. Where that test comes with a later part of the design, the entry says so and the part stands on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - The trim let force_up raise vctl, the gate of a PMOS header, so up slowed the ring. The loop ran to a rail and the trim difference came out negative.
     - serious
     - up sinks current from vctl. One sign table runs from the PFD to the accumulator, and codes count up in frequency.
     - ``make sign`` (ten-cycle transistor run with +20 ps and -20 ps steps). The loop bench sets its pump code from two forced points and stops when forcing up fails to lower vctl and speed the ring; that arithmetic is tested with its points in both orders in ``tests/test_measure.py``. The logic's own trim comes later, with its test.
   * - DR-02
     - The integral gain fell from 8 to 1/16 LSB in one step, so relock took about 2 us and cold start 5.1 to 5.6 us, and the run-length lock test never passed.
     - serious
     - The gain halves at every sign change, one retiming flop, and lock is judged on the fine code's stability.
     - Icarus testbench of the integral path (halving sequence). Model relock and cold-start rows come with the model (later).
   * - DR-03
     - Nine binary fine bits could not meet overlap, fine step and range together, and wire load bent the binary weights at wire = 2.
     - serious
     - Ten fine bits whose weights stay exact at both wire loads (fine devices sized by fins on a driven net), 5.5% overlap and 0.045% step as sizing targets.
     - Oscillator bench (``benches/osc.sp``) at tt. The sign-off runs over corners, temperatures and wire = 2 come with the osc bench entry (later).
   * - DR-04
     - The binary band search could end on a band that cannot reach the target, so the fine code saturated and the loop never locked.
     - serious
     - Count the neighbouring band and keep the nearer, and step the band on fine saturation in any acquisition.
     - Comes with the band search logic and the model (later).
   * - DR-05
     - Scaling the pump code by N or by the band ratio moved the bandwidth outside 7 to 13 MHz.
     - serious
     - The pump code is held on ratio changes and band steps.
     - Comes with the trim logic and the model (later).
   * - DR-06
     - The bandwidth was centred at 11.2 MHz, leaving 13% of margin.
     - serious
     - G = 0.21, which gives 9.6 MHz, and a pump step of 1 uA.
     - The loop bench sets the pump code from the measured ring gain. It aims at G = 0.23 (about 10 MHz, inside the 0.16 to 0.27 window), because at 0.21 the transistor loop settled after the lock test's window (loop bench note). The bandwidth row comes with the model (later).
   * - DR-07
     - Loss of lock fired on a legal ratio change, and auto_recal then broke the relock row.
     - serious
     - Loss of lock is armed only while lock is declared, a DIVN write disarms it, and the run limit is 64.
     - Comes with the lock detector (later).
   * - DR-08
     - A DIVN write during the trim corrupted the pump code.
     - serious
     - A DIVN write during the band search or trim restarts the calibration.
     - Comes with the sequencer and its cocotb cases (later).
   * - DR-09
     - The fabric was clocked during calibration, at up to 70% over its frequency.
     - serious
     - A glitch-free gate takes oe on the low phase of the ring clock, and oe rises only at lock.
     - ``make gate`` (oe toggled at seeded random phases, no pulse under 40% of the period). The oe sequencing comes with the logic (later).
   * - DR-10
     - CI exceeded the 30-minute aim.
     - minor
     - The osc bench walks band edges and major carries only, and the loop run is 300 ns.
     - CPU time of the loop run is recorded in the loop bench notes.
   * - DR-11
     - The tuning range missed 5.0 GHz at ss.
     - serious
     - A typical range of at least 2.25 to 7.3 GHz.
     - Oscillator bench at tt. The range rows over corners come with the osc bench entry (later).
   * - DR-12
     - The loop resistor and the sampler dither exceeded their jitter shares.
     - minor
     - The budget carries the larger values.
     - Comes with the jitter estimate of the model (later).

Second review
-------------

These cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - A write from N = 12 to 20 slips cycles. The gain halves to 1/16 LSB within about 15 cycles, the fine code stays within the lock tolerance, and lock is declared near 3.3 GHz.
     - serious
     - Lock is declared and held only while the divided-cycle count over a window matches the reference count within one, and a DIVN change of more than one reruns the band search.
     - Not built yet: comes with the lock detector and its logic bench case.
   * - DR-14
     - With div high for one prescaler cycle, a divided edge that leads by more than its high time is sampled low, so the sampler reports the wrong direction and the band steps away from the target.
     - serious
     - div is high for about half its period at every N, and the model samples the div waveform rather than the sign of the phase error.
     - The divider's ratio bench records the high time at every N: 34 to 39% of the period for N = 12 to 15 and 50 to 60% for N = 16 to 20 at tt, which tolerates a lead of at least 1.36 ns. A duty cycle nearer one half at M = 3 needs one more flop and was left out. The model's part comes with the model (later).
   * - DR-15
     - The PFD had no enable, so its pulses cancel about half the forced current during the pump trim and the trim doubles the pump code.
     - serious
     - The PFD has its own enable (en), which holds both flops reset, apart from the pump's en.
     - The PFD bench; the loop bench's forced runs hold the PFD disabled. A forced point on transistors with ref and div running comes with the trim (later).
   * - DR-16
     - The agreement figure, an RMS difference over the whole run divided by the initial step, passes a model whose loop gain is off by a factor of two.
     - serious
     - Divide the RMS difference by the RMS of the transistor response about its final value, both over the first 15 cycles.
     - Not built yet: comes with the model comparison.
   * - DR-17
     - The lock row passes with the integral path frozen, because the proportional path alone holds a constant phase offset.
     - serious
     - The loop run starts with a known fine-code offset and the integral path active, and lock also needs a final phase error within 15 ps of zero and sampler decisions of both signs in the last 40 cycles.
     - The loop bench's lock decision, with its unit tests in ``tests/test_measure.py``.
   * - DR-18
     - The swallow counter can load a mixture of old and new M and A bits at a ratio change, and divide by 28 once.
     - serious
     - M and A pass together through a handshake into registers clocked by the falling edge of div.
     - Not built yet: comes with the register block and a 15 to 16 run with skewed bits.
