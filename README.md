# Golvane

Golvane is an integer-N LC clock synthesizer IP on SKY130 at 1.8 V. It multiplies a 160 MHz reference by 25
or 26 to 4.00 or 4.16 GHz. A tri-state phase-frequency detector drives a current-steering charge pump into a
passive second-order filter, which tunes an NMOS cross-coupled LC oscillator with a 16-band MIM bank and
pfet_01v8 varactors. A true-single-phase-clock (TSPC) 2/3 dual-modulus prescaler takes the oscillator
through its tank buffer, and TSPC pulse-swallow counters with M = 2P + S close the loop at 160 MHz. Every
analog block is a hand-written transistor circuit on the SKY130 PDK, one subcircuit a file under `spice/`.

```
 REF_IN 160M +--------+ ref  +-----+ up/dn +-------------+ vctrl +------------------+  LP/LN +---------+ 200 fF
 ----------->| refbuf |----->| pfd |------>| pump + amp  |---+-->| osc + bank       |--+---->| outgate |--> CLK_OUT
             +--------+      +-----+       | + filter    |   |   +------------------+  |     +---------+
              | REF80,         ^ div       +-------------+   |     ^ B3..B0   coil    | tankbuf
              v PRESENT        |                             v     |         (outside)|
          control logic        |                          +------+ |                  |
          (ports of the top)<--+------------------------- | vmon | VLOW, VHIGH         |
                               |   +----------+  mc   +------------+ 4 GHz            |
                               +---| counters |<----->| prescaler  |<-----------------+
                                   | P, S     |  ck   | 2/3 TSPC   |
                                   +----------+<--+---+------------+
                                                  +--> fcount (band search)
```

The coil is the pi model of a 1.2 nH differential inductor with a Q of 10. It stays outside the IP's top
`golvane` and joins at LP, LN and its centre tap at VDD. The control logic (sequencer, band search, lock and
reference-loss detection, registers) is not built yet, so the benches drive the top's logic ports.

## Results

Every figure below comes from the transistor schematics (no extracted layout exists yet). They were read
from each bench's own output in one `.ci/run` on a clean clone of commit 8b39f31, while that run went on.
The oscillator rows run at both ends of the temperature range at every corner.

| corner | 4.00 GHz margin (band_4g00, 1 % min) | 4.16 GHz margin (band_4g16, 1 % min) | smallest overlap (30 % of a step min) | stress (1.95 V max) | least negative gain | tank buffer duty (48 to 52 %) |
|---|---|---|---|---|---|---|
| tt -40 C | 1.643 % | 1.544 % | 444 % | 1.80 V | -89.5 MHz/V | 49.4 to 49.5 % |
| tt 125 C | 1.384 % | 1.375 % | 384 % | 1.80 V | -62.3 MHz/V | 50.0 to 50.1 % |
| ss -40 C | 1.589 % | 1.853 % | 390 % | 1.79 V | -60.3 MHz/V | 49.7 % |
| ss 125 C | 1.528 % | 1.703 % | 363 % | 1.78 V | -70.7 MHz/V | 50.2 % |
| ff -40 C | 1.383 % | 1.409 % | 485 % | 1.89 V | -98.9 MHz/V | 50.1 to 50.2 % |
| ff 125 C | 1.183 % | 1.278 % | 399 % | 1.89 V | -53.5 MHz/V | 50.3 % |

| row | limit | tt | ss 125 C | ff -40 C | bench |
|---|---|---|---|---|---|
| divider_fmax | 4.4 GHz min | 4.8 GHz (top of sweep) | 4.7 GHz | 4.8 GHz (top of sweep) | divider |
| divider MC margin at 4.4 GHz | 34.1 ps min | 209.7 ps | 158.9 ps | 261.4 ps | divider |
| spur | -40 dBc max | -64.4 dBc; samples 1 to 3 and 8: -61.2 to -64.7; samples 4 to 7 not settled at 0.40 V | -60.2 dBc | no figure (the run had not finished within its time) | pump |
| gate_pulse | 45 % min | 46.0 % (-40 C 38.6 %, 125 C 44.9 %) | 38.5 % (-40 C: tank does not start) | 49.2 % (125 C 46.2 %) | gate |
| gate_edges | 0 max | 0 | 0 | 0 | gate |
| pfd reset delay | 150 to 250 ps | 189.6 ps | 238.8 ps | 158.4 ps | pfd |
| PRESENT period | 24.5 to 25.5 ns | 25 ns | 25 ns | 25 ns | refbuf |
| Icp R1 | 2.657 to 3.057 V | 2.857 V | 2.727 V (-40 C 2.677 V) | 2.993 V (125 C 3.031 V) | pumpdc |
| pump match | 2 % max | 1.14 % | 1.37 % (-40 C 1.93 %) | 1.37 % (125 C 1.97 %) | pumpdc |
| IB_OSC | 90 to 110 uA | 99.0 uA at -40 C, 97.5 uA at 125 C | 85.1 uA (-40 C 87.3 uA) | 116.4 uA (125 C 116.1 uA) | bias |
| lock_tt, lock_corners | 1 | 1 (whole loop, 144 cycles, both ratios) | 0 (two-run form) | 0 (two-run form stopped at its band check) | loop |
| power | 30 mW max (tt) | 26.0 mW, locked, CLK_OUT at M times the reference | | | loop |

The ss two-run form (21.4 CPU minutes) counted 25 and 26 exactly on transistors, but its settling run had
not settled (VCTRL span 5.3 mV over the last 32 cycles against 2 mV), the transistor run's CLK_OUT count
and the sign of its correction were not right, and it reads locked = 0. At ff the fit put band 1 at 4.47 to
4.32 GHz, above the 4.22 to 4.10 GHz of the oscillator bench, so the bench stopped at its band check for
ratio 26. The prescaler alone (`signoff run signoff/prescaler.toml` in the work tree at commit 20ddeec, schematic)
counts to 5.6 GHz at tt and ff at both temperature ends, 4.6 GHz at ss 125 C and only 4.0 GHz at ss -40 C,
where the tank buffer reaches its bias late. At tt the whole loop locked both ratios: over the last 32 cycles the offset moved by 0.86 ps and stayed
within 51.2 ps, and VCTRL moved by 0.34 mV between 0.887 and 0.893 V. That run took 83.6 CPU minutes for
the two ratios and 46.2 wall minutes. Every miss stands in `signoff/pending`.

## Closed-loop bench

The loop bench (`benches/loop.sh`) runs in one of two forms. The whole form simulates the top `golvane`
with every block as transistors, the coil, a 160 MHz reference through 50 Ohm and a 1 pF pad, and 200 fF
on CLK_OUT with the output gate open, both ratios side by side (one ngspice process and one thread each).
Sign-off runs it at tt. At ss and ff a whole corner costs about 42 CPU minutes, over the 30 minutes that a
corner may take, so sign-off runs the two-run form there: the bench first fits the oscillator (bias,
oscillator, coil and tank buffers in the run's band at four VCTRL points) and the divider's delay at that
corner, then settles a loop of transistor refbuf, detector, pump, pump buffer, filter and bias around a
phase integrator with that fit, and last runs ten reference cycles of the whole transistor deck started at
the settled VCTRL, which must count M and correct a phase offset in the right direction. Each printed
figure names its run (`fit_`, `settle_`, `transistor_`). `make loop CORNER=ss` runs the whole form at any
corner.

Every run starts through the product's own preset path. A first pass finds the operating point with PRESET
and HOLD low and VCTRL held at the start voltage, and the run proper starts from it with PRESET and HOLD
asserted, so the pump's preset switch holds VCTRL at VPRESET until the release. The band codes come from
`benches/loop_presets.txt`, which names the oscillator bench run that gave each one.

Lock is judged over the last 32 reference cycles: the DIV-to-REF edge offset changes by less than 20 ps,
stays within 100 ps, and its first and last values differ by under 5 ps; VCTRL, sampled once a cycle half a
reference period after the REF edge, moves by less than 2 mV and stays inside 0.45 to 1.25 V; and CLK_OUT
gives exactly M edges in every reference period. Power is printed only over a window in which CLK_OUT runs
at M times the reference.

The whole form was run once at each of ss and ff (`make loop CORNER=ss` and `CORNER=ff`, commit fd48e14,
schematic, 180 reference cycles after the release, both ratios side by side).

| run | result | figures over the last 32 cycles | CPU minutes | wall minutes |
|---|---|---|---|---|
| whole loop, ss 125 C | locked, both ratios | offset span 0.75 ps, VCTRL span 0.38 mV at 0.788 V (ratio 25) and 0.857 V (ratio 26), 22.08 mW | 81.1 | 65.3 |
| whole loop, ff -40 C | not locked in 180 cycles | VCTRL 0.58 to 1.41 V, ratio 25 gives 794 CLK_OUT edges in the 32 reference cycles against 800 | about 88 (5.6 of it the operating point) | not recorded |

At ff the loop started about 1 ns from lock, and the first large corrections drove VCTRL to about 0.1 V,
after which it slipped cycles. The proportional step of one pump pulse is Icp times R1, 2.86 V, onto the
1.16 pF on VCTRL, so a phase error above about 0.3 ns saturates VCTRL, and C1 returns through R1 over about
27 reference cycles. The loop bench's notes in `doc/failures.md` trace part of that first step to the
bench's start (the pump buffer's DUMMY node far from VCTRL at the operating point).

## Blocks

| block | file | transistors | contents |
|---|---|---|---|
| bias | `spice/bias.sp` | 34 | beta multiplier with start-up; IB_OSC from the multiplier plus a branch that falls with temperature; pump current as a supply fraction over six R1 units; VPRESET divider at 10/21 of VDD |
| refbuf | `spice/refbuf.sp` | 70 | reference buffer, REF80 toggle, PRESENT at REF/4 from a two-stage Johnson counter on falling REF edges |
| pfd | `spice/pfd.sp` | 142 | tri-state detector, 190 ps reset delay at tt, LATE sampled 1 ns after each REF edge and each DIV edge |
| pump | `spice/pump.sp` | 31 | current-steering pump, 500 uA, UP sinks and DN sources |
| pumpamp | `spice/pumpamp.sp` | 24 | complementary-input buffer holding DUMMY at VCTRL |
| filter | `spice/filter.sp` | | R1 5.75 kOhm (two res_high_po units), C1 29 pF, C2 0.14 pF drawn (1.16 pF on VCTRL in all) |
| vmon | `spice/vmon.sp` | 43 | VCTRL window monitor: bandgap-fed threshold divider and two comparators at 0.45 and 1.25 V |
| coil | `spice/coil.sp` | | pi model, 1.2 nH differential, Q 10 at 4.1 GHz |
| osc | `spice/osc.sp` | 39 | cross-coupled pair, 5 mA tail, three varactor sections and an lvt section, 4-bit bank, stress taps |
| tankbuf | `spice/tankbuf.sp` | 36 | two AC-coupled buffers with a duty-cycle loop each, outputs held low while disabled |
| prescaler | `spice/prescaler.sp` | 34 | TSPC 2/3 prescaler, feedback gate merged into the first flip-flop |
| counters | `spice/counters.sp` | 293 | TSPC P and S down-counters preset at end-of-count, MC from the S counter's zero state through a TSPC flip-flop, DIV80 toggle |
| fcount | `spice/fcount.sp` | 280 | 12-bit ripple counter with TSPC first stages and a gated window |
| outgate | `spice/outgate.sp` | 53 | two TSPC retiming flip-flops with CLEAR, clocked-inverter latch, gating NAND two stages from CK, tapered buffer |
| golvane | `spice/golvane.sp` | 1080 | top: every block but the coil, with estimated wire loads |

The pump has one port more than the plan (DUMMY, the steered-off branch that pumpamp holds at VCTRL). The
transistor counts are flattened from the netlists; vmon also holds nine pnp devices.

## Use

The project needs ngspice 45, g++, make, python3 and patch, the SKY130 PDK under `$PDK_ROOT`, gnuplot for
the plots, and `signoff`, the sign-off tool installed on this machine. Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. The tests run with

```
make test                # measurement, netlist and bench-script tests
```

| target | what it does |
|---|---|
| `make bench BLOCK=b CORNER=c` | the bench of block b (bias, refbuf, pfd, pump, vmon, osc, tankbuf, prescaler, counters, fcount, outgate, gate, spur, loop) at corner c; the prescaler runs in `signoff/prescaler.toml` |
| `make loop CORNER=c` | the whole transistor loop at corner c (tt, ss, ff) |
| `make test` | tests of `golvane-measure`, `golvane-netcheck` and the bench scripts |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make crossings` | each block's shortest bench at the crossing corners, into `doc/crossings.md` |
| `make plots` | redraws `doc/plots/*.png` from the tt osc and loop runs |

`golvane-measure` (`tools/measure`) holds every measurement that the benches hand to a program: edges,
frequency, band figures, divider counts, lock, power, spur and output pulses. `golvane-netcheck`
(`tools/netcheck`) checks that the product netlists use kit devices only, with junction areas on every
transistor, the planned ports and no multiplier on the project's own subcircuits.

## Sign-off and CI

`.ci/run` builds the tools, runs `make test`, signs off `signoff/golvane.toml` (kind models) and
`signoff/prescaler.toml` (kind analog, the prescaler alone), prints `signoff/pending`, and prints its own
CPU minutes (user and system of every child) and wall minutes. The run on a clean clone of commit 8b39f31 took 353.8 CPU minutes and 64.0 wall minutes on 8 cores, and both configurations read SIGNOFF OPEN. Its benches measured, per run: the whole tt loop 83.6 CPU minutes for both ratios, the ss two-run form 21.4, the spur bench about 5.3 a sample, the oscillator bench about 5 a corner and temperature, the gate bench about 3.5, the divider bench 6 to 15. Together they are well over the 160 CPU minutes that a 2-core machine allows within CI's 120 minutes, which stands in `signoff/pending` (ci_budget).

## Open items

Everything not met or not built is listed in `signoff/pending`, which CI prints, and the last line of
`signoff run` reads SIGNOFF OPEN until the list is empty. In short: lock at ss and ff is not met; the output gate's pulses at ss and at the temperature
ends; the oscillator current's corner spread; the loop model and its rows; the control logic and its flow;
the drawn prescaler; three of the four planted faults; the datasheet; the crossing table; the CI budget.
