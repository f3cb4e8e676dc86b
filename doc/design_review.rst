Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each
finding below was worked as a concrete failing case. The fix is in the plan and in the circuits, and the
last column names the test or run that covers it. "Pending" means the covering run is not built yet, and
the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first filter (200 uA, 16 kOhm, 10 pF, 0.5 pF, 200 MHz/V) gives a 6.2 MHz closed-loop bandwidth,
       and the oscillator gain spread alone spans the 3 to 6 MHz window.
     - blocks bandwidth and phase margin
     - Bandwidth defined as the closed-loop -3 dB of the phase transfer. Icp 500 uA, R1 5.75 kOhm,
       C1 29 pF, 1.16 pF on VCTRL, oscillator gain -160 MHz/V within 15 %.
     - ``verif/loop_linear.sp`` (ideal linear loop, built). Model rows at every corner: pending.
   * - DR-2
     - Varactor channel capacitance on VCTRL pulls the third pole from 21 to about 11 MHz.
     - blocks phase margin
     - Every capacitance on VCTRL counts as C2, and the oscillator bench reports it.
     - Oscillator bench prints the VCTRL capacitance per band and VCTRL (built). Model margin at ss and
       ff: pending.
   * - DR-3
     - With sources and drains at VCTRL the oscillator gain is negative, so the first pump senses made the
       feedback positive.
     - blocks lock
     - Gain stated negative. UP sinks and DN sources. A higher count raises the bank code.
     - Oscillator bench prints df/dVCTRL with its sign. ``verif/loop_behavioural.sp`` runs away with the
       senses swapped. The tt transistor loop locks (built). Model offset test: pending.
   * - DR-4
     - Counting div80 against ref80 resolves 1/N, so the band search would take 9 to 11 us.
     - blocks cold start
     - fcount counts the prescaler output over 32 ref80 cycles, 0.13 % a count, with a fifth
       nearest-band decision.
     - fcount bench counts a known window (built). Model cold start and logic cases: pending.
   * - DR-5
     - A 3 mA tail gives 0.59 V differential peak, and a divider bench driven at 1.2 V judges an input the
       loop never delivers.
     - degrades divider and gate margins
     - Tail 5 mA, swing 0.8 to 1.0 V, tank buffers with gain, divider bench driven at 0.3 V a side.
     - Oscillator bench prints amplitude. Divider bench drives 0.3 V a side (built).
   * - DR-6
     - In lock the ref80 and div80 edges coincide, so sampling a ref80-timed flag with div80 reports false
       losses.
     - degrades margin
     - PRESENT toggles on the falling REF edge. Counts crossing domains are Gray-coded.
     - refbuf bench shows PRESENT on the falling edge (built). Logic bench sweep: pending.
   * - DR-7
     - A 2 us reference loss inside a search window ends the search several codes off, and the output
       stays gated for good.
     - blocks relock
     - The sequencer owns HOLD and PRESET until the search ends. A loss aborts and restarts the search.
       Three retries before the sticky failure.
     - Logic bench cases: pending.
   * - DR-8
     - MC reaches the prescaler about 35 ps before it is sampled at 4.4 GHz at ss, and clocking the
       counters from the second stage fails by 73 ps.
     - blocks divider_fmax at ss
     - MC from a TSPC flip-flop fed by an end-of-count decoded one count early, counters clocked from the
       buffered first stage.
     - Divider bench sweeps to 4.8 GHz (built, schematic). Extracted prescaler: pending.
   * - DR-9
     - At 1.71 V a VCTRL of 1.5 V leaves 0.21 V for the up source and its switch.
     - degrades margin, can block lock at ss
     - VCTRL range 0.4 to 1.3 V, pump matched within 2 % there, VPRESET 0.85 V.
     - Pump bench prints up and down currents at 0.4, 0.85 and 1.3 V at each corner (built). Loop at ss
       from 1.3 V: pending.
   * - DR-10
     - The output gate's flip-flops and latch have no reset, so the growing oscillator's first short
       pulses reach CLK_OUT.
     - blocks gate rows
     - CLEAR holds the flip-flops and latch at 0. tankbuf holds CK low while disabled.
     - outgate has CLEAR from the first cut. Gate bench at every corner: pending.
   * - DR-11
     - A lock test that demands 2 mV of VCTRL span over every time point fails a loop that meets its
       spur target.
     - blocks lock rows through the bench
     - VCTRL sampled once per reference cycle at a fixed phase. Offset changes by under 20 ps and stays
       within 100 ps over 32 cycles.
     - Tests of the lock measurement in ``make test`` (built): 6 mV ripple with no drift reads locked, a
       3 mV drift reads unlocked, a missing trace fails.

Changes after the review
------------------------

Two changes to the reviewed plan were made during the first cut. Neither has had the independent review
that an architecture change needs, and that review stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Change
     - Reason
     - Covered by
   * - The swallow count is compared with the P counter's state instead of counting down in a separate
       4-bit S counter. MC is set when the P counter reaches S and cleared one state after the reload, so
       the prescaler divides by 3 for exactly S of its cycles and M = 2P + S still holds for P of 4 or more
       and P > S.
     - The two-counter version took 319 transistors, about 5 ms of CPU a time step in the closed loop.
     - Divider bench counts 25 and 26 from 3.2 to 4.8 GHz at tt and to 4.4 GHz at ss 125 C.
   * - Icp is 427 uA instead of 500 uA (seven R1 units in the pump reference instead of six), and the drawn
       C2 is 0.14 pF.
     - The oscillator bench measures -183 and -196 MHz/V at the tt lock points, not -160 MHz/V, and
       1.0 pF of varactor, pump and buffer capacitance on VCTRL. Icp times the oscillator gain is kept at
       the planned value.
     - ``verif/loop_linear.sp`` with Icp 427 uA and -190 MHz/V gives 3.4 to 5.7 MHz and 59 degrees or more
       over the plan's spread. Model rows: pending.
