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
     - CLEAR blocks the retiming chain's input and holds the NAND's enable low. tankbuf holds CK low
       while disabled.
     - Gate bench at every corner and temperature end, the flip-flops started in their enabled state.
       No extra edge (met, schematic).
   * - DR-11
     - A lock test that demands 2 mV of VCTRL span over every time point fails a loop that meets its
       spur target.
     - blocks lock rows through the bench
     - VCTRL sampled once per reference cycle at a fixed phase. Offset changes by under 20 ps and stays
       within 100 ps over 32 cycles.
     - Tests of the lock measurement in ``make test`` (built): 6 mV ripple with no drift reads locked, a
       3 mV drift reads unlocked, a missing trace fails.

Second round
------------

The plan was read again by a reader who had only the requirements and the plan, and the first transistor
loop was read as a whole: netlists, benches, measurement code and the figures of one sign-off run. The
findings that held are below. DR-12 to DR-16 are also the five cases of the second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A divider edge 2 to 3 ns early is reset by REF within 0.25 ns, so a LATE that looks only 1 ns after
       REF stays low, and a band that misses the target by 0.2 % is declared locked.
     - blocks lock declaration
     - LATE also samples UP and DN 1 ns after the DIV edge.
     - pfd bench rows pfd_late_div_late_2ns, pfd_late_div_early_2ns, pfd_late_clear_late_0p3ns and pfd_late_clear_early_0p3ns at every corner and both temperature ends (met, schematic). The logic bench case with the oscillator 0.2 % fast is not built yet.
   * - DR-13
     - PRESENT at REF/2 runs at the rate of DIV80, so in lock every DIV80 sample reads the same value and
       the loss detector fires after every lock.
     - blocks cold start and relock
     - PRESENT is REF/4, toggling on every second falling REF edge.
     - refbuf bench rows refbuf_present_rate_low, refbuf_present_rate_high and refbuf_present_edge (met, schematic), and the planted fault ``tests/faults/present_ref2.patch`` (PRESENT at REF/2), which refbuf_present_rate_low catches. The logic bench sweep over 10,000 cycles is not built yet.
   * - DR-14
     - The jitter estimate left out the edge noise of refbuf, PFD, prescaler, counters, tank buffer and
       output gate. A -101 dBc/Hz in-band floor from slow edges at ss gives about 1.6 ps.
     - blocks the jitter rows
     - Every edge-timed block's jitter is its switching-point noise over its simulated slope, added per
       edge, and the model prints every contribution.
     - Not built yet: the model and its jitter estimate stand in ``signoff/pending``.
   * - DR-15
     - The disable sequence was clocked by REF80, so with the reference lost the oscillator, buffers,
       dividers and bias kept drawing about 24 mW.
     - degrades
     - The disable sequence runs in the pclk domain and completes without a reference.
     - Not built yet: the control logic and its bench stand in ``signoff/pending``.
   * - DR-16
     - No configuration judged the drawn prescaler, so DRC, LVS and the extracted 4.4 GHz requirement had no
       row.
     - blocks the layout requirement
     - ``signoff/prescaler.toml`` of kind analog with its prescaler bench at every corner and both
       temperature ends. The loop benches take the extracted netlist once it is drawn.
     - Sign-off of ``signoff/prescaler.toml`` in CI: the schematic item holds 4.4 GHz at every corner and both temperature ends. The layout and its DRC, LVS and extraction stand in ``signoff/pending``.
   * - DR-17
     - One CI run took about 350 CPU minutes, past the 120-minute limit on a 2-core machine.
     - blocks every landing on a 2-core machine
     - The whole transistor loop at tt only, the two-run form at ss and ff, shorter spur runs, CI under
       160 CPU minutes.
     - ``.ci/run`` prints its CPU and wall minutes: 155.9 CPU minutes and 26.1 wall minutes on 8 cores on a clean clone of commit e2f8994, under the 160-minute budget by a small margin.
   * - DR-18
     - At ss 125 C the output gate's clock inverters cut a 48 % CK to 40.7 % and its NAND could not pull
       down, so CLK_OUT never switched while the loop bench still printed a power figure.
     - blocks gate rows at ss
     - Shorter clock path to a wider gating NAND. Power is printed only while CLK_OUT runs at M times the
       reference.
     - Gate bench rows gate_pulse and gate_pulse_temps at every corner and both temperature ends (met, schematic: 45.09 % at ss -40 C and 4.156 GHz is the shortest pulse), and the loop bench, which fails unless CLK_OUT runs at M times the reference over the power window.
   * - DR-19
     - The tank buffer's first stage lost its gain at ss -40 C, so CKP reached 1.0 V and the divider
       stopped above 3.8 GHz.
     - blocks the divider row at ss cold
     - Larger coupling capacitor, wider first stage, plain inverter outputs with the enable clamp inside.
     - Divider bench row divider_fmax_cold at ss -40 C (4.7 GHz, schematic) and the prescaler bench at both temperature ends (4.8 GHz at ss -40 C, schematic).
   * - DR-20
     - With Icp at 427 uA the bandwidth reached 3.02 MHz at tt -40 C.
     - degrades, can block bandwidth_low
     - Icp back to 500 uA (six R1 units).
     - pumpdc bench row icp_r1 at every corner and both temperature ends (497.6 uA at tt, Icp R1 within 7 %).
   * - DR-21
     - The fixed tank MOS capacitors saw 2.20 to 2.42 V gate to channel, and the off bank switches' drains
       rode near 2.2 V, against 1.95 V.
     - reliability
     - The fixed capacitors' channel and body sit at a 0.63 V tap, open bank bits park at a 0.9 V tap and closed bits pull to 0.32 V.
     - Oscillator bench row osc_stress over every MOS terminal pair at every corner and both temperature ends (1.89 V at most, the supply). The MIM capacitors reach 2.17 V at ff -40 C and stand in ``signoff/pending``.
   * - DR-22
     - The oscillator bench fed an ideal 100 uA, while the bias block gives 69 to 104 uA over temperature at
       ss, so the bench's bands were not the loop's.
     - degrades band and gain figures
     - The bias block feeds the oscillator in its bench, and IB_OSC is flat over temperature.
     - Oscillator bench fed by the bias block. IB_OSC holds within 2 % over temperature at each corner, but the ib_osc row (90 to 110 uA) misses at ss and ff from the resistor sheet and stands in ``signoff/pending``.
   * - DR-23
     - The swallow count compared live with the P counter had 4.5 % of margin at 4.4 GHz at ss.
     - degrades, likely blocks divider_fmax once extracted
     - A separate 4-bit TSPC S counter preset at end-of-count, with MC from its zero state through a
       flip-flop.
     - Divider bench ratio changes at 4.4 GHz and a sweep at 3.7, 4.1, 4.7 and 4.8 GHz, rows divider_mc_margin and divider_mc_margin_cold (MC slack at 4.4 GHz, 15 % of a period at least).
   * - DR-24
     - With S compared live, a ratio change between the two compares of a cycle counted 24.
     - degrades
     - S is loaded only at end-of-count.
     - Divider bench row divider_ratio_change: S stepped at five phases of a divider period, every cycle after each step counted right.
   * - DR-25
     - Pending rows with a wildcard hid the corners that pass, so a regression at tt would leave CI green.
     - degrades the gate
     - A project row for each corner of a pending row that passes.
     - Project rows per corner and temperature end in ``signoff/golvane.toml``, and exact keys rather than wildcards in ``signoff/pending`` where a row passes elsewhere.
   * - DR-26
     - The lock rule read a trace with VCTRL at 0.02 V and the offset drifting 0.6 ps a cycle as locked.
     - degrades
     - VCTRL inside 0.45 to 1.25 V, first and last offsets within 5 ps, CLK_OUT at M times the reference.
     - Tests of the lock measurement in ``make test``: the review's trace reads unlocked, and each new condition alone turns a locked trace unlocked.
   * - DR-27
     - The gate bench switched OUT_EN at three fixed times, at three uncontrolled clock phases.
     - degrades
     - OUT_EN swept over one measured period in about 10 ps steps in both directions, then a reference
       loss.
     - Gate bench: 25 enables and 25 disables stepped through one measured period, then a reference loss, CLEAR and the oscillator stop, with rows gate_sweep_enables, gate_sweep_disables and their phase gaps.
   * - DR-28
     - The spur bench used its own corner's oscillator gain, not the largest one.
     - degrades, about 1 dB
     - The largest gain magnitude over every corner and temperature, with the run that measured it.
     - Spur bench reads the worst line of ``benches/spur_kvco.txt`` (-260.1 MHz/V, oscillator bench at ss -40 C) and prints it with its run. Every point of its 11 runs settles, and the spur row is met (schematic).
   * - DR-29
     - The ss loop run ended while ratio 26 was still settling, and at ff the whole deck's operating point
       failed and lost the VCTRL preset.
     - blocks lock_corners
     - The run starts through the product's PRESET path to VPRESET and lasts until settled.
     - Loop bench starts through PRESET and HOLD from a first pass with VCTRL, DUMMY and both of the pump's mirror gates held. The settling deck's first pass also holds the divided phase at its start and the detector's edge flip-flops reset. With the repaired pump the whole loop locks at tt (104 cycles in CI) and the two-run form at ss and ff (settling from the preset, 160 cycles at ss and 130 at ff), and the whole loop locks at ss and ff (176 cycles, commit 7b44aea, recorded in the README), schematic.
   * - DR-30
     - Stacked as if independent, the gain spread, Icp R1 and the two ratios span 2.03 to 1 in a 2 to 1
       bandwidth window.
     - degrades, can block bandwidth and margin rows
     - Icp R1 proportional to VDD. The model judges each corner with its own measured parameters, and a
       2-bit pump current is added where a corner comes within 5 % of a limit.
     - Not built yet: the model rows stand in ``signoff/pending``.
   * - DR-31
     - A loop slipping at 0.1 % keeps its phase error under 0.8 ns for over 64 cycles, so lock is declared
       on a band that misses the target even with the two-sided LATE.
     - blocks safe lock declaration
     - vmon, a VCTRL window monitor at about 0.45 and 1.25 V. Lock needs VCTRL inside the window.
     - vmon bench rows vmon_vlow_threshold, vmon_vhigh_threshold and vmon_power at every corner and both temperature ends (met, schematic). The logic cases are not built yet.
   * - DR-32
     - With the tank buffer allowed 46 % duty, the output gate's path had 2.4 ps of duty error to spend.
     - degrades the gate rows
     - Tank buffer duty 48 to 52 % at every corner and temperature end. CK and CLK_OUT duty printed apart.
     - Gate bench rows gate_ck_duty_low and gate_ck_duty_high, and oscillator bench rows tankbuf_duty_low and tankbuf_duty_high read after the duty-cycle loop settles.
   * - DR-33
     - The sink's switches sat in triode, so the sink's drain followed DUMMY, and the buffer could not hold
       DUMMY through a DN-only interval. After eight 100 ps UP leads a 100 ps DN lead delivered +7 fC at
       ff, the wrong sign.
     - blocks lock_corners at ff
     - A cascode under the sink's switches and another above the source's, each held 0.22 V from its rail
       by a replica, so neither drain follows DUMMY. 2 pF on DUMMY, a buffer output stage of about 240 uA.
     - Pump train bench (``benches/pumptrain.sp``): lead reversals of 0.1, 0.6 and 1 ns after eight
       cycles the other way, at every corner and both temperature ends. Met at tt and ff (21.2 to 26.9 %
       against 30 %, rows pump_train_reversal_tt_ff and pump_train_reversal_temps_tt_ff). ss misses
       (30.3 % at 125 C, 31.7 % at -40 C), and DUMMY is 245 to 428 mV from VCTRL one period after a lead
       against 10 mV, both in ``signoff/pending``. Lock at ff: see DR-29.
   * - DR-34
     - Equal UP and DN pulses from the detector delivered +33 to +48 fC a cycle, so the loop locked with
       DN leading by 70 to 90 ps.
     - degrades spur and lock margin
     - Each switch pair's turn-off edges driven with equal strength.
     - Pump train rows pump_train_zero and pump_train_zero_temps: 0.05 to 2.8 fC against 10 fC at every
       corner and both temperature ends (met, schematic). The spur bench's static offsets fell from about
       112 ps to 4 to 15 ps.
   * - DR-35
     - Junction areas in the pump, its buffer and the bias were those of one finger, and the netlist check
       accepted any nonzero area.
     - weakens every figure of those blocks
     - Areas and perimeters as totals over every finger.
     - ``golvane-netcheck`` compares AD, AS, PD and PS with W and nf and refuses planted netlists with the
       areas of one finger and a garbled area (``make test``).
   * - DR-36
     - The varactor gates' 47 kOhm bias puts a lag pole-zero pair at the loop's crossover, and the
       lock-point gain spreads 2.4 to 1, so the margin falls to about 47 degrees at ff hot.
     - blocks phase_margin
     - Varactor bias corner a decade below crossover, a larger C1, a narrower gain spread.
     - Not built yet: ``signoff/pending`` (oscillator_gain, varactor_bias, filter_zero).
   * - DR-37
     - A model fed the oscillator's DC gain misses the gate network's dynamics.
     - weakens bandwidth and margin rows
     - The model bench measures the gain and VCTRL admittance against frequency at each lock point.
     - Not built yet (model).
   * - DR-38
     - The model, logic, flow, extracted prescaler and three more faults would take CI to 205 to 275 CPU
       minutes.
     - blocks landing on a 2-core machine
     - Every bench's CPU minutes printed, faults aimed at short benches, benches kept lean.
     - ``.ci/run`` prints each bench's CPU minutes from its processes (``tools/bench_cpu.py``, with its
       test). The budget is not met today: see ``signoff/pending`` (ci_budget).
   * - DR-39
     - The VCTRL preset settles in 1.8 to 2.4 us, after the first search decision, and 4.00 GHz lies at
       the first binary decision.
     - blocks cold start at the slow corners
     - A stiff VPRESET started with the bias, and a bracket check after the search.
     - Not built yet (control logic, preset rows).
   * - DR-40
     - An OUT_EN edge 5 ps off the gate bench's grid gave a first pulse of 35.6 % at ss 125 C: the TSPC
       retiming stages do not regenerate.
     - blocks gate_pulse at ss
     - Three TSPC flip-flops on one clock edge, so the first has a whole period to resolve, and an
       enable launched by a clock edge (DR-50).
     - Gate bench bisects, for an enable and a disable, the OUT_EN phase at which the first flip-flop
       resolves latest to 0.1 ps, at both lock points, every corner and both temperature ends, and
       judges the pulse rows there (rows gate_enable_worst and gate_disable_worst with their
       temperature rows). The bisected phases give 45.22 to 54.30 % (met, schematic). The crossings
       have not been run with this gate.
   * - DR-41
     - The fit's 6 ns VCTRL steps carried the varactor gates' settling, so the transistor cycles started
       8.3 MHz slow.
     - weakens lock_corners
     - Each fit point from a whole-deck run of its own.
     - Row loop_fit_drift at ss and ff: 0.988 to 0.997 ps a cycle at ss and 0.572 to 0.584 ps at ff
       against 2 ps (loop bench, schematic).
   * - DR-42
     - The ten-cycle check passed a loop with the gain's sign wrong and failed one that overshot.
     - weakens lock_corners
     - The offset's magnitude must decay over the ten cycles, and VCTRL, read before each cycle's first
       detector edge, must move against the summed offset.
     - ``golvane-measure correction`` with test traces: a growing offset, a wrong-sign VCTRL and a slip
       fail, an overshooting decaying offset passes (``make test``).
   * - DR-43
     - lock_corners stood pending with a wildcard while ss passed.
     - weakens the gate
     - A project row on the loop's lock at ss alone.
     - Row lock_ss (met at ss, two-run form, schematic).
   * - DR-44
     - With a -125 MHz/V gain, high passives, ss at 1.71 V and ratio 26 the bandwidth is 2.73 MHz.
     - blocks bandwidth_low
     - Lock-point gain within -145 to -190 MHz/V.
     - Not built yet: ``signoff/pending`` (oscillator_gain).
   * - DR-45
     - The bracket check after the search needs a band beyond code 0 or 15 and never ends when the
       target lies outside every band.
     - breaks calibration failure
     - At the end codes only the existing neighbour, at most two steps, and an unmet bracket counts as a
       failed search.
     - Not built yet (control logic).
   * - DR-46
     - Long VCTRL steps in the model and loop benches and the oscillator bench's 672 points cost 200 to
       280 CPU minutes.
     - blocks every landing
     - Steps of about 100 ns, about 40 oscillator points a run.
     - Not built yet (model); each bench's CPU minutes are printed.
   * - DR-47
     - C1 is reached only through R1, so no VPRESET divider settles VCTRL with C1 within 0.3 us.
     - weakens a check
     - VCTRL within 5 mV of VPRESET before the first count window and C1 within 5 mV at the release.
     - Not built yet: ``signoff/pending`` (preset_rows).
   * - DR-50
     - The latch passed a late enable into c4's high phase: 13.6 % at tt 4.00 GHz.
     - blocks gate_pulse
     - No latch: three TSPC flip-flops on one edge.
     - Gate bench at both lock points, all corners (45.09 % lowest).

Changes after the first review
------------------------------

Two changes to the reviewed plan were made during the first cut: the swallow count was compared with the P
counter's state instead of counted in a separate S counter, and Icp was cut to 427 uA with seven R1 units
in the pump reference. The second round reviewed both and reversed them (DR-20, DR-23), so the circuits
follow the plan again.

Found by the benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - fcount's window latch could not be written in the prescaler output's short low phase: no edge
       counted at ss -40 C.
     - breaks the band search
     - Keeper cut while the latch is open.
     - fcount bench row fcount_prescaled, every corner (at most one).
