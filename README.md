# Golvane

Golvane is an integer-N LC clock synthesizer IP on SKY130 at 1.8 V. It multiplies a 160 MHz reference by 25
or 26 to 4.00 or 4.16 GHz. A tri-state phase-frequency detector drives a current-steering charge pump into a
passive second-order filter, which tunes an NMOS cross-coupled LC oscillator with a 16-band MIM bank and
pfet_01v8 varactors. A true-single-phase-clock (TSPC) 2/3 dual-modulus prescaler takes the oscillator
through its tank buffer, and TSPC pulse-swallow counters with M = 2P + S close the loop at 160 MHz. Every
analog block is a hand-written transistor circuit on the SKY130 PDK, one subcircuit a file under `spice/`.

```
 REF_IN 160M +--------+ ref  +-----+ up/dn +-------------+ vctrl +------------------+  LP/LN +---------+ 200 fF
 ----------->| refbuf |----->| pfd |------>| pump + amp  |------>| osc + bank       |--+---->| outgate |--> CLK_OUT
             +--------+      +-----+       | + filter    |       +------------------+  |     +---------+
              | REF80,         ^ div       +-------------+         ^ B3..B0   coil    | tankbuf
              v PRESENT        |                                   |         (outside)|
          control logic        |   +----------+  mc   +------------+ 4 GHz            |
          (ports of the top)   +---| counters |<----->| prescaler  |<-----------------+
                                   | P, S     |  ck   | 2/3 TSPC   |
                                   +----------+<--+---+------------+
                                                  +--> fcount (band search)
```

The coil is the pi model of a 1.2 nH differential inductor with a Q of 10. It stays outside the IP's top
`golvane` and joins at LP, LN and its centre tap at VDD. The control logic (sequencer, band search, lock and
reference-loss detection, registers) is not built yet, so the benches drive the top's logic ports.

## Results

Every figure below comes from the transistor schematics (no extracted layout exists yet). All of them come
from one run of `signoff run signoff/golvane.toml` on this design, as `.ci/run` makes it, and each names its
bench. A single bench at a single corner is `make bench BLOCK=b CORNER=c`. The oscillator rows run at both
ends of the temperature range at every corner.

| corner | 4.00 GHz margin (band_4g00, 1 % min) | 4.16 GHz margin (band_4g16, 1 % min) | smallest overlap (band_overlap, 30 % of a step min) |
|---|---|---|---|
| tt -40 C | 1.235 % | 1.140 % | 362 % |
| tt 125 C | 1.267 % | 1.348 % | 409 % |
| ss -40 C | 1.379 % | 1.292 % | 288 % |
| ss 125 C | 1.358 % | 1.347 % | 354 % |
| ff -40 C | 1.120 % | 1.272 % | 388 % |
| ff 125 C | 1.199 % | 1.212 % | 401 % |

| row | figure | limit | tt | ss 125 C | ff -40 C | bench |
|---|---|---|---|---|---|---|
| divider_fmax | highest input counted 25 and 26 | 4.4 GHz min | 4.8 GHz (top of sweep) | 4.4 GHz | 4.8 GHz (top of sweep) | divider |
| spur | reference spur, no pump trim | -40 dBc max | -67.6 dBc (-65.4 worst of 8 mismatch samples) | -62.4 dBc | -72.1 dBc | pump |
| lock_tt, lock_corners | closed loop on transistors locks, both ratios | 1 | 1 | 0 (ratio 26 still settling) | 0 (see below) | loop |
| power | supply power of the locked loop, output running | 30 mW max (tt) | 24.4 mW | 20.6 mW | 26.7 mW | loop |
| gate_pulse | shortest output pulse | 45 % min | 47.6 % | no output | 46.0 % | gate |
| gate_edges | extra output edges | 0 max | 0 | no output | 0 | gate |

At tt both ratios lock. Over the last 32 reference cycles the DIV-to-REF offset moves by 0.98 ps and stays
within 53.5 ps, and VCTRL moves by 0.91 mV. At ss ratio 25 locks, but ratio 26 is still settling at 0.9 us
(VCTRL moves by 3.4 mV against 2 mV). At ff the operating point of the whole deck does not converge, the
VCTRL preset is lost and the loop starts from 0.29 V, so it has not settled by 0.9 us. Both stand in
`signoff/pending`.

The loop's bandwidth, phase margin, jitter, cold start and relock rows need the loop model, which is not
built yet. An ideal linear loop (`verif/loop_linear.sp`, with Icp 427 uA and the measured -190 MHz/V) gives
3.4 to 5.7 MHz and 59 degrees or more over the plan's spread, but that deck is a check of the values, not
the model, and is not a signed-off figure.

## Closed-loop bench

`make loop CORNER=tt` runs the whole transistor deck: every block of `spice/` as transistors, the coil, a
160 MHz reference through 50 Ohm and a 1 pF pad, and 200 fF on CLK_OUT with the output gate open. Both ratios
run side by side, one ngspice process and one thread each. No control logic acts in the run: the bench holds
the logic's ports at preset levels.

Each run starts from the band code and VCTRL in `benches/loop_presets.txt` with HOLD and RESTART asserted.
The counters are released so that the first DIV edge reaches the detector about 0.5 ns after a REF edge,
and HOLD is released after that edge. The band codes come from the osc bench, and the VCTRL presets are the
voltages at which earlier tt and ss runs of this bench settled. The run lasts 0.9 us. In the sign-off run
the first phase errors at tt were 500 ps (ratio 25) and 539 ps (ratio 26).

The tt run took 21.3 CPU minutes for the longer of its two single-thread processes (26.2 minutes of wall
time, with the other benches filling the 8 cores), within the 30 minutes that a corner may take.
`doc/plots/lock.png` shows that run: the edge offset and VCTRL once a reference cycle. `doc/plots/tuning.png`
shows the oscillator's 16 bands at tt 27 C from an osc bench run on the same netlists. Both are drawn by
`doc/plots/plot.sh`.

Lock is judged over the last 32 reference cycles: the DIV-to-REF edge offset changes by less than 20 ps and
stays within 100 ps, and VCTRL, sampled once a cycle half a reference period after the REF edge, moves by
less than 2 mV. Both ratios must lock.

## Blocks

| block | file | transistors | contents |
|---|---|---|---|
| bias | `spice/bias.sp` | 24 | beta multiplier with start-up; pump current as a supply fraction over seven R1 units; VPRESET divider |
| refbuf | `spice/refbuf.sp` | 48 | reference buffer, REF80 toggle, PRESENT toggle on the falling REF edge |
| pfd | `spice/pfd.sp` | 100 | tri-state detector, 175 ps reset delay at tt, LATE flag |
| pump | `spice/pump.sp` | 31 | current-steering pump, 427 uA, UP sinks and DN sources |
| pumpamp | `spice/pumpamp.sp` | 24 | complementary-input buffer holding DUMMY at VCTRL |
| filter | `spice/filter.sp` | | R1 5.75 kOhm (two res_high_po units), C1 29 pF, C2 0.14 pF drawn (1.16 pF on VCTRL in all) |
| coil | `spice/coil.sp` | | pi model, 1.2 nH differential, Q 10 at 4.1 GHz |
| osc | `spice/osc.sp` | 36 | cross-coupled pair, 5 mA tail, three varactor sections, 4-bit bank |
| tankbuf | `spice/tankbuf.sp` | 22 | two AC-coupled self-biased buffers, outputs held low while disabled |
| prescaler | `spice/prescaler.sp` | 34 | TSPC 2/3 prescaler, feedback gate merged into the first flip-flop |
| counters | `spice/counters.sp` | 232 | TSPC P counter preset on end-of-count decoded a state early, swallow by comparison with S, MC flip-flop, DIV80 toggle |
| fcount | `spice/fcount.sp` | 280 | 12-bit ripple counter with TSPC first stages and a gated window |
| outgate | `spice/outgate.sp` | 56 | two TSPC retiming flip-flops with CLEAR, latch-based clock gate, tapered buffer |
| golvane | `spice/golvane.sp` | | top: every block but the coil, with estimated wire loads |

The pump has one port more than the plan (DUMMY, the steered-off branch that pumpamp holds at VCTRL).

## Use

The project needs ngspice 45, g++ and make, the SKY130 PDK under `$PDK_ROOT`, gnuplot for the plots, and
`signoff`, the sign-off tool installed on this machine. Only the last line of `signoff run`, SIGNOFF PASS,
is a sign-off. Two commands set up and run everything on a fresh machine:

```
make loop CORNER=tt      # builds the tools, runs the closed loop at tt, prints locked and power_mw
make test                # measurement, netlist and bench-script tests
```

| target | what it does |
|---|---|
| `make loop CORNER=c` | closed loop at corner c (tt, ss, ff) |
| `make bench BLOCK=b CORNER=c` | the bench of block b (osc, divider, pump, gate, bias, pfd, refbuf, fcount, outgate, loop) |
| `make test` | tests of `golvane-measure`, `golvane-netcheck` and the loop script |
| `make signoff` | `signoff run signoff/golvane.toml`, every bench at every corner |
| `make plots` | redraws `doc/plots/*.png` from the tt osc and loop runs |

`golvane-measure` (`tools/measure`) holds every measurement that the benches hand to a program: edges,
frequency, band figures, divider counts, lock, power, spur and output pulses. `golvane-netcheck`
(`tools/netcheck`) checks that the product netlists use kit devices only, with junction areas on every
transistor, the planned ports and no multiplier on the project's own subcircuits.

## Open items

Everything not met or not built is listed in `signoff/pending`, which CI prints, and the last line of
`signoff run` reads SIGNOFF OPEN until the list is empty. In short: lock at ss and ff, the loop model and its
rows, the control logic and its flow, the drawn prescaler, the planted faults, the datasheet, the gate bench
at ss, the PFD reset delay at ff, the oscillator gain (-183 to -196 MHz/V against -160 MHz/V within 15 %),
the output gate's power, and the review of the two changes to the plan that `doc/design_review.rst` lists.
