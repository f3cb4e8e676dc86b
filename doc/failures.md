# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Open items say so.

## Closed loop

- The first loop run settled the bias on a false operating point (enable inverter output at 0.67 V with its input at 1.8 V, oscillator tail nearly off). Cause: device bypass (`.option bypass=1`), added for speed, let gmin stepping finish on a point that is no solution. Fix: bypass is off and KLU alone is kept. The bias now starts in its running state.
- The oscillator did not start in the loop deck when the tank was kicked by `.ic` while the bias was still on its false operating point. Fix: as above. The `.ic` kick works once the tail carries its current at the operating point.
- After the divider release the detector paired each REF edge with the following DIV edge, read a 5.1 ns lag and drove VCTRL to 0.02 V. Cause: the first DIV edge came 1.15 ns before a REF edge, so the detector, whose UP had been waiting since the earlier REF edges, saw the wrong pair. Fix: the release is timed so that the first DIV edge lands about 0.5 ns after a REF edge, and HOLD is released only after that edge.
- At ff -40 C the operating point of the whole deck does not converge (gmin and source stepping both fail, with or without the tank kick, KLU or a node shunt), and every block's own bench converges there. ngspice then starts from a point that drops the VCTRL preset, and the loop starts from 0.29 V. With the second-round circuits the same happens at tt (source stepping stops on a singular matrix at the pump's source node or at DUMMY while HOLD gates the pump), and ngspice's transient fallback then dropped every `.ic` and left the bias on a false point with VPRESET at 1.73 V (loop bench, tt, ratio 26). Holding HOLD low at the operating point let the fallback finish at ff, but it still drops an `.ic` of VCTRL (0.30 V for 0.80 V asked). Fix: every whole-deck run now starts from rest (`uic`) with the supply up, the tank kicked, C1 at the plan's 0.85 V, and PRESET and HOLD asserted, so the pump's own preset switch holds VCTRL at VPRESET while the bias and oscillator start (50 ns) and until the pump is released. The ten-cycle transistor run of the two-run form starts the same way, with PRESET low and the filter at the settling run's VCTRL.
- At ss the 0.9 us run leaves ratio 26 still settling (VCTRL span 3.4 mV over the last 32 cycles), although a 1.0 us run locked both ratios. Cause: VCTRL overshoots to 0.92 V in the first 0.4 us and returns on the slow R1 C1 tail. Fix: each corner's run length is a count of reference cycles after the pump's release (tt 144, ss and ff 176 in the whole form), and sign-off runs the two-run form at ss and ff.
- With VCTRL held by the preset switch, VPRESET moved between 0.86 and 1.03 V over the first 130 ns at ff -40 C (loop bench, whole form, schematic) while the oscillator started, so VCTRL starts the settling from wherever VPRESET stands at the release. Open for the bias block: its VPRESET output is not stiff against the filter and varactor load.
- The first DIV edge after the counters' release came 1.04 ns (ratio 25) and 1.38 ns (ratio 26) after a REF edge at ff -40 C, against the 0.5 ns that the release times were set for, because the counters' latency changed with the separate S counter. The detector still pairs the right edges (any lag under half a period does), so the release times stand.
- The first sign-off run oversubscribed the machine (load 17 on 8 cores) because the spur bench ran its three points side by side inside one sign-off slot. Fix: one spur point at a time, and 90 minutes for the loop and spur benches.
- 60 ns of the whole transistor deck took 4.7 minutes. Cause: about 880 transistors at 5 ps steps, about 12 ms a step. Fix: KLU, a 7.5 ps maximum step, presets at the transistor loop's own lock voltage, and a 1.0 us run (lock is reached by about 0.6 us).

## Oscillator and tank buffers

- 3.5 % tuning with -160 MHz/V at the band centre could not be met. Cause: the pfet_01v8 varactor with its body at VCTRL has its C-V midpoint near 0.75 to 0.95 V, and gate biases cannot go below 0 V, so the curve is S-shaped and steepest near 0.9 V. Fix: sections of l 0.25, 0.15 and 0.15 um biased at 0, 0.32 and 0.63 V. Open: tuning is 2.65 to 3.4 % and the gain at the tt presets is -183 and -196 MHz/V.
- Amplitude was 0.57 V at the lowest band. Cause: 3.9 mA of tail current and small bank switches. Fix: IB fed through a PMOS mirror in the bench, bank switches doubled.
- The bands moved by -5.6 % at ss and +6 % at ff -40 C, so 4.00 GHz at ff cold and 4.16 GHz at ss hot fell outside their margins. Cause: the fixed tank capacitance was MIM, which moves 11.5 % over the corners. Fix: fixed capacitance made of nfet inversion capacitors.
- The fixed MOS capacitors saw VDD plus half the swing gate to channel (2.20 V at ss 125 C, 2.42 V at ff -40 C against 1.95 V), and the open bank switches' drains rode near 2.2 V. Fix: the capacitors' channel and body, and the pair's body, sit at the 0.63 V tap in a deep nwell p-well, open bits park at a 0.9 V tap, and the fixed capacitors grew to w 414 um to hold the bands. The first try left the closed switches' gate to drain at 1.94 V at ff -40 C, because their drains swing below ground. Fix: closed bits are pulled to the 0.32 V tap. The largest MOS terminal pair is now the supply itself (1.89 V at ff) and 1.79 V at ss (osc bench, schematic, every band). The coupling and bank MIM capacitors still see up to 2.1 V, which is within the MIM's own rating and not judged against the MOS one.
- The gain turned positive (+12 MHz/V) below VCTRL 0.55 V at ss -40 C, and +23 MHz/V once the bias block fed the bench. Cause: at the high ss threshold every section is in depletion there, where a higher VCTRL lowers the capacitance. Fix: a pfet_01v8_lvt varactor (w 72, l 0.35 um) on the section 1 gates, which inverts first, with the section 1 pfet_01v8 cut to w 60 um to hold the middle of the range. A 120 um lvt section alone gave -322 MHz/V near 0.85 V. Now -60 MHz/V or steeper at ss -40 C (osc bench, schematic).
- Pair gm was only 1.46 to 1.88 times the tank loss at ss 125 C. Cause: a 40 um pair in strong inversion. Fix: 80 um pair, 2.10 to 2.69 times the loss.
- Tank buffer duty cycle was 54.6 % at tt, then 41 % at 0.2 V a side. Fix: a larger self-biased first stage, two squaring inverters and a NOR output stage. Open: 41 to 44 % at ss -40 C.

## Divider

- The prescaler failed at ss 125 C. Cause: the first flip-flop's input stage had three PMOS in series, and later a second flip-flop fed from the loaded output buffer. Fix: the first flip-flop stores NOT q1 and its input is nand(a, nand(MC, q2)) with two PMOS in series.
- The first counters (a separate 4-bit S down-counter) came to 319 transistors. Fix: the swallow count was compared with the P counter state, and MC was set on p = S and cleared one state after the reload.
- The compare of the merged counter left 4.5 % of an input period at 4.4 GHz at ss and failed at 4.6 GHz, and a change of S landing between the two compares of a cycle counted 24. Cause: S was read live through pass gates and a four-input NAND ahead of the MC flip-flop, twice a cycle. Fix: a separate 4-bit S counter again, preset from the P counter's reload select and held at zero, with MC its nonzero state through one TSPC flip-flop. It stores its count inverted, so S loads without inverters and the next-state gates keep to two or three devices in series, and the counters come to 293 transistors.
- Ratio 25 counted 24 at 4.0 GHz at ss 125 C. Cause: MC reached the prescaler after its sampling edge. Fix: a stronger output taper and faster MC flip-flop stages (clock to MC 127 ps at ss 125 C).
- At ss 125 C and 4.4 GHz the tank buffer's CKP reached only 1.49 V under 30 fF of clock load. Fix: a two-inverter clock buffer inside the prescaler (8 fF on CKP).
- At ff -40 C and 3.8 GHz counts alternated 26 and 24. Cause: the DIV80 toggle loaded DIV differently in its two states. Fix: the toggle is clocked through its own inverters.
- In the divider bench at ss -40 C, a step of S from 2 to 1 landing on the reload edge loaded S = 3 and counted 27. Cause: the four program bits are sampled by the reload edge, about two prescaler cycles after the DIV rising edge, and DIV80, whose edge times the logic's program writes, toggled on that same DIV edge, so a write could land inside the sampling window. Fix: DIV80 toggles on the DIV falling edge, one prescaler cycle after the reload, so a program write lands a whole divider period ahead of the next reload. The ratio change run steps S at five phases of the divider period and leaves the reload's window clear.
- Open: at ss -40 C CKP swings 0 to 1.0 V at 4 GHz and the divider stops above 3.8 GHz.

## Pump, buffer, bias and filter

- Up current fell 2.3 % at VCTRL 0.4 V at ss. Cause: the sink ran near vdsat with little output resistance. Fix: sink 1600/8, NMOS switches 16/0.15.
- The pfet_01v8 threshold (about 1.0 V) left a PMOS input pair only 0.6 V of input range. Fix: complementary inputs folded into one cascode in pumpamp, and a PMOS-input amplifier at 0.43 V in the bias.
- pumpamp peaked to 4.6 in closed loop. Cause: a 40 MHz mirror pole and both pairs adding their gm in the overlap. Fix: a smaller mirror, resized tails, a device that diverts the PMOS tail once the NMOS pair takes over, and 0.87 pF of Miller capacitance. Open: random offset is 2.0 mV sigma (3 sigma about 6 mV against 5 mV).
- A 0.2 ns UP and DN pulse pair left +50 fC. Cause: while a steering pair's gates cross, neither switch conducts and the source's drain node dumps its charge. Fix: gate drivers skewed to make before break.
- The bias drew 151 uA with EN low. Cause: the amplifier pair conducted backwards through its well. Fix: divider switch at the bottom, pair wells to VDD.
- The bias did not start at ss -40 C. Cause: the start-up injector clamped the two mirror gates together. Fix: injector to ground, detector a copy of the core NMOS.
- The measured oscillator gain (-183 to -196 MHz/V) gave a 3.9 to 6.7 MHz bandwidth spread with the planned 500 uA, so the pump reference went to seven R1 units (427 uA). With the gains measured over corners and temperature, that left 3.02 MHz at tt -40 C and no room. Fix: six R1 units again, so Icp is 500 uA and Icp R1 is 20/3 of the 5/21 supply tap (2.857 V at 1.8 V). The pump bench gives 2.73 V at ss 125 C and 2.99 V at ff -40 C (schematic). C2 stays at 0.14 pF because the varactors and pumpamp bring 1.0 pF to VCTRL.
- IB_OSC followed the beta multiplier, 69 to 104 uA over -40 to 125 C at ss. Cause: the beta multiplier's current is proportional to absolute temperature over a res_high_po resistor. Fix: 35 uA of it plus 65 uA of a current that falls with temperature, half an NMOS gate-source voltage forced across res_high_po by an amplifier (a PMOS pair cannot take the whole 0.74 V at ss -40 C and 1.71 V). The bias bench gives 97.5 to 99.0 uA over temperature at tt. Open: both parts scale with 1/R, so the kit's sheet corners still move it to 85 to 87 uA at ss and 116 to 117 uA at ff (schematic, bias bench at both temperature ends). The gate-source voltage moves only 16 mV between corners, too little to offset the sheet.
- pumpamp's random offset (2.0 mV sigma at tt) misses 5 mV at 3 sigma. Three attempts, each with 40 mismatch samples of the buffer alone at tt (schematic):
  1. Input pairs at four times the area (NMOS 40/2, PMOS 160/2): 1.74 mV sigma at VCTRL 0.4 V, 1.47 mV at 0.85 V. The bottom mirror, not the pairs, sets the offset at 0.4 V.
  2. As 1, with the bottom mirror also at four times the area (48/2): 1.13 mV sigma, but the mirror pole falls and the closed-loop peaking reaches 7.7 at ff and the bandwidth 46 MHz at ss 1.3 V (pump bench).
  3. As 1, with the folded-cascode current sources at four times the area (162/4): 1.63 mV sigma at 0.4 V and 1.19 mV at 0.85 V, with peaking of 13 at ff 0.85 V.
  Open: the first-cut buffer is kept. The offset needs the bottom mirror's area, which needs a new compensation that keeps 50 MHz at ss.

## Detector, reference path, counter and output gate

- The PFD's armed node never set. Cause: its keeper matched the series PMOS set path. Fix: keeper lengthened to l = 2.
- The PFD reset delay was 470 ps. Cause: four long inverters and a slow clear. Fix: the NAND drives the reset directly through one inverter (175 ps at tt).
- The PFD reset delay was then 138 ps at ff -40 C against 150 ps, with 234 ps at ss 125 C: a spread of 1.69 against the 1.67 of the 150 to 250 ps window. Cause: the 3 um clear PMOS won its fight with the firing stack at once, so the delay was three plain gate delays, which spread 1.7 times over the corners. Fix: a narrow clear PMOS (1.68 um), whose fight with the stack until the armed node falls spreads less, and a 4 um reset NAND to bring the total back down. Attempts on the way: a 2 um clear gave 160 to 253 ps, 1.5 um with a 2.5 um NAND 178 to 259 ps, 1.65 um with a 4 um NAND 161 to 245 ps. Now 158 ps (ff -40 C) to 242 ps (ss -40 C), 190 ps at tt, at every corner and both temperature ends.
- The PFD had a 5 ps systematic offset. Cause: REF also drove the LATE delay chain. Fix: a matching load on DIV, now DIV's own LATE delay line (offset -0.9 to -1.5 ps over the corners).
- LATE was sampled only 1 ns after the REF edge, so DIV 2 ns early (DN held until the REF edge) left it clear (DR-12). Fix: a second delay line and flip-flop sample UP or DN 1 ns after the DIV edge, and LATE is either sample. DIV 2 ns early or late sets it, 0.3 ns either way does not, at every corner.
- PRESENT toggled on every falling REF edge, REF/2 at 80 MHz, the rate of DIV80, so successive DIV80 samples of it read the same level and the detector could not see it toggle (DR-13). Fix: a two-stage Johnson counter on the falling REF edge makes PRESENT REF/4 (25 ns period), 2.7 to 2.9 ns from the nearest rising REF edge; it holds over a 2 us loss and moves 6 ns after the reference returns.
- vmon (DR-31): a divider from VDD would move the 1.25 V threshold by 62 mV over the supply's 5 %. Fix: the divider carries a current of its own from a current-mode bandgap core (a PTAT plus a CTAT current), so its taps depend on resistor ratios and VBE only.
- vmon's first start-up (a weak PMOS against a copy of the core current) left the core in its zero-current state at -40 C, and the next two versions held the core's PMOS gates down (at every temperature, then at 125 C). Fix: the start-up senses the core's diode node with a wide NMOS against a weak PMOS.
- vmon's VHIGH threshold was 48 mV low at ss -40 C. Cause: the high comparator's pfet_01v8 loads (about 1 V threshold) left its NMOS pair in triode at 1.25 V and 1.71 V. Fix: pfet_01v8_lvt loads. Both thresholds are now within 10 mV at every corner and temperature end.
- The first gated output pulse was a runt. Cause: the enable latch opened one stage before the gate's clock fell. Fix: latch and gate clocks ordered.
- Static transmission-gate flip-flops in the output gate failed at 4.16 GHz. Fix: TSPC flip-flops with clear, and a static inverter between flip-flop and latch to avoid charge sharing.
- Output pulses were 26 to 44 % at ss. Cause: buffer stages underdriven at ss 125 C. Fix: a larger taper. Open: 8.9 mW at tt against 5.5 mW.
- fcount counted 0. Cause: the window latch's pass gate lost to its keeper. Fix: 1 um pass devices.
- Open: in the gate bench at ss, the tank buffer's CKN is nearly a sine with 46 % high time, and the eight inverting stages from CK to CLK_OUT trim the short phase until it vanishes. The clock path must get shorter, or the tank buffer must deliver sharper edges at ss.

## Benches and measurement

- The lock rule read a trace with VCTRL at 0.02 V and the offset drifting 0.6 ps a cycle as locked (DR-26). Fix: the lock measurement also requires the sampled VCTRL inside 0.45 to 1.25 V, the window's first and last offsets within 5 ps, and, given the output clock and the ratio, exactly M CLK_OUT edges per reference period over the window. Without a clock it prints `settled`, never `locked`.
- The loop bench printed a power figure while CLK_OUT was not switching (DR-18). Fix: the power measurement counts CLK_OUT edges over its window, which must be a whole number of reference periods, and fails unless there are exactly M a period.
- The spur bench used its own corner's oscillator gain (DR-28). Fix: it reads the largest magnitude in the gain table, over every corner and temperature, and prints the run that measured it.
- The spur bench took about 172 CPU minutes over its 11 runs, each point settling for 3 us. Fix: each point starts in lock at its own VCTRL with the divided phase at zero, so only the pump's static offset is left to settle, and a run is 0.5 us with the last 32 reference cycles judged.

- ngspice `meas` prints `name = value` lines, which sign-off reads as figures. Every `meas` in a control block is sent to /dev/null, and only figures are echoed.
- `>` and `<` inside `.control` expressions are redirections. Benches use `gt` and `lt`.
- `power --to 300n` was refused on a 300 ns table because 300 times 1e-9 lies past the last time point. SPICE suffixes are now turned into exponents before the number is read.
- A mutant that moved the VCTRL sampling phase survived the first lock tests, because every case had a flat or synchronous VCTRL. The ripple case now checks the sampled value in the sequence file.
