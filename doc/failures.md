# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Open items say so.

## Closed loop

- The first loop run settled the bias on a false operating point (enable inverter output at 0.67 V with its input at 1.8 V, oscillator tail nearly off). Cause: device bypass (`.option bypass=1`), added for speed, let gmin stepping finish on a point that is no solution. Fix: bypass is off and KLU alone is kept. The bias now starts in its running state.
- The oscillator did not start in the loop deck when the tank was kicked by `.ic` while the bias was still on its false operating point. Fix: as above. The `.ic` kick works once the tail carries its current at the operating point.
- After the divider release the detector paired each REF edge with the following DIV edge, read a 5.1 ns lag and drove VCTRL to 0.02 V. Cause: the first DIV edge came 1.15 ns before a REF edge, so the detector, whose UP had been waiting since the earlier REF edges, saw the wrong pair. Fix: the release is timed so that the first DIV edge lands about 0.5 ns after a REF edge, and HOLD is released only after that edge.
- At ff -40 C the operating point of the whole deck does not converge (gmin and source stepping both fail, with or without the tank kick, KLU or a node shunt), and every block's own bench converges there. ngspice then starts from a point that drops the VCTRL preset, and the loop starts from 0.29 V. Open.
- At ss the 0.9 us run leaves ratio 26 still settling (VCTRL span 3.4 mV over the last 32 cycles), although a 1.0 us run locked both ratios. Cause: VCTRL overshoots to 0.92 V in the first 0.4 us and returns on the slow R1 C1 tail. Open.
- The first sign-off run oversubscribed the machine (load 17 on 8 cores) because the spur bench ran its three points side by side inside one sign-off slot. Fix: one spur point at a time, and 90 minutes for the loop and spur benches.
- 60 ns of the whole transistor deck took 4.7 minutes. Cause: about 880 transistors at 5 ps steps, about 12 ms a step. Fix: KLU, a 7.5 ps maximum step, presets at the transistor loop's own lock voltage, and a 1.0 us run (lock is reached by about 0.6 us).

## Oscillator and tank buffers

- 3.5 % tuning with -160 MHz/V at the band centre could not be met. Cause: the pfet_01v8 varactor with its body at VCTRL has its C-V midpoint near 0.75 to 0.95 V, and gate biases cannot go below 0 V, so the curve is S-shaped and steepest near 0.9 V. Fix: sections of l 0.25, 0.15 and 0.15 um biased at 0, 0.32 and 0.63 V. Open: tuning is 2.65 to 3.4 % and the gain at the tt presets is -183 and -196 MHz/V.
- Amplitude was 0.57 V at the lowest band. Cause: 3.9 mA of tail current and small bank switches. Fix: IB fed through a PMOS mirror in the bench, bank switches doubled.
- The bands moved by -5.6 % at ss and +6 % at ff -40 C, so 4.00 GHz at ff cold and 4.16 GHz at ss hot fell outside their margins. Cause: the fixed tank capacitance was MIM, which moves 11.5 % over the corners. Fix: fixed capacitance made of nfet inversion capacitors. Open: they see 2.3 to 2.4 V gate to channel at the tank peak.
- Pair gm was only 1.46 to 1.88 times the tank loss at ss 125 C. Cause: a 40 um pair in strong inversion. Fix: 80 um pair, 2.10 to 2.69 times the loss.
- Tank buffer duty cycle was 54.6 % at tt, then 41 % at 0.2 V a side. Fix: a larger self-biased first stage, two squaring inverters and a NOR output stage. Open: 41 to 44 % at ss -40 C.

## Divider

- The prescaler failed at ss 125 C. Cause: the first flip-flop's input stage had three PMOS in series, and later a second flip-flop fed from the loaded output buffer. Fix: the first flip-flop stores NOT q1 and its input is nand(a, nand(MC, q2)) with two PMOS in series.
- The first counters (a separate 4-bit S down-counter) came to 319 transistors. Fix: the swallow count is compared with the P counter state, and MC is set on p = S and cleared one state after the reload. This is a change to the planned counter architecture.
- Ratio 25 counted 24 at 4.0 GHz at ss 125 C. Cause: MC reached the prescaler after its sampling edge. Fix: a stronger output taper and faster MC flip-flop stages (clock to MC 127 ps at ss 125 C).
- At ss 125 C and 4.4 GHz the tank buffer's CKP reached only 1.49 V under 30 fF of clock load. Fix: a two-inverter clock buffer inside the prescaler (8 fF on CKP).
- At ff -40 C and 3.8 GHz counts alternated 26 and 24. Cause: the DIV80 toggle loaded DIV differently in its two states. Fix: the toggle is clocked through its own inverters.
- Open: at ss -40 C CKP swings 0 to 1.0 V at 4 GHz and the divider stops above 3.8 GHz.

## Pump, buffer, bias and filter

- Up current fell 2.3 % at VCTRL 0.4 V at ss. Cause: the sink ran near vdsat with little output resistance. Fix: sink 1600/8, NMOS switches 16/0.15.
- The pfet_01v8 threshold (about 1.0 V) left a PMOS input pair only 0.6 V of input range. Fix: complementary inputs folded into one cascode in pumpamp, and a PMOS-input amplifier at 0.43 V in the bias.
- pumpamp peaked to 4.6 in closed loop. Cause: a 40 MHz mirror pole and both pairs adding their gm in the overlap. Fix: a smaller mirror, resized tails, a device that diverts the PMOS tail once the NMOS pair takes over, and 0.87 pF of Miller capacitance. Open: random offset is 2.0 mV sigma (3 sigma about 6 mV against 5 mV).
- A 0.2 ns UP and DN pulse pair left +50 fC. Cause: while a steering pair's gates cross, neither switch conducts and the source's drain node dumps its charge. Fix: gate drivers skewed to make before break.
- The bias drew 151 uA with EN low. Cause: the amplifier pair conducted backwards through its well. Fix: divider switch at the bottom, pair wells to VDD.
- The bias did not start at ss -40 C. Cause: the start-up injector clamped the two mirror gates together. Fix: injector to ground, detector a copy of the core NMOS.
- The measured oscillator gain (-183 to -196 MHz/V) gave a 3.9 to 6.7 MHz bandwidth spread with the planned 500 uA. Fix: seven R1 units in the pump reference instead of six, so Icp is 427 uA and Icp Kvco stays at the planned loop gain (3.4 to 5.7 MHz, 59 degrees or more in `verif/loop_linear.sp`). C2 is cut to 0.14 pF because the varactors and pumpamp bring 1.0 pF to VCTRL.

## Detector, reference path, counter and output gate

- The PFD's armed node never set. Cause: its keeper matched the series PMOS set path. Fix: keeper lengthened to l = 2.
- The PFD reset delay was 470 ps. Cause: four long inverters and a slow clear. Fix: the NAND drives the reset directly through one inverter (175 ps at tt). Open: 138 ps at ff.
- The PFD had a 5 ps systematic offset. Cause: REF also drove the LATE delay chain. Fix: a matching dummy load on DIV.
- The first gated output pulse was a runt. Cause: the enable latch opened one stage before the gate's clock fell. Fix: latch and gate clocks ordered.
- Static transmission-gate flip-flops in the output gate failed at 4.16 GHz. Fix: TSPC flip-flops with clear, and a static inverter between flip-flop and latch to avoid charge sharing.
- Output pulses were 26 to 44 % at ss. Cause: buffer stages underdriven at ss 125 C. Fix: a larger taper. Open: 8.9 mW at tt against 5.5 mW.
- fcount counted 0. Cause: the window latch's pass gate lost to its keeper. Fix: 1 um pass devices.
- Open: in the gate bench at ss, the tank buffer's CKN is nearly a sine with 46 % high time, and the eight inverting stages from CK to CLK_OUT trim the short phase until it vanishes. The clock path must get shorter, or the tank buffer must deliver sharper edges at ss.

## Benches and measurement

- ngspice `meas` prints `name = value` lines, which sign-off reads as figures. Every `meas` in a control block is sent to /dev/null, and only figures are echoed.
- `>` and `<` inside `.control` expressions are redirections. Benches use `gt` and `lt`.
- `power --to 300n` was refused on a 300 ns table because 300 times 1e-9 lies past the last time point. SPICE suffixes are now turned into exponents before the number is read.
- A mutant that moved the VCTRL sampling phase survived the first lock tests, because every case had a flat or synchronous VCTRL. The ripple case now checks the sampled value in the sequence file.
