# Design failures

Each entry is a failure met while building and repairing the blocks, with its cause and the fix. Open items say so.

## Closed loop

- The first loop run settled the bias on a false operating point (enable inverter output at 0.67 V with its input at 1.8 V, oscillator tail nearly off). Cause: device bypass (`.option bypass=1`), added for speed, let gmin stepping finish on a point that is no solution. Fix: bypass is off and KLU alone is kept. The bias now starts in its running state.
- The oscillator did not start in the loop deck when the tank was kicked by `.ic` while the bias was still on its false operating point. Fix: as above. The `.ic` kick works once the tail carries its current at the operating point.
- After the divider release the detector paired each REF edge with the following DIV edge, read a 5.1 ns lag and drove VCTRL to 0.02 V. Cause: the first DIV edge came 1.15 ns before a REF edge, so the detector, whose UP had been waiting since the earlier REF edges, saw the wrong pair. Fix: the release is timed so that the first DIV edge lands about 0.5 ns after a REF edge, and HOLD is released only after that edge.
- At ff -40 C the operating point of the whole deck does not converge (gmin and source stepping both fail, with or without the tank kick, KLU or a node shunt), and every block's own bench converges there. ngspice then starts from a point that drops the VCTRL preset, and the loop starts from 0.29 V. With the second-round circuits the same happens at tt (source stepping stops on a singular matrix at the pump's source node or at DUMMY while HOLD gates the pump), and ngspice's transient fallback then dropped every `.ic` and left the bias on a false point with VPRESET at 1.73 V (loop bench, tt, ratio 26). Holding HOLD low at the operating point let the fallback finish at ff, but it still drops an `.ic` of VCTRL (0.30 V for 0.80 V asked). A start from rest (`uic`) was tried next and failed: the pump's mirror gate (about 30 pF) charges from the bias in about 0.4 us, so the pump was dead for the first 0.4 us of the settling run at ss and VCTRL stayed near 1.32 V while the divider slipped. Fix: every loop run is now two ngspice passes. The first finds the operating point by whichever method converges, with PRESET and HOLD low, and writes every node voltage out (`wrnodev`). With PRESET high there, the fallback settled the bias on a false point with VPRESET at 1.82 V (settling run, ff -40 C), so the bench refuses an operating point with VPRESET outside 0.6 to 1.1 V. The second pass starts from those voltages with `uic`, and its own `.ic` lines take the place of those nodes: the tank kick, and the filter at the operating point's VPRESET (preset start) or at the settling run's VCTRL (transistor run of the two-run form). PRESET then holds VCTRL at VPRESET through the pump's own switch until the pump is released.
- At ss the 0.9 us run leaves ratio 26 still settling (VCTRL span 3.4 mV over the last 32 cycles), although a 1.0 us run locked both ratios. Cause: VCTRL overshoots to 0.92 V in the first 0.4 us and returns on the slow R1 C1 tail. Fix: each corner's run length is a count of reference cycles after the pump's release (tt 144, ss and ff 176 in the whole form), and sign-off runs the two-run form at ss and ff.
- Started from rest, VPRESET moved between 0.86 and 1.03 V over the first 130 ns at ff -40 C (loop bench, whole form, schematic) while the oscillator started and the preset switch loaded it with the filter. The two-pass start begins with VPRESET and the filter at their operating point, which avoids that start, but VPRESET is not stiff against its load.
- The first DIV edge after the counters' release came 1.04 ns (ratio 25) and 1.38 ns (ratio 26) after a REF edge at ff -40 C, against the 0.5 ns that the release times were set for, because the counters' latency changed with the separate S counter. The detector still pairs the right edges (any lag under half a period does), so the release times stand.
- The two-run form at ss (loop bench, schematic, ss 125 C) did not lock. Its fit run put 4.00 GHz at VCTRL 0.57 V in band 9 and 4.16 GHz at 0.59 V in band 3, so the presets, chosen before the oscillator's second-round change, no longer centre the lock point. From VCTRL 1.3 V both ratios settled within the 200 cycles (offset span 3.5 ps, drift -3.5 ps, sampled VCTRL span 0.49 mV over the last 32), but with DIV 122 ps early against the 100 ps limit. A static offset that large points to a net current on VCTRL or pump mismatch at 0.57 V, where the pump was matched only at 0.4, 0.85 and 1.3 V. Open: the presets must be refreshed from the oscillator bench, and the offset at a low lock point checked in the pump bench.
- The two-run form at ff (loop bench, schematic, ff -40 C, with bands 10 and 2 put in for the test because the preset bands 14 and 6 no longer reach the targets) counted right and corrected with the right sign on transistors (DIV periods of exactly 25 and 26 tank periods, 250 and 260 CLK_OUT edges in 10 reference periods, VCTRL falling while DIV was late), but the settling run had not settled after 160 cycles from VPRESET (offset span 144 ps, sampled VCTRL span 30 mV over the last 32). Fix: 240 cycles at ff. The transistor run then started near lock, not in it: its VCTRL rose from 0.77 to 1.32 V within 3 ns of the start and was still 0.82 V at the pump's release.
- That start was not the tank kick. The first pass left the pump free, which drove VCTRL and the filter to the supply (1.89 V at ff), and the second pass set only VCTRL, the two filter nodes and DUMMY by `.ic`, so the nodes that no `.ic` names (the terminals inside the filter resistors, the varactors' own nodes) pulled VCTRL back up. Fix: the first pass holds VCTRL at the run's start voltage (the settled VCTRL, 1.3 V, or the 10/21 tap for the preset start) through a source that the second pass does not have.
- With one first pass for each deck, ratio 26's own deck (tt) failed gmin and source stepping and fell back to ngspice's transient operating point, which ran over five CPU minutes, while ratio 25's converged in 27 s. Fix: every first pass of a set is the first deck's, with VCTRL held at each deck's own start, and decks held at the same voltage (both ratios of the preset start) share one pass.
- The fit run's operating point failed gmin and source stepping at ff -40 C with band 9, and ngspice's transient fallback ran its default 10 us of the oscillating deck (over ten CPU minutes before it was stopped). Fix: `optran` limits that fallback to 30 ns in the fit run, and to 0.4 us in every first pass, where the tank is at rest and the pump's mirror gate needs that long to charge.
- With the tt presets of the first oscillator (bands 11 and 4), the first DIV edge after the counters' release came 1.26 ns (ratio 25) and 1.76 ns (ratio 26) after its REF edge, and DIV then slipped about 100 ps a cycle later, because band 11 runs 1.7 % low at VPRESET (loop bench, tt, six cycles, schematic). Fix: bands 8 and 1 from the oscillator bench at tt 27 C (lock points 0.873 and 0.908 V), and the first REF edge moved so that the first DIV edge lands about 0.5 ns late (574 ps for ratio 25 and 65 ps for ratio 26 in the run below, after which ratio 26's REF edge moved 0.435 ns earlier).
- The whole loop at tt did not lock in 110 cycles after the pump's release (loop bench, tt, `LOOP_CYCLES=110`, schematic). At the first detector event after the release VCTRL fell from 0.84 to 0.22 V within 0.2 ns (ratio 26, DIV 50 ps late), about 0.7 pC, far more than the pump's 500 uA carries in one detector pulse, and each of the next ten or so events took another 0.3 V. The offset then swung to -712 ps (ratio 25) and -933 ps (ratio 26) with the sampled VCTRL between 0.38 and 1.23 V, and returned by about 300 ns. Over the last 32 cycles the offset sat at -51 and -45 ps but still drifted (-8.3 ps against 5 ps), and the sampled VCTRL still crept up on the R1 C1 tail (span 5.0 mV against 2 mV), so locked = 0. Power over that window was 26.1 mW. The run took 77.7 CPU minutes for both ratios at a load of about 10 on 8 cores (3.2 CPU s per ns of the whole deck). Open: the charge step at the first events looks like charge sharing with a pump node held away from VCTRL while HOLD steers the currents into DUMMY, not yet confirmed, since the pump's inner nodes were not saved. The tail suggests that 144 cycles lock, at about twice the CPU that the run should take.
- The fit run at ff -40 C disagrees with the oscillator bench for band 1: 4.36 to 4.26 GHz over VCTRL 0.4 to 1.3 V, against 4.22 to 4.10 GHz in the oscillator bench, while band 9 agrees within 1 % (fit 4.09 to 3.98 GHz, bench 4.05 to 3.94 GHz). The fit's operating point falls back to a 30 ns transient, and the frequency in band 1 still rose from 4.31 to 4.36 GHz through the first level, so the start state, not the oscillator, is the likely cause: with the oscillator enabled only after the operating point (a scratch copy of the fit deck), band 1 read 4.28 falling to 4.17 GHz at 0.4 V. Open: the fit needs a settled start before ff ratio 26 can be judged, and the two-run form at ff stops at its check that band 1 reaches 4.16 GHz.
- In the transistor run of the two-run form, ngspice's transient fallback for the operating point ran over ten CPU minutes on ratio 26 at ss without finishing, while ratio 25 took one. Fix: the first deck's operating point now serves both ratios, which differ only in band and S levels.
- The first sign-off run oversubscribed the machine (load 17 on 8 cores) because the spur bench ran its three points side by side inside one sign-off slot. Fix: one spur point at a time, and 90 minutes for the loop and spur benches.
- 60 ns of the whole transistor deck took 4.7 minutes. Cause: about 880 transistors at 5 ps steps, about 12 ms a step. Fix: KLU, a 7.5 ps maximum step, presets at the transistor loop's own lock voltage, and a 1.0 us run (lock is reached by about 0.6 us).

## Oscillator and tank buffers

- 3.5 % tuning with -160 MHz/V at the band centre could not be met. Cause: the pfet_01v8 varactor with its body at VCTRL has its C-V midpoint near 0.75 to 0.95 V, and gate biases cannot go below 0 V, so the curve is S-shaped and steepest near 0.9 V. Fix: sections of l 0.25, 0.15 and 0.15 um biased at 0, 0.32 and 0.63 V. Open: with the bias block feeding the tail, tuning is 2.3 % (ff 125 C) to 4.2 % (ss -40 C) and the gain at the lock points nearest VCTRL 0.85 V is -104 MHz/V (ff 125 C) to -248 MHz/V (ss -40 C), against -125 to -200 MHz/V (osc bench, schematic).
- Amplitude was 0.57 V at the lowest band. Cause: 3.9 mA of tail current and small bank switches. Fix: IB fed through a PMOS mirror in the bench, bank switches doubled.
- With the bias block itself feeding IB, the tail was 3.8 mA at ss -40 C and the amplitude 0.59 V at the lowest band. Cause: the bias block's IB_OSC follows the beta multiplier's temperature slope. Fix: IB_OSC made of a PTAT and a CTAT part in the bias block. Open: the tail is 4.5 mA at ss 125 C and 6.2 mA at ff -40 C, so the swing is 0.67 to 1.22 V against 0.8 to 1.0 V (osc bench, schematic).
- The bands moved by -5.6 % at ss and +6 % at ff -40 C, so 4.00 GHz at ff cold and 4.16 GHz at ss hot fell outside their margins. Cause: the fixed tank capacitance was MIM, which moves 11.5 % over the corners. Fix: fixed capacitance made of nfet inversion capacitors.
- The fixed MOS capacitors saw VDD plus half the swing gate to channel (2.20 V at ss 125 C, 2.42 V at ff -40 C against 1.95 V), and the open bank switches' drains rode near 2.2 V. Fix: the capacitors' channel and body, and the pair's body, sit at the 0.63 V tap in a deep nwell p-well, open bits park at a 0.9 V tap, and the fixed capacitors grew to w 414 um to hold the bands. The first try left the closed switches' gate to drain at 1.94 V at ff -40 C, because their drains swing below ground. Fix: closed bits are pulled to the 0.32 V tap. The largest MOS terminal pair is now the supply itself (1.89 V at ff) and 1.79 V at ss (osc bench, schematic, every band). Open: the bank and coupling MIM capacitors see up to 2.17 V (bit 0 closed, ff -40 C). The bench prints them apart from the MOS figure, and they are not judged against the MOS rating.
- The gain turned positive (+12 MHz/V) below VCTRL 0.55 V at ss -40 C, and +23 MHz/V once the bias block fed the bench. Cause: at the high ss threshold every section is in depletion there, where a higher VCTRL lowers the capacitance. Fix: a pfet_01v8_lvt varactor (w 72, l 0.35 um) on the section 1 gates, which inverts first, with the section 1 pfet_01v8 cut to w 60 um to hold the middle of the range. A 120 um lvt section alone gave -322 MHz/V near 0.85 V. The least negative gain is now -60 MHz/V at ss -40 C and -53 MHz/V at ff 125 C, the worst corner (osc bench, schematic, every band).
- Pair gm was only 1.46 to 1.88 times the tank loss at ss 125 C. Cause: a 40 um pair in strong inversion. Fix: 80 um pair, 2.10 to 2.69 times the loss.
- Tank buffer duty cycle was 54.6 % at tt, then 41 % at 0.2 V a side. Fix: a larger self-biased first stage, two squaring inverters and a NOR output stage. Open: 41 to 44 % at ss -40 C.
- The tank buffer's first stage had no gain at ss -40 C (DR-19), so CKP reached 1.0 V. Cause: self-biased at its trip point, a standard pair sits near threshold there (about 2.5 uA per um of width at 0.74 V and 1.71 V), and its gm over its capacitance falls below 4.6 GHz. A wider standard stage only scales both. Fix: a 290 fF coupling capacitor, low-threshold first and second stages (nfet_01v8_lvt, pfet_01v8_lvt at 0.35 um) with the second ac-coupled, a squaring inverter, the enable clamp on the NAND that follows it, and a plain output inverter. With a sine through 150 ohm (a scratch deck of the tank buffer with the outgate on CKN, schematic), CKP and CKN swing rail to rail at 0.2 and 0.3 V a side from 3.8 to 4.6 GHz at tt and ff at both temperature ends and at ss -40 C with 0.3 V. Open: at 4.6 GHz CKP only reaches 0.11 V at ss -40 C with 0.2 V, and 0.62 V (0.2 V a side) and 0.15 V (0.3 V a side) at ss 125 C. The first version of this buffer, self-biased by a resistor on the first stage and with a 4.7 um output pmos, swung rail to rail in all of these cases, and each of the two changes made for the duty cycle (replica bias of the first stage, wider output pmos) loses it again: the gain at ss 125 C and 4.6 GHz has no margin. In the gate bench CKP swings 104 to 107 % of the supply and both buffers take 2.90 mW at tt (schematic).
- The tank buffer's duty cycle misses 48 to 52 % (DR-32). Attempts, each on the schematic with the outgate as CKN's load:
  1. Both gain stages biased by a resistor from their own output: a saturated output then holds its mean, not its trip point, at the input, so the duty cycle goes to the trip point over the supply. 40 to 62 % over the corners and 0.2 to 0.3 V a side.
  2. Both gain stages biased from trip-point replicas: 44.8 to 56.6 %, still moving with amplitude and corner, the first stage's slew-limited output and the squaring inverter each taking 1 to 3 points.
  3. Weak cross-coupled inverters between the two sides' squaring outputs: 43 to 49 % at 0.2 and 0.3 V a side, with the spread between ss -40 C and ss 125 C only slightly smaller. Not kept.
  4. A duty cycle loop on each side, kept: the output's mean, through two 0.5 ns RC sections, is compared with half the supply in a weak-inversion pair whose current into 90 kohm to the second stage's replica trip point sets that stage's bias. With a sine through 150 ohm and the outgate on CKN (scratch deck, schematic, 70 ns after the start) CKN and CKP are 49.8 to 50.7 % at 0.3 V a side and 4.16 GHz at tt, ss and ff at both temperature ends, 50.1 to 51.1 % from 3.8 to 4.6 GHz at ss -40 C and ss 125 C, and 50.9 to 51.3 % at 0.2 V a side from 4.0 to 4.2 GHz, all rail to rail. The loop settles within about 45 ns (60 ns at ss 125 C with 0.2 V a side).
- On the way to the duty cycle loop (scratch deck, schematic):
  - A loop on the first stage's bias had almost no effect. Cause: the first stage's output is a slewed wave, so its bias moves only the mean that the second coupling capacitor removes (28 points per volt), and more than 0.13 V below the trip point the duty cycle fell again. Fix: the loop sets the second stage's bias (57 points per volt).
  - Comparing OUT with its complement out4 settled at 45.4 % at ss -40 C. Cause: neither output crosses half the supply at its mean, and the output inverter rises about 19 ps slower than it falls. Fix: half the supply from a resistor divider as the reference.
  - With 0.8 pF on the loop's output and 2.5 uA of tail current the bias slewed for over 100 ns. Fix: 0.4 pF and 5 uA.
  - The oscillator bench read CKP and CKN 5.5 ns after its kick, before the loop had settled, and gave 46.5 to 47.3 % at tt and 47.6 to 49.2 % at ss 125 C (schematic) where the gate bench, 100 ns after the start, gave 49.6 to 50.1 % and 50.6 to 50.8 %. Fix: see the duty read at the presets below.
  - Open: in the divider bench at ss 125 C every point from 3.7 to 4.7 GHz counts 25 and 26, but the first window (4.4 GHz, ratio 25, 10 to 24.6 ns) holds only one judged divider period, so fmax_ghz reads 4.1 GHz. The window falls inside the duty cycle loop's settling after the start.
  - Open: while EN is high and the tank is still, the loop closes through the DC-coupled stages from the second stage to the output and CKP and CKN toggle at tens of MHz (tt, ss -40 C and ff 125 C). The outgate is held by CLEAR through that time.
  4. As 2, with the output pmos set to centre the corners: CKN 44.4 to 45.9 % at tt -40 C, 44.6 to 45.0 % at tt, 46.3 to 46.5 % at tt 125 C, 49.8 to 52.7 % at ss 125 C, 47.3 to 47.6 % at ff -40 C and 48.3 to 48.4 % at ff 125 C (gate bench, schematic).
  Open: the spread of about 7 points between tt and ss 125 C remains. It comes from several stages at once, not from one slicing level.
- The oscillator bench took 483 CPU seconds a run at tt -40 C and 438 at ss 125 C, against about 150 that CI can give each of its six runs. Cause: each of the 112 points ran 14.5 ns from rest at a 5 ps step, `alterparam` forced a `reset` that rebuilt the circuit at every point, every operating point failed direct iteration and gmin stepping before source stepping converged, and each start-up margin point solved its operating point twice, in `op` and again in `.ac`. Fix: sources altered in place, `gminsteps=0`, no separate `op`, and 8.6 ns a point (frequency over 10 periods from 3 ns, the capacitance ramp at 6.4 ns over 8 periods). The bench now takes 322 CPU seconds at tt -40 C and 292 at ss 125 C on a loaded machine (252 to 278 on a lighter one). Open: still about twice the share. A point costs about 0.26 CPU seconds a ns at the 5 ps step, with about four Newton iterations a step, and the duty cycle, read at 5.5 ns, holds each point to about 6.5 ns.
- Ways to go shorter that were tried and dropped (tt -40 C and ss 125 C, schematic):
  1. Continuing a band's transient from one VCTRL point to the next read band 8 0.12 to 0.32 % fast. A VCTRL step moves the AC-coupled varactor gates by about a sixth of the step, and they take some 70 ns to return through the 47 kohm bias resistors.
  2. A 30 mV VCTRL pulse early in the run, back down before the frequency is read, moved the VCTRL capacitance by -8 to +9 % against the later ramp, because the tank is still starting, and saved no CPU time.
  3. A 7 ps step moved the VCTRL capacitance by up to 10 %. Device bypass (`bypass=1`) stopped source stepping from converging.
- The bands read 0.12 to 0.15 % low. Cause: trapezoidal steps of h show a tank at f as atan(pi f h)/(pi h), (pi f h)^2/3 low at 5 ps. Fix: the bench undoes it from the steps that it used and then agrees with a 1 ps run within 0.005 % (band 0, VCTRL 0.4 V, tt -40 C, schematic). At tt -40 C this moves margin_4g16_pct from 1.68 to 1.54 %, the 4.16 GHz preset from band 2 to band 3, and the 4.00 GHz lock point from 0.845 to 0.875 V (osc bench, schematic). `tests/osc_step_test.sh` checks the correction on an ideal tank.
- The tank buffer duty cycle is still moving when the bench reads it at 5.5 ns. CKN goes from 45.0 % at 3 ns to 45.6 % at 5.5 ns and 46.7 % at 9.5 ns (band 0, VCTRL 0.4 V, tt -40 C, schematic). Fix: after the sweep the bench runs 72 ns at each preset's band and lock point and reads both outputs over 40 periods from 61.5 ns, and again from 50 ns as a check that the loop has settled. This gives 49.72 to 49.75 % at ss -40 C (bands 9 and 3 at 0.855 and 0.887 V), 49.45 to 49.46 % at tt -40 C and 50.21 to 50.24 % at ss 125 C, with the 50 ns window within 0.1 point, where the 5.5 ns read gave 44.0 to 46.4 % at ss -40 C (osc bench, schematic). The early read stays in the bands table only because its reader needs the columns, and the bench's post step drops the reader's own duty figures.

## Divider

- The prescaler failed at ss 125 C. Cause: the first flip-flop's input stage had three PMOS in series, and later a second flip-flop fed from the loaded output buffer. Fix: the first flip-flop stores NOT q1 and its input is nand(a, nand(MC, q2)) with two PMOS in series.
- The first counters (a separate 4-bit S down-counter) came to 319 transistors. Fix: the swallow count was compared with the P counter state, and MC was set on p = S and cleared one state after the reload.
- The compare of the merged counter left 4.5 % of an input period at 4.4 GHz at ss and failed at 4.6 GHz, and a change of S landing between the two compares of a cycle counted 24. Cause: S was read live through pass gates and a four-input NAND ahead of the MC flip-flop, twice a cycle. Fix: a separate 4-bit S counter again, preset from the P counter's reload select and held at zero, with MC its nonzero state through one TSPC flip-flop. It stores its count inverted, so S loads without inverters and the next-state gates keep to two or three devices in series, and the counters come to 293 transistors.
- Ratio 25 counted 24 at 4.0 GHz at ss 125 C. Cause: MC reached the prescaler after its sampling edge. Fix: a stronger output taper and faster MC flip-flop stages (clock to MC 127 ps at ss 125 C).
- At ss 125 C and 4.4 GHz the tank buffer's CKP reached only 1.49 V under 30 fF of clock load. Fix: a two-inverter clock buffer inside the prescaler (8 fF on CKP).
- At ff -40 C and 3.8 GHz counts alternated 26 and 24. Cause: the DIV80 toggle loaded DIV differently in its two states. Fix: the toggle is clocked through its own inverters.
- In the divider bench at ss -40 C, a step of S from 2 to 1 landing on the reload edge loaded S = 3 and counted 27. Cause: the four program bits are sampled by the reload edge, three prescaler cycles after the DIV rising edge, and DIV80, whose edge times the logic's program writes, toggled on that same DIV edge, so a write could land inside the sampling window. Fix: DIV80 toggles on the DIV falling edge, one prescaler cycle after the reload, so a program write lands most of a divider period ahead of the next reload. The ratio change run steps S at five phases of the divider period and leaves the reload's window clear.
- The prescaler bench read 4.0 GHz at ss 125 C although the prescaler divided correctly there. Cause: clocked from its operating point, the prescaler took 2.6 ns (11 input periods at 4.4 GHz) to start dividing, and the run ended first. Fix: each run is judged from 3 ns on. The bench also holds RESTART over the operating point, which otherwise failed to converge and left the prescaler stuck at ss -40 C.
- Open: with the tank buffer resized for full swing at ss -40 C, the divider counts 25 and 26 to 4.5 GHz there (schematic, divider bench), against the planned 4.6 GHz, and to 4.7 GHz at ss 125 C. At 4.6 GHz and ss -40 C some divide-by-3 cycles of the prescaler stretch to 4 input periods where MC changes, while the prescaler alone divides by 3 with MC held high at 4.6 GHz. MC changes near the falling edge of the prescaler clock, while the first flip-flop's input stage can only discharge; that cause is not yet confirmed by a run.
- Open: with the tank buffer whose first stage has a 290 fF coupling capacitor and a res_high_po bias resistor of l = 50, the prescaler starts dividing only 9 to 26 ns after the start at ss -40 C (4.1 to 4.8 GHz, divider bench at the ss_cold crossing), so no sweep point reaches three judged divider periods and fmax_ghz is not measured there. Once started, it counts 25 and 26 correctly at 4.4 GHz. The benches allow 2 to 3 ns for the tank buffer to settle.
- The divider bench took 744 CPU seconds at tt and 915 at ss -40 C (load 5 to 7 on 8 cores), against the 240 or so that CI can give each of its four runs. Cause: fifteen transients, each with its own operating point and 2 ns start, ran five divider periods a point at 50 steps an input period. Fix: one transient. The tank sine follows a piecewise-linear phase, so its frequency steps without a phase jump. The ratio change run at 4.4 GHz comes first, and its periods before the first step and after the last give the 4.4 GHz points. Then 3.7, 4.1, 4.5, 4.6, 4.7 and 4.8 GHz follow, with S stepped at each. Each point is a window of three divider periods and five input periods, judged on the whole periods after the one that holds its step (at least two), and the maximum step is 5.2 ps, 1/40 of the 4.8 GHz period. At tt the bench then took 352 and 450 CPU seconds in two runs with the same figures (fmax_ghz 4.8, mc_margin_ps 209.73 against 209.77, ratio_change_ok 1). Open: at ss -40 C the run still took 919 CPU seconds for the same 61 000 time points as at tt, 2.6 times the cost a point, for a cause not yet found.
- At ss -40 C the prescaler starts dividing only about 4.3 ns into the run (first DIV edge at 9.4 ns at 4.4 GHz against 7.2 ns at tt, divider bench, schematic). With the counters released at 2.05 ns the 4.4 GHz points held two judged periods and failed on that count (fmax_ghz 4.1), and the ratio change run had no whole period before its first step and went unjudged. The late start also moves every step of S by about 0.4 of a divider period, which brings one close to the reload. Fix: RESTART is released at 6.1 ns, 27 whole periods at 4.4 GHz. The bench then reads fmax_ghz 4.4, ratio_change_ok 1 and mc_margin_ps 143.66 at ss -40 C.
- Open: at ss -40 C with the present tank buffer the divider counts 28 27 26 at 4.5 GHz and ratio 26 (divider bench, schematic), and the earlier fifteen-run bench counted 26 26 26 25 there, so fmax_ghz is 4.4 at ss -40 C against the 4.5 read with the earlier tank buffer.

- The divider sweep dropped its 4.5 and 4.6 GHz steps and now runs 3.7, 4.1, 4.7 and 4.8 GHz after the ratio changes at 4.4 GHz, 19 % less simulated time, with every judged count, fmax and MC margin unchanged at tt, ss and ff (divider bench, schematic). A divider that first fails at 4.5 or 4.6 GHz now reads 4.4 GHz. Going straight from 4.1 to 4.7 GHz gave one count of 33 at ss 125 C, so the 4.7 GHz window opens two divider periods after the jump.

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
- The pump bench's preset test hung in gmin stepping at tt -40 C when it had a transient of its own, whose operating point had to meet the initial conditions of four copies at once. Fix: the preset copies run in the bench's first transient, which now lasts 3 us so that the slowest preset (2.41 us from 1.71 V at ss -40 C) ends inside it.

- The sink's switches sat in triode with their gates at VDD, so the sink's drain followed whichever of VCTRL and DUMMY it was steered to (DR-33). After eight cycles of 600 ps UP leads a 600 ps DN lead delivered -19, -103, -136 up to -318 fC against -310 fC, and a 100 ps DN lead after 100 ps UP leads gave +7 fC at ff, the wrong sign. Fix: a sink cascode (160/0.5) held 0.22 V over ground by a replica on three R1 units, so the switches steer only their own capacitance, with 1/10 cascodes on the diode and the source reference so every nmos mirror sees the same drain voltage (match at tt 0.4 % against 2.7 % before the reference got its cascode), 2 pF of MIM on DUMMY, and a buffer output stage of about 240 uA. The same replay then gave +246, +260, +282 and +297 fC against +298 fC at tt and +303 to +365 fC against +373 fC at ff -40 C, and +50 to +72 fC for the 100 ps case (scratch deck, schematic).
- The first cascode bias came from the source diode, and the operating point at ff -40 C settled with the pump dead, because the bias loop had a state with no current. Fix: the replica has a 25 uA leg of its own that does not pass through the cascode.
- The junction areas of the pump, its buffer and the bias were those of one finger (DR-35), so the sink's drain missed about 0.23 pF. Fix: totals over every finger, and golvane-netcheck now compares each transistor's AD, AS, PD and PS with its W and nf and refuses the areas of one finger.
- With the sink cascoded the old driver skew gave -53 fC a cycle at zero lead. Fix: each pair's turn-off edge pulled down (sink) or up (source) with equal strength, the DN nand one size weaker. The pump train bench reads 0.05 to 2.8 fC at zero lead at every corner and both temperature ends (schematic, commit e929134).
- The pump train bench's operating point failed at ff -40 C with VCTRL floating and the detector starting with UP set. Fix: PRESET holds VCTRL at VPRESET through the pump's own switch until after the first REF and DIV edges.
- The charge of a cycle after a lead reversal misses Icp times the lead by more than 30 % (pump train bench, schematic). Attempts:
  1. The sink cascode alone (commit be54242): 41.8 % at ss 125 C, 35.6 % at tt 125 C and 36.2 % at ff 125 C. In an UP pulse after 1 ns DN leads the source's drain, its pmos switches in triode above about 1 V, had followed DUMMY to 1.43 V while VCTRL dipped to 0.83 V, and dumped about 170 fC into VCTRL at the reset overlap (scratch deck, tt 125 C).
  2. A buffer with three times the fold and tail current and a 1.3 pF Miller capacitor: a 0.3 V step of DUMMY came within 25 to 72 mV of VCTRL after 6.25 ns (164 mV before), but the buffer rang at 0.8 V, and the tt train read 29.7 % against 29.5 %. Not kept. A 0.4 pF Miller capacitor alone oscillated, and a strong-inversion nmos pair starved its tail at 0.8 V.
  3. 6 pF on DUMMY: 39.9 % at tt 125 C and 41.9 % at ss 125 C. The buffer's recovery is slew-limited, so more capacitance only slows it. Not kept.
  4. Kept (commit e929134): a source cascode (640/0.3, replica bias) holding the source's drain 0.22 V below VDD, the source at 3200/4 and its diode at 320/4 for the headroom at 1.3 V. A 320/0.15 cascode lost current at 1.3 V to drain-induced barrier lowering (match 1.93 % at ss -40 C), the 640/0.3 device gives 0.47 %. Reversal deviation 21.2 to 26.9 % at tt and ff at every temperature, 30.3 % at ss 125 C and 31.7 % at ss -40 C.
  5. Smaller cascodes (sink 80/0.25, source 480/0.3) to cut the steered nodes' capacitance: 97.8 % at ss -40 C, as they lose compliance in the transients. Not kept.
  Open: at ss the worst cycles are the 100 ps UP leads (1.30 times Icp times the lead). At ss -40 C the UP and DN 100 ps cycles both read 1.30 to 1.32 with a zero-lead charge of +1.1 fC, so no trim of the balance can meet it. At a 100 ps lead the detector's UP pulse is 305.6 ps wide and DN 188.8 ps (tt, scratch deck), and UP falls 14.5 ps after DN, which alone takes about 17 % of the budget at tt and more at ss. The rest is DUMMY's drift through the steered nodes.
- Open: DUMMY is 245 to 428 mV from VCTRL one reference period after a lead pulse (pump train bench, every corner and temperature end, schematic) against 10 mV. The buffer recovers at about 10 to 25 mV/ns, slew-limited by its fold current into the Miller capacitor, so even a 40 mV step takes about 6 ns, although its small-signal bandwidth is 68 to 150 MHz. Attempts 2 and 3 above were the tries on this row, and a third followed:
  6. A single-stage current-mirror OTA whose dominant pole is DUMMY itself, with the same complementary input pairs and tail diversion, 4:1 output mirrors, 8 uA keeping the cross-mirror diodes alive, and a slope feed-forward (0.2 pF from VCTRL into each of two biased diodes, mirrored into DUMMY). It does not ring (under 0.6 mV late after a 20 mV step at tt, ss -40 C and ff -40 C), and DUMMY comes within 82 mV of VCTRL at tt 27 C and 61 mV at ss 125 C (321 and 284 mV today), with the reversal deviation at 19.2 and 26.8 %. Without the feed-forward it reads 123 and 93 mV. Not kept: it misses 10 mV, its nmos pair leaves saturation near 1.3 V (offset -152 mV there at ss -40 C, so the pump DC bench stops at tt), its transconductance falls to 0.46 mS between 0.55 and 0.65 V at ss -40 C, and the feed-forward adds 0.4 pF to VCTRL (pump train bench and scratch decks, tt 27 C and ss 125 C, schematic; ff, the other temperature ends and mismatch not run). Ideal linear followers in the same deck at tt 27 C give 62 mV with a 1 ns time constant, 16.3 mV with 0.25 ns and 6.2 mV with 0.1 ns, since VCTRL is still moving at 41 to 46 mV/ns where the row reads it, so feedback alone needs about 0.15 ns on DUMMY (about 15 mS), and an ideal 1 ns follower with an ideal slope feed-forward gives 6.3 mV.
- The pump buffer now draws 0.44 to 1.22 mW against 0.40 to 0.69 mW before the repair (pump bench, schematic).
- The pump transient bench's 0.2 ns pulse pair from its own inverter drivers reads 30 to 34 fC with the repaired pump, while the detector's pulse train reads under 3 fC, so that figure no longer describes the product's zero-lead charge. It judges no row. The pump train bench holds the zero-lead charge.

- Sign-off notes that the pump train deck's operating point at ff -40 C converges only by ngspice's transient fallback. Its two mirror gates there start at 0.6284 V (pg) and 0.6989 V (IB_PUMP), the values at which bias, pump, buffer and filter alone converge, and move by under 0.2 mV over the train (pump train deck of the CI run of 0f015f4 with both gates saved, ff -40 C, schematic), so that bench's figures at ff do not rest on a half-charged gate.

## Detector, reference path, counter and output gate

- The PFD's armed node never set. Cause: its keeper matched the series PMOS set path. Fix: keeper lengthened to l = 2.
- The PFD reset delay was 470 ps. Cause: four long inverters and a slow clear. Fix: the NAND drives the reset directly through one inverter (175 ps at tt).
- The PFD reset delay was then 138 ps at ff -40 C against 150 ps, with 234 ps at ss 125 C: a spread of 1.69 against the 1.67 of the 150 to 250 ps window. Cause: the 3 um clear PMOS won its fight with the firing stack at once, so the delay was three plain gate delays, which spread 1.7 times over the corners. Fix: a narrow clear PMOS (1.68 um), whose fight with the stack until the armed node falls spreads less, and a 4 um reset NAND to bring the total back down. Attempts on the way: a 2 um clear gave 160 to 253 ps, 1.5 um with a 2.5 um NAND 178 to 259 ps, 1.65 um with a 4 um NAND 161 to 245 ps. Now 158 ps (ff -40 C) to 242 ps (ss -40 C), 190 ps at tt, at every corner and both temperature ends.
- The PFD had a 5 ps systematic offset. Cause: REF also drove the LATE delay chain. Fix: a matching load on DIV, now DIV's own LATE delay line (offset -0.5 to -2.7 ps over the corners and temperature ends).
- LATE was sampled only after the REF edge, so DIV 2 ns early (DN held until the REF edge) left it clear (DR-12). Fix: a second delay line and flip-flop sample UP or DN after the DIV edge, and LATE is either sample. DIV 2 ns early or late sets it, 0.3 ns either way does not, at every corner.
- With four long inverters in each LATE delay line the sample fell only 0.46 to 0.56 ns after the edge at ff -40 C, so DIV 0.4 ns off already set LATE. Fix: six inverters (the last two l = 0.45 um), so the sample falls 0.75 to 0.85 ns after the edge at ff -40 C and before 1.75 ns at ss 125 C.
- PRESENT toggled on every falling REF edge, REF/2 at 80 MHz, the rate of DIV80, so successive DIV80 samples of it read the same level and the detector could not see it toggle (DR-13). Fix: a two-stage Johnson counter on the falling REF edge makes PRESENT REF/4 (25 ns period), 2.7 to 2.9 ns from the nearest rising REF edge; it holds over a 2 us loss and moves 6 ns after the reference returns.
- vmon (DR-31): a divider from VDD would move the 1.25 V threshold by 62 mV over the supply's 5 %. Fix: the divider carries a current of its own from a current-mode bandgap core (a PTAT plus a CTAT current), so its taps depend on resistor ratios and VBE only.
- vmon's first start-up (a weak PMOS against a copy of the core current) left the core in its zero-current state at -40 C, and the next two versions held the core's PMOS gates down (at every temperature, then at 125 C). Fix: the start-up senses the core's diode node with a wide NMOS against a weak PMOS.
- vmon's VHIGH threshold was 48 mV low at ss -40 C. Cause: the high comparator's pfet_01v8 loads (about 1 V threshold) left its NMOS pair in triode at 1.25 V and 1.71 V. Fix: pfet_01v8_lvt loads. Both thresholds are now within 10 mV at every corner and temperature end.
- The first gated output pulse was a runt. Cause: the enable latch opened one stage before the gate's clock fell. Fix: latch and gate clocks ordered.
- Static transmission-gate flip-flops in the output gate failed at 4.16 GHz. Fix: TSPC flip-flops with clear, and a static inverter between flip-flop and latch to avoid charge sharing.
- Output pulses were 26 to 44 % at ss. Cause: buffer stages underdriven at ss 125 C. Fix: a larger taper.
- fcount counted 0. Cause: the window latch's pass gate lost to its keeper. Fix: 1 um pass devices.
- fcount missed most or all of its counts at -40 C. The fcount bench clocked CK with a 50 % square wave through an inverter and was signed off at ss 125 C and ff -40 C only. Clocked from the prescaler dividing by 2 at 4.0 and 4.4 GHz input, with WINDOW from sky130_fd_sc_hd__buf_2 (commit 313f270), it counted none of 24 and 26 edges at ss -40 C and tt -40 C and missed 2 at ss 125 C (fcount bench, schematic). Cause: the window latch is open only while CK is low, and its 1 um pass gates had to lift l1 past the next inverter's threshold against the keeper within one low phase (160 to 190 ps at ss -40 C). l1 peaked near 0.9 V and the keeper pulled it back as CK rose. Fix: the keeper is cut while the latch is open (two series devices on each side, clocked by CK and ck1), so the pass gates, now 0.64 um, fight nothing and l1 crosses half the supply 72 to 112 ps after CK falls at ss -40 C. With the latch written in time, the gated clock's low phase was 84 ps against 162 ps on CK at ss -40 C, because gckb rose slowly through the NAND's 1 um pmos into the 1.5/3.5 um gck inverter, and the first bit missed edges at 4.4 GHz. Fix: ck2 at 1/1.5 and gck at 1.5/2, which keep 128 to 137 ps. The bench then reads at most one count off at every corner and temperature end (0 at tt, tt 125 C and ff 125 C), count 800 of 800, hold and clear met, 0.457 to 0.608 mW while counting (0.471 to 0.633 before), fmax_count_ghz unchanged (fcount bench, schematic). A scratch deck with the tank buffer, the prescaler and counters at ratio 25, the top's wire loads and buf_2 counted within one at all seven points, and with buf_1 driving WINDOW the bench reads one at ss -40 C and ss 125 C (schematic, not committed). Attempts (fcount bench and that scratch deck, schematic):
  1. The cut keeper with 1 um pass gates and the gate path unchanged: the bench read one at ss -40 C, but the scratch deck counted 26 of 32 edges at 4.4 GHz, the gated clock's low phase 84 ps. The bench's own gated low phase is 90 ps there, so it passes this circuit.
  2. The cut keeper with ck1 at 0.84/1.68, the NAND's pmos at 2 um and gck at 2/3.5: within one everywhere, but 0.514 mW at ss -40 C and 0.542 mW at ss 125 C against the 0.5 mW budget.
  3. The cut keeper with gck's pmos at 2 um alone: within one (0.463 mW at ss -40 C), replaced by the kept sizes, which take less power.
- The fcount bench's prescaler run uses a 100 fF load in place of the counters (measured at tt) and no tank buffer, because a bench carrying the tank buffer, the counters and a second counter took 129 s instead of 16 s for its 2 GHz run and passed its time-out at ss -40 C. The 100 fF load leaves CK's low phase 4 to 5 ps longer than the real counters do (167 against 162 ps at ss -40 C, 150 against 146 ps at ss 125 C), so the bench is that much easier on the latch than the top.
- In the gate bench at ss 125 C the tank buffer's CKN was nearly a sine with 46 % high time, and the four clock inverters and the gating NAND's weak stack left no output pulse (DR-18). Fix: two inverters from CK to the gating NAND, the fewest that keep CLK_OUT low while CK rests low; an 8 um NAND stack with the clock on its top device; and the pmos widths of the NAND and the three buffer stages set together, so that CLK_OUT keeps CK's duty cycle within a point at tt, ss 125 C and ff -40 C with a sharp CK (outgate bench, schematic).
- With one inverter from CK to the NAND, CLK_OUT sat high while CK rested low with the latch at 1, and the first pulses were runts. Fix: two inverters, as above.
- The first pulse after an enable was short (33 % at tt, outgate bench). Cause: the latch, its NAND and the enable inverter took 181 ps from the latch opening to the enable at tt, against 163 ps to the next rising edge of the gate's clock. Attempts: the latch pmos on CK (tt 46.5 %, ss 38.3 %); a wider latch NAND and a 1 um enable pmos in the gating NAND (ss 42.7 %); a latch whose stored node drives the enable through one NOR with CLEAR, opened by ckb and ckd (tt 47.0 %, ss 43.7 %, ff 48.7 %, outgate bench, schematic). Open: the latch's window is too narrow at the temperature ends. In the outgate bench the first pulse after an enable is 35.8 % at ss -40 C, and at ff 125 C the last pulse before a disable is cut to 17.6 %, because the latch's nmos passes the new data one stage after CK falls and the NOR follows before ckg has fallen (outgate bench at both temperature ends, schematic). The gate bench, with the tank buffer's slower CKN, shows 44.9 % at ff 125 C.
- The latch window, continued (outgate bench unless named, schematic):
  4. A clocked-inverter latch, its nmos stack opened by ckb and its pmos stack by ckg, driving the enable through one inverter, with CLEAR on the stored node: tt 46.5 %, ff 125 C 47.8 %, ss -40 C 35.1 %. At first the disable never passed at ss -40 C: the l = 1 keeper held the stored node at 0.55 V against the series pmos stack. Fix: keeper at l = 4 and a 3 um pmos stack.
  5. Kept: the second flip-flop takes sync1 inverted and drives the latch's gates directly, with a 4 um nmos stack and a 12 um enable pmos: tt 47.1 %, ff 125 C 48.9 %, ss -40 C 36.6 %, and at the crossings ff_high_passives 48.6 %, ff_hot_low 49.2 %, ss_cold 36.6 %, ss_low_passives 42.8 %. Gate bench: tt 46.2 %, tt -40 C 40.1 %, tt 125 C 45.0 %, ss 125 C 41.6 %, ff -40 C 49.2 % and ff 125 C 46.2 %, with no extra edge; ss -40 C is not measured (the tank does not start, below).
  6. The pmos stack fed two inverters late: gate bench tt -40 C 45.6 %, but tt 34.3 %, both at the last pulse before one disable of the sweep. Not kept.
  Open: at tt -40 C (gate bench) the last pulse before one of the 24 disables is 40.1 %, the new data reaching the pmos stack while ckg's slow rising edge still holds it open. At ss 125 C (gate bench, 41.6 %) and ss -40 C (outgate bench, 36.6 %, with a CK of 45.6 % high time) the first pulse after an enable is short: the enable reaches the NAND about 60 ps before ckg rises at ss -40 C but is still rising, so the NAND's stack pulls the first edge late.
  With the oscillator's tail now fully up by the sweep, the tank runs 0.1 to 0.6 % faster in the gate bench (4.1041 against 4.0784 GHz at ss 125 C), so the swept phases fall elsewhere and the shortest pulse is 38.6 % at tt -40 C, 38.5 % at ss 125 C and 44.9 % at tt 125 C, against 46.0 % at tt 27 C, 49.2 % at ff -40 C and 46.2 % at ff 125 C, still with no extra edge (gate bench, schematic). The latch's clock phases are not yet reordered.
- With the tank buffer's duty cycle loop CKN is 49.5 to 50.8 % over the sweep in the gate bench at tt (27, -40 and 125 C), ss 125 C and ff (-40 and 125 C), against 44.6 to 52.7 % before (schematic).
- In the gate bench at ss -40 C the tank did not start from a kick 20 to 75 ns after the oscillator's enable. Cause: the tail gate charges its 0.8 pF through the enable pass device from the bias block's IB_OSC, and reaches only 0.78 V at 80 ns and 0.80 V at 120 ns (IB at 0.91 V), so the tail carries little current for over 100 ns. The bench now enables the bias at 0.5 ns, checks that it is up at 229 ns, enables the oscillator at 230 ns and releases CLEAR at 330 ns, as the sequencer does. Open for the oscillator: at ss -40 C the tank still does not start from kicks 20, 40 and 60 ns after its enable. With a kick every 10 ns from 250 to 400 ns (a scratch copy of the gate bench, schematic) the tail gate is at 0.78 V at 340 ns and 0.81 V at 410 ns and still rising, and the tank only reaches 70 mV a side by 400 ns. The pass device has little overdrive at 1.71 V and -40 C while its source nears IB.
- The tail's enable is now a transmission gate: a 2 um pmos on enb beside the nmos pass device. The gate bench still starts at tt 27 C, and the oscillator bench at ss -40 C keeps its rows (stress 1.79 V, start-up margin 2.72, band margins 1.59 and 1.85 %, schematic). Open: the tank still does not start at ss -40 C in the gate bench. In a scratch copy of it (schematic, to 300 ns) the tail gate now follows IB within about 80 mV, but IB itself falls to 0.49 V at 250 ns, once the 0.8 pF is connected, and climbs back only to 0.83 V at 299 ns (tail gate 0.45 and 0.75 V). The capacitance therefore charges at about 10 uA, a tenth of IB_OSC, and the tank has reached 1 mV a side by 295 ns. Why the bias block's output gives so little current below its operating point at ss -40 C is not yet known.
- Open: the output gate takes 8.2 mW at tt in the gate bench and 8.6 mW in the outgate bench (schematic), against its 7 mW. About 2.7 mW of it is the 200 fF load.

## Benches and measurement

- The lock rule read a trace with VCTRL at 0.02 V and the offset drifting 0.6 ps a cycle as locked (DR-26). Fix: the lock measurement also requires the sampled VCTRL inside 0.45 to 1.25 V, the window's first and last offsets within 5 ps, and, given the output clock and the ratio, exactly M CLK_OUT edges per reference period over the window. Without a clock it prints `settled`, never `locked`.
- The loop bench printed a power figure while CLK_OUT was not switching (DR-18). Fix: the power measurement counts CLK_OUT edges over its window, which must be a whole number of reference periods, and fails unless there are exactly M a period.
- The spur bench used its own corner's oscillator gain (DR-28). Fix: it reads the largest magnitude in the gain table, over every corner and temperature, and prints the run that measured it.
- The spur bench took about 172 CPU minutes over its 11 runs, each point settling for 3 us. Fix: each point starts in lock at its own VCTRL with the divided phase at zero, so only the pump's static offset is left to settle, and a run is 0.5 us with the last 32 reference cycles judged. One tt mismatch sample then took 5.7 CPU minutes for its three points on a loaded machine (load 11 on 8 cores), about 63 minutes for the 11 runs at that load. Open against the 25 minute aim. At 0.5 us the 0.40 V point still drifts 6.8 ps over the window, so the run is not shortened further.
- Starting each spur point in lock from a preset was tried to shorten the run. VCTRL was held while the detector left its power-up state, then C1 was held at the lock point for 10 reference cycles while a bench loop moved the divided phase by 0.2 cycles per pC of the pump's net charge, followed by six free cycles and the 32-cycle window (305 ns). It passed the settle check and gave -67.4 dBc at tt, -63.9 dBc at ss and -74.1 dBc at ff, worst at 0.40 V, for 4.2 to 5.0 CPU minutes a run at machine load 9 to 10 (spur bench, schematic). It failed at tt mismatch sample 1, 0.85 V: the net charge at zero phase was about -140 fC a cycle there, and the preset loop, whose charge reaches C1 one cycle late through R1, rang between -150 and +680 ps, so the window started 89 mV off and did not settle. A quarter of that gain still left VCTRL spanning 23 mV over the window there. Holding VCTRL itself instead of C1 found the wrong phase (85 ps against 112 ps at 0.40 V, tt), because the ripple on VCTRL changes the pump's balance. Not kept: the bench still starts from phase zero and runs 0.5 us. Open: the preset loop needs a gain that holds over the pump's whole range of slopes.
- With the bench's 20 ps step limit the pump's charge balance comes out 4.5 ps off and the spur 1.5 dB high: -65.8 dBc at 0.40 V, tt, against -67.3 dBc with a 5 ps limit (scratch copies of the spur deck with the preset start, schematic). A 40 ps limit left 9 ps of numerical jitter on the edge offset and 3.5 mV on VCTRL. trtol 2 with the 20 ps limit gave -67.4 dBc (trtol 3 -65.6 dBc, trtol 1 -67.2 dBc) at about 1.4 times the cost per cycle, and device bypass saved 5 % but moved the spur by 0.9 dB. Open: the bench's figure is pessimistic by about 1.5 dB at 0.40 V, and the fix adds CPU time.

- ngspice `meas` prints `name = value` lines, which sign-off reads as figures. Every `meas` in a control block is sent to /dev/null, and only figures are echoed.
- `>` and `<` inside `.control` expressions are redirections. Benches use `gt` and `lt`.
- `power --to 300n` was refused on a 300 ns table because 300 times 1e-9 lies past the last time point. SPICE suffixes are now turned into exponents before the number is read.
- A mutant that moved the VCTRL sampling phase survived the first lock tests, because every case had a flat or synchronous VCTRL. The ripple case now checks the sampled value in the sequence file.

## Block benches

- The short block benches took 1.8 to 5.1 CPU minutes a run under a full machine (DR-17), most of it in time steps that no row reads. The detector bench ran each of its 15 phase offsets as a 60 ns transient of its own, with a circuit reload each time. Fix: one 190 ns transient in which every offset, in ascending order so that no DIV period is shorter than a REF period, holds for two cycles and the second is measured. Each cycle is bounded on both sides and the DIV source is checked against the offset table to 0.5 ps, and the run fails if an edge is missing. One run took 22 instead of 100 CPU seconds at ff -40 C and 21 instead of 98 at ss 125 C, and over every corner and both temperature ends the reset delay, offset and dead zone figures match the previous bench to 0.01 ps (pfd bench, schematic).
- At ff 125 C the previous detector bench measured the offsets from 0.5 to 2 ns in the slipped pairing, with DN held for 5.7 ns and a negative DN width, because the detector came out of its power-up operating point with DN set. The new sequence reaches those offsets from 0.3 ns and measures the normal pairing, so late_threshold_ps reads 900 instead of 500 ps there (pfd bench, ff 125 C, schematic). No row reads that figure.
- Every operating point of the pump bench's four copies fell back to gmin stepping, about 1900 Newton iterations and 1.9 CPU seconds, even as the next point of a DC sweep 0.1 mV away. The bias block alone needs about 1800. With 19 operating points and a 3 us transient at 0.2 ns steps, one run took 84 CPU seconds at ff -40 C. The pumpdc run now takes 3 to 5 CPU seconds and the transient bench 16 to 21 (machine load 11). Fix: the pumpdc bench keeps copy a and the filter copy for R1, which solve in 0.25 s each, and gives the same figures to the last printed digit apart from idle currents of a few pA, which move by 10 fA. The preset, hold, sign and charge transient moved to a bench of its own (pumpstep) with the step limit at 1 ns and trtol 1. Its figures agree within 0.05 mV on the up and down steps, 3 fC on the pulse charges and 0.005 mV on the preset errors (pump transient bench, tt, ss and ff, schematic). A row on its sign check holds it in CI.
- Tried for the pump bench and not kept: an `.if` around the transient copies stops ngspice-45 reading the kit's model parameters (undefined parameter rrdl), DC sweeps in place of single operating points save nothing because every point falls back to gmin stepping, and device bypass moved the preset error by 0.45 mV while saving no time.
- The counter bench simulated 660 ns at 10 ps steps, 85 thousand time points, 400 ns of it the 2 GHz window. Fix: the count starts at 760 from initial conditions on each bit's latch nodes, and a 20 ns window at 2 GHz ends at the same 800 that the 400 ns window reached from zero, through the carry from 767 to 768. The 26 ns hold and the clear after it are unchanged. The faster rates count over 10 ns windows (25, 30 and 40 pulses instead of 50, 60 and 80), read their count 3 ns and clear 5 ns after the window. The run now has 18 thousand time points, and one run at ss took 41 instead of 204 CPU seconds at machine load 12. Count, hold, clear and fmax_count_ghz are unchanged at tt, ss and ff (4, 2.5 and 4 GHz), and the counting power, now averaged over 10 ns, reads about 1 % lower (fcount bench, schematic).

## Spur bench

- Mismatch samples 4 to 7 did not settle at 0.40 V within 0.5 us, and the tt figure there was 1.5 dB high. Cause: the detector's edge flip-flops have no defined state at the operating point, which put UP high and DN low (tt). The pump then sank 500 uA from VCTRL until the first DIV edge reset it about 1 ns later, so VCTRL fell 170 mV and C1 lost 11 mV, which came back only on the slow R1 C1 tail over 400 to 600 ns. Run on to 1 us, the tt point at 0.40 V reads -65.83 dBc over its last 32 cycles against the -64.37 dBc of the 0.5 us run, whose window was still moving (scratch copy of the spur deck, tt, schematic). Fix: the operating point is taken with both edge flip-flops held reset.
- ff never finished within the bench's 20 minutes. Cause: the whole deck's operating point fails gmin and source stepping at ff -40 C (the detector with its static inputs fails gmin stepping even with only the bias block beside it). ngspice's default transient fallback then took about 230 CPU s a point and dropped every `.ic`, so each point started with VCTRL at 1.89 V and the divided phase 155 cycles off, and its 0.5 us never locked (455 to 547 CPU s a point). Fix: each point first runs an operating point in which sources, not `.ic` lines, hold VCTRL, the divided phase and both edge flip-flops, and that pass converges by source stepping at ff -40 C in about 4 CPU s. It writes every node out (`wrnodev`), and the transient starts from those voltages with `uic`. The pass fails if VPRESET is outside 0.6 to 1.1 V or UP or DN is high.
- From a clean start at zero phase the loop still took over 500 ns to reach the pump's static offset (-116.7 ps at tt, 0.40 V). The offset overshot to -144 ps and came back on the R1 C1 tail. Fix: each point starts from the divided phase at the end of a run that settled from zero phase, read from `benches/spur_presets.txt` by corner, sample and temperature, and each run is 23 reference periods long, so that its end state starts the next run at the same phase of the reference. A point runs on from its end state, at most six runs, while its edge offset moves by more than 1 ps over the 16-cycle window. The judged settle bounds (20 ps, 2 mV) are unchanged. A stale or missing row costs runs, never a figure.
- The judged bounds let an unsettled window through. At ff, 0.40 V, the second run from zero phase had an offset span of 11.3 ps and a VCTRL span of 1.25 mV and gave -56.6 dBc, against -72.7 dBc once settled (spur bench, ff -40 C, schematic). The old 0.5 us windows at tt, 1.30 V (-81.9 against -78.7 dBc) and ss, 0.40 V (-60.2 against -63.3 dBc settled at 1.2 us) were moving in the same way while they passed. Open: the bounds are too loose to guarantee the spur within 1 dB. The bench's own 1 ps rule carries that now.
- After the phase preset the pump buffer's inner node (x) and the pump's pmos mirror gate still settle with a time constant of about 100 ns (0.6 mV and 60 uV over 300 ns at tt, 1.30 V), and the spur at 1.30 V moves from -78.3 to -78.7 dBc with them, while the 0.40 V figure moves under 0.1 dB (scratch copies of the spur deck, tt and ff -40 C, schematic). Presets taken from the end of such a short run were worse starts than those of the 0.5 us runs from zero phase: started from them, the 1.30 V point of tt sample 1 read -75.5 dBc in its first run and -79.2 dBc after four. A second rule that ran a point on until the spur of the window's two halves agreed within 0.2 dB settled every point to that level, moved the worst figure of each run by 0.55 dB at most (tt sample 7 at 0.40 V, -66.11 against -66.66 dBc) and the row's worst not at all (sample 6, -64.36 dBc), but raised the 11 runs from 15.1 to 22.6 CPU minutes at load 10 (spur bench, schematic). Not kept. Open: the figures at 0.85 and 1.30 V, which never set the row, may sit up to about 1.2 dB off their settled values (tt sample 6 at 1.30 V, -77.92 against -79.09 dBc).
- A 40 ps step limit left about 3 ps of numerical jitter on the edge offset, and a 50 ps limit with `trtol=1` or `reltol=1e-4` was slower than 20 ps and still jittered 5 to 7 ps. KLU cut the run by 11 % with the same figures to 0.001 dB, so the bench keeps the 20 ps limit and uses KLU.

- The spur bench's runs carried settling time that no figure used. Each point now settles 9 cycles from its operating point and is judged over the last 5 (93.75 ns), and a point that has not held runs on from its end state in 37.5 ns runs, at most 20, with the hold bounds kept at the old rates a cycle (0.267 ps of offset, 5.33 ps and 0.533 mV over the judged window). The spur figures moved by at most 0.03 dB, except 0.2 dB at ff 1.30 V, where the sampled VCTRL steps by about 0.26 mV once in any window, and every mismatch sample held in one run (spur bench, tt, ss, ff and the eight tt samples, schematic). A hold rule on VCTRL as well kept that ff point running for all its runs and was dropped. The bench took about 40 % less CPU.

## Oscillator, tank buffer and divider

- The oscillator bench took 5.5 to 6.3 CPU minutes a run in CI, against the 2.0 that its six runs can have. Cause: each of the 112 points ran 8.6 ns at 5 ps steps. The first 3 ns waited for the tank to settle from its `.ic` kick, which set the coil current to about 32 mA and started the swing about 15 % above its settled value. The swing settles with a time constant of about 0.8 ns and moves the frequency by about 3 % per volt. The capacitance ramp then took another 2.5 ns after the frequency window. Fix: the tank starts from its balanced operating point with a 20 ps current pulse on the test source, sized from the settled swing and the kick response of the neighbouring points in band and VCTRL, so the swing starts within about 1 % of its settled value and the frequency is read over 6 periods from 0.5 ns. Inside that window VCTRL steps 15 mV up, 30 mV down and back, each level held for a period, so the window's mean VCTRL is the point's own and the charge between the two held levels gives the capacitance. A point now runs 2.5 ns. The bench took 121 CPU s at ss -40 C and at tt -40 C on the osc.sp of the last CI run (machine load about 12), and 116 s a run at tt with the present osc.sp (osc bench, schematic).
- Against the last CI run, on the same osc.sp, the band margins moved by +0.034 and +0.045 points at ss -40 C and by -0.021 and -0.025 points at tt -40 C, the gains by 1.2 % or less, the settled duty by 0.035 points or less, and the start-up margin not at all. The `.ic` start charged the AC-coupled nodes unevenly and read 0.037 % low 5 ns in (band 9, VCTRL 0.85 V, ss -40 C, schematic). Both starts then drift down by a further 0.05 % over 150 ns as the varactor bias settles, so neither is the loop's settled value. The capacitance at VCTRL now comes from a step centred on the point, not from a 30 mV ramp above it, and reads up to 3 % higher (0.866 against 0.843 pF at most, ss -40 C).
- The stress figure at ss -40 C came from the `.ic` kick: its overshoot put 1.793 V on xvar1p (VCTRL to vg1p, band 0, VCTRL 1.30 V). A start from a 10 mV kick grows to the settled swing without overshoot and peaks at 1.685 V on that pair (osc bench, ss -40 C, schematic). The bench now adds one such start at the point of largest swing, so the row still includes a start-up, and ss -40 C reads 1.710 V, the supply.
- The divider bench took 6.5 to 12.2 CPU minutes a run, against 3.0. Cause: at ss -40 C the operating point failed gmin and source stepping, and ngspice's transient fallback took about 310 CPU s and left CKP low and CKN high. The steps of 1/40 of the 4.8 GHz period cost the rest. Fix: nodesets at half the supply on the tank buffer's duty cycle loop let gmin stepping converge in about 2 s, KLU saves about 17 %, and the steps are 1/25 of the 4.8 GHz period. At ss -40 C the figures agree with 1/40 and 1/30 steps (fmax_ghz 4.4, the same failing points, mc_margin_ps 145.4, 145.1 and 144.6), while 1/20 moved the first divider edge by two input periods and is not used. A run now takes about 150 CPU s at ss (divider bench, schematic, load about 11).
- With those changes the first divider edge after the release moved between 22.3 and 24.3 input periods, and the 4.4 GHz ratio 25 window, which ended 1.7 periods after the third edge, held one whole period and failed (fmax_ghz 4.1 at ss -40 C with 1/20 and 1/25 steps). The ratio change run also lost its whole period before the first step. Fix: the ratio 25 window starts 12 input periods after the release, and the ratio change run is judged from the second divider edge (`--skip 1`).
- The prescaler bench read 4.0 GHz at ss -40 C (prescaler_fmax/schematic). Each of its 14 runs started from the operating point and was judged 3 ns later, while the tank buffer's duty cycle loop was still settling. At 4.4 GHz the first periods counted 3.5 and 2.5 input periods with CKP at 55 % high time, and the run ended before three good periods. Fix: one transient steps a phase-continuous sine from 3.5 to 5.6 GHz with MC low for 11 and high for 16 input periods at each frequency, so the buffer has run for 18 ns before the 4.4 GHz point, and each point is judged on the three or more whole output periods after its step. The bench takes 35 to 42 CPU s a run.
- In that bench the prescaler still failed by 3 at 4.4 GHz at ss -40 C (counts 4 2 4) with CKP at 52 %, inside the tank buffer's 48 to 52 %. Cause: the prescaler's own clock buffer stretched the clock's high time to 64 % at ss -40 C (58 % at ss 125 C, 56 % at ff -40 C), because its 3 um input pmos, weak at the cold slow corner, raised CB about 45 ps later than the nmos pulled it down. The first stage of ff1, two pmos in series, then had about 85 ps of low clock to raise X1 and reached only 1.2 to 1.3 V. Attempts, prescaler bench unless named, schematic:
  1. Input pmos 5 um: 4.8 GHz at ss -40 C (clock 46 % high), but 3.5 GHz at ss 125 C (39 %) and 4.6 GHz at ff -40 C.
  2. Input pmos 4, 3.75 and 3.5 um: 4.8, 4.8 and 4.6 GHz at ss -40 C, and 4.6, 4.6 and 4.8 GHz at ss 125 C. With 3.75 um the divider bench at ss 125 C read 3.7 GHz (clock 48 %), so the ratio alone cannot hold both temperature ends.
  3. Both input devices doubled (pmos 6 um, nmos 3 um), the same ratio with faster CB edges: the clock is 55 to 56 % high at ss -40 C and 53 to 54 % at ss 125 C, and the bench reads 5.2 and 4.8 GHz there, but at tt -40 C the clock is 49 to 50 % high and the prescaler miscounts at 4.0 GHz (counts 1 2 2 2 and 4 2 4) while it passes from 4.4 to 5.6 GHz, so fmax_ghz reads 3.5. The divider bench read 4.4 GHz at ss -40 C and 4.6 GHz at ss 125 C.
  4. Kept: pmos 5 um in two fingers and nmos 3 um, fast CB edges with the pmos a little weaker. The clock is 52 to 55 % high at tt -40 C, 56 to 61 % at ss -40 C, 53 to 58 % at ss 125 C and 53 to 57 % at ff -40 C over the sweep, and the prescaler bench reads 4.8 GHz at ss -40 C, 5.2 GHz at ss 125 C and 5.6 GHz at tt and ff at both temperature ends. The divider bench reads 4.4 GHz at ss -40 C and 4.7 GHz at ss 125 C, as before, with mc_margin_ps 158.8 and 160.6.
  The prescaler counts correctly only while its clock is between about 51 and 59 % high, and that window moves with the corner. A clock buffer whose duty does not depend on the pmos to nmos strength would widen it.
- Open: the divider at ss -40 C still miscounts from 4.5 GHz (22 26 26 at ratio 26, 21 21 at ratio 25, then 17 and 18 in every period at 4.6 GHz, divider bench, schematic) while the prescaler alone divides correctly to 4.8 GHz there, which points at the counters or the MC path, not yet confirmed by a run. divider_fmax_cold holds at 4.4 GHz against the plan's 4.6 GHz.
- The divider's miscounts from 4.5 GHz at ss -40 C (the open note above) come from the P counter. The divider bench deck was run with the counter and MC nodes saved (ss -40 C, schematic). The prescaler output is high for about one input period plus 65 ps (286 of 444 ps at 4.5 GHz, 282 of 435 ps at 4.6 GHz), so the counters' clock is low for only 151 to 155 ps there. A counter bit's first stage raises X through three PMOS in series, and only while the clock is low. In the period after a reload, the bits loaded with 0 (bits 0 and 1 of p = 12) also wait for LD to fall, and LD fell about 230 ps after the clock edge, two inverters behind the reload flip-flop. X of those bits reached 1.07 and 1.20 V by the next edge at 4.5 GHz, and 0.97 and 1.10 V at 4.6 GHz, so the count went from 12 to 9 at 4.5 GHz, and from 12 to 9 to 6 at 4.6 GHz, which lost 4 or 8 input periods (21 and 22, then 17 and 18). MC rose and fell in the right prescaler cycles, and the prescaler divided by 3 in them. Attempts (schematic):
  1. The prescaler's output buffer skewed to shorten the high time (first stages 2/2.5 and 9/3 um PMOS/NMOS, last NMOS 12 um), run in a deck of the prescaler and counters alone with an ideal 4.6 GHz clock at ss -40 C: the clock's low phase grew from 155 to 245 ps, but OUT rose about 60 ps later, MC missed its prescaler edge (24 at ratio 25), and the step after the reload still failed because LD now fell after the clock did. A stronger skew (1.5/3, 10/2 and 16/14 um) stopped the count. Not kept.
  2. LD from the output stage of the reload flip-flop (6 um PMOS, two 4 um NMOS in series) and LB one inverter behind it: the divider bench reads fmax_ghz 4.6 at ss -40 C and 4.7 at ss 125 C, with mc_margin_ps 157.51 and 159.39. At 4.7 GHz and ss -40 C the step from 4 to 3 and the load step still left X at 0.5 to 1.3 V at the edge.
  3. Kept: as 2, with each bit's PMOS stack at 3 um instead of 2 um. LD now falls through half the supply about 75 ps after the clock edge, and X of the bits loaded with 0 reaches 1.68 and 1.72 V by the next edge at 4.6 GHz (ss -40 C). The divider bench reads fmax_ghz 4.7 at ss -40 C and ss 125 C (mc_margin_ps 153.12 and 156.61) and 4.8, the top of its sweep, at tt and ff at both temperature ends (mc_margin_ps 212.2 and 201.42 at tt -40 C and 125 C, 258.91 and 240.13 at ff -40 C and 125 C), with ratio_change_ok 1 and no failed point below 4.8 GHz in any of these runs. tt 27 C also reads 4.8 GHz (mc_margin_ps 206.61). A run takes 1.8 to 2.4 CPU minutes. The prescaler was not changed, so its own bench was not rerun.
  At 4.8 GHz the divider still miscounts at ss (33 at ratio 26 at -40 C, 21 and 27 at 125 C), where the prescaler alone divides correctly to 4.8 and 5.2 GHz. The clock's short low phase remains the counters' limit. A shorter high time at the prescaler output would widen it, but only if the rising edge of OUT, which launches MC, does not move later.
- The prescaler bench read fmax_ghz 3.5 at tt -40 C after the counters' bit PMOS stacks were widened to 3 um (counts 2 2 1 2 at 4.0 GHz with MC low, every step from 4.4 to 5.6 GHz passing, schematic). The bench's deck was rerun to 15 ns with the prescaler's nodes saved (tt -40 C, schematic). The prescaler divides correctly there. At 4.0 GHz every output period lasts 499.3 to 499.7 ps, X1 and X2 are at 0.02 V or less or at 2.0 V or more (with the clock's feedthrough) at each rising edge of C, and Y1 and Y2 stay above 1.9 V. The wrong count comes from the measurement. The delay from the input's rising zero crossing to the rising edge of OUT is 250 ps there, one input period at 4.0 GHz, and OUT rose 1.65, 0.93 and 0.27 ps after an input edge and then 0.02 and 0.56 ps before the next, because the delay drifts by about 0.7 ps an output period. The count takes the input edges after one OUT edge up to and including the next, so the period in which OUT's edge passes an input edge reads 1. The same waveforms read with an output threshold of 0.6 or 1.2 V instead of 0.9 V give counts 2 2 2 and 2 2 2 2 at 4.0 GHz and fmax_ghz 5.6. The counters' larger clock load most likely moved that delay onto a whole input period, since the committed prescaler read 5.6 GHz there with the previous counters.
- The prescaler bench's count was ambiguous wherever the delay from the input to OUT came within a few picoseconds of a whole number of input periods at a swept frequency. At ff 125 C the 4.4 GHz step passed with OUT's edges only 2.4 to 3.4 ps from an input edge, and at ff -40 C the 4.8 and 5.2 GHz steps with 8 to 13 ps (prescaler bench, schematic). Moving the prescaler's delay off 250 ps would only have moved the coincidence to another frequency or corner. Fix: `golvane-measure divider` still counts the input edges between two output edges, but first moves every output edge of a run or window by one common fraction of an input cycle, so that the edges sit halfway between input edges on average. A first version that took each output period's length in input cycles read a period of 26 as 0 at 4.5 GHz at ss 125 C in the clean-clone CI run of commit 6c75dfd, where the divider's delay moved by over a quarter cycle within one period after a frequency step, and divider_fmax fell from 4.7 to 4.4 GHz there. With the common shift the prescaler bench reads 5.6 GHz at tt -40 C and ff 125 C, and the divider bench reads 4.7 GHz at ss 125 C and ss -40 C and 4.8 GHz at tt, with the same mc_margin_ps as before (schematic). The rule's tests in `make test` hold edges within 1 ps of input edges on either side, a period one cycle short or long in both orders, a delay that moves by a quarter cycle, and periods past the input record.

## Output gate

- The gate bench started the bias with 230 ns of transient. At ss -40 C the bias block's CTAT current loop takes about 650 ns to settle (its gate node falls from 1.28 V at 40 ns to 0.49 V), so IB_OSC was still low when the oscillator was enabled and the tank did not start, although IB_BUF was already steady and passed the bench's check. The sequencer waits 1 us for the bias. Fix: the bench starts the bias at its operating point, enables the oscillator at 10 ns, releases CLEAR at 110 ns and starts the sweep at 130 ns, and the run is 252 ns instead of 490 ns. With the old output gate at ss 125 C the shortest pulse moved from 38.49 to 38.83 %, the frequency from 4.1041 to 4.1029 GHz and the CKN duty from 50.01 to 50.07 % to 50.02 to 50.08 %, and at tt from 46.0 to 46.04 % (gate bench, schematic). A step limit of 5 ps instead of 4 ps then moved the shortest pulse by 0.03 % at ss 125 C and 0.02 % at tt (43.127 against 43.094 % and 48.181 against 48.198 %, final gate).
- With the bias settled, the tail gate at ss -40 C still reached only 0.81 V 90 ns after the enable and 0.99 V after 1 us, against IB at 1.01 V (bias and oscillator, schematic). Cause: near 1 V both devices of the tail's pass gate lose their overdrive to body effect at 1.71 V and -40 C. A pmos of 8 or 16 um instead of 2 um changed nothing. Fix: no pass gate, the tail shares the diode's gate and the enable grounds IB through a 4 um nmos (16 mV while disabled). IB is at 0.99 V 35 ns after the enable, the tank starts in the gate bench at ss -40 C (4.162 GHz) and CKN holds 49.55 to 49.59 % over the sweep there.
- The last pulse before a disable was cut to 32.7 % at ss 125 C (outgate sweep with a CKN-like clock, schematic) and to 38.5 % in the gate bench. Cause: the latch's 3 um pmos stack had to raise l1 against the 14 um input of the enable inverter, and the l = 4 keeper inverter put about 30 fF of gate on the enable, so the enable fell halfway in one low phase of ckg and the rest in the next. Fix: the gating NAND is small (3 um stack, 4 um enable input) and sits after the two clock stages, with the output taper behind it; the latch drives it through a 1.5/3 um inverter, and the keeper has minimum-length inputs with a long device in series on each side.
- At ss -40 C a disable then still cut the last pulse to 19.3 % at two of the 24 phases. Cause: the second flip-flop's dynamic output fell only to 0.6 V in one high phase and held there for a period, and the latch passed the slow level on. Fix: the second flip-flop holds the inverted enable, is set by CLEAR, and drives the latch through an inverter that restores the level, with its output stack at 2.5 um. Every one of the 24 phases then gives 45 % or more for the last pulse there (outgate sweep, schematic).
- Open: the first pulse after an enable is shorter than the steady pulses at ss, by 10 to 12 % of a period at ss 125 C and ss -40 C and 3 % at tt. The taper's five stages have edges of 60 to 80 ps in a 122 ps half period there, so the first pulse, which enters a chain at rest, is narrowed at each stage (2 to 8 ps a stage). The taper also stretches CLK_OUT's high time by 4 % (tt) to 10 % (ss -40 C) with the tank buffer's CKN, so the first high pulse and the steady low pulse cannot both reach 45 % at ss. Attempts (outgate sweep driven by CKN recorded from the gate bench at that corner, schematic):
  1. A 5/8 um NAND with three stages behind it (5/15, 10/30, 20/46): less narrowing, but the larger enable input left the enable rising as ckg rose, first pulse 25.8 % at ss 125 C.
  2. The five-stage taper with 4/10.7, 12/33 and 22/55 in place of 3/8, 8/22 and 16/40: ss -40 C first pulse 46.5 % and low pulse 44.1 %, but ss 125 C 44.3 and 41.3 %.
  3. The last stage's pmos at 35, 37, 40 and 48 um: the first and low pulses trade about one for one, their sum stays near 86 to 89 % at ss 125 C. Kept: 16/37.
- The first pulse after an enable, continued. The attempts below were run in the gate bench's deck at ss 125 C and ss -40 C (schematic), with the shortest pulse given first at 125 C:
  4. The gating NAND moved two clock stages later (c3 and c4 after ckg), the enable following it through two inverters, and the NAND (6 um stack, 8 um clock pmos) driving a three-stage taper of 5/13, 9/24 and 16/37. Four stages instead of six now start from rest, and the first pulse falls short of the steady high pulse by 4 to 6 % of a period instead of 10 to 12 %. Shortest pulse 43.2 and 46.6 %: CLK_OUT's steady high time was 47.7 % at 125 C and 52.7 % at -40 C.
  5. The pmos of c3, the NAND and b2 wider by a quarter: 21.6 %. The nmos of c4, b1 and the last stage narrower by a fifth: 25.6 %. At ss each stage passes on about 1.5 times the duty error at its input, so these changes moved CLK_OUT's high time by about 25 % of a period.
  6. c3 at 2.4/6.4: the steady high times came within 0.5 % of each other at the two temperature ends, and the shortest pulse was 44.5 %, but 23.0 % at -40 C, where one disable cut the last pulse. ckg, loaded by c3, left the latch's pmos stack too short a window, so that l1 rose over three low phases and the enable fell after c4 rose.
  7. The NAND's clock from its own inverter on ckb (ckc, 1.5/4), with ckg at 1/2.5 for the latch alone: 43.6 and 45.2 %, the high times again 5.8 % apart.
  8. ckc at 1/2.7, matched in fanout to ckb as c3 is to c4: 46.9 and 46.2 %.
  9. Attempt 8 with a 4.5 um latch pmos stack: 20.5 %, because l1 fell too slowly on one enable. With a 3 um nmos stack and a 1.5/3.75 sync2n as well: 46.1 and 43.3 %.
  10. The latch on c3 and c4, the flip-flops on an inverter of c3, and the NAND's enable straight from the latch: 27.7 %, the enable rising before c4 had fallen. With the latch's nmos stack on an inverter of c4 instead: 34.7 and 13.5 %.
  11. Attempt 8 with a 0.8/4 and 3/7.5 enable buffer: 39.9 %, one enable rising 4 ps after c4 rose.
  12. Kept: attempt 8 with the latch's output inverter at 2/2.5, whose low threshold drops the enable earlier while l1 rises slowly at ss -40 C. Gate bench (schematic, all rows met): ss 125 C 46.89 %, ss -40 C 46.21 %, tt 27 C 49.33 %, tt -40 C 48.68 %, tt 125 C 49.15 %, ff -40 C 49.82 % and ff 125 C 49.42 %, no extra edge, CKN duty 49.15 to 50.36 %. The first pulse is now 5.1 % of a period shorter than the steady high pulse at ss 125 C and 5.7 % at ss -40 C, and the steady high time is 52.6 and 53.6 % there. Over the sweep the rising enable reaches the NAND at least 20 ps inside c4's low phase at ss, ff, tt -40 C and tt 125 C, and the falling enable at least 11 ps inside it, except one disable at ss -40 C that falls 6 ps after c4 rises (the gate bench's deck with the gate's nodes saved, schematic; tt 27 C not read). The NAND's 1 um enable pmos then holds its output low to the end of the phase, and CLK_OUT's last pulse there is unaffected.
- The gate with attempt 12 takes 7.14 mW at tt in the gate bench against 6.91 mW before, and 7.45 against 7.23 mW in the outgate bench, because c3 and c4 are larger than the stages they replace. Its idle power in the gate bench rises from 0.91 to 1.56 mW at tt, since c3 and c4 keep running while the gate is closed (schematic). The outgate bench's own sharp CK still gives a shortest pulse of 34.7 % at ss 125 C (34.8 % before): its steady high time of CLK_OUT is 65 %, against 53 % behind the tank buffer's CKN, which shows how strongly the chain's duty at ss depends on the shape of CK's edges. That bench holds no row.
- Open: at the crossing ss_low_passives (ss devices, 1.71 V, 125 C, low resistors and capacitors) the gate with attempt 12 gives a shortest pulse of 43.28 % (gate bench, schematic), and the short pulse is the first high pulse after an enable. The steady high time there is 49.3 %, against 52.6 % at ss 125 C. In most openings the first pulse is 4.3 % of a period shorter than the steady pulses (45.0 to 45.5 %), but in the first three openings of the sweep it is 43.28 to 44.81 %. In those openings en2 crosses mid-swing 11 ps before, 7 ps after and 57 ps before c4 rises, against 22 to 28 ps before it in every other opening. The flip-flops' nodes were not saved, but the likely cause is the first flip-flop resolving late when OUT_EN changes near its sampling edge, which attempt 16 supports. The same deck with the gate's nodes saved, whose time steps differ, gave 34.58 % in the second opening (ss_low_passives, schematic), so the figure in those phases hangs on a few picoseconds. In the third opening of that deck the first low pulse of the NAND's output is 124.1 ps against 124.5 ps steady, and the first pulse is cut to 123.9 ps at b1 (127.1 steady), 118.9 ps at b2 (124.8) and 110.4 ps at CLK_OUT (120.3), so the taper's stages started from rest cost about 10 ps. Attempts (gate bench at the crossings ss_low_passives 125 C and ss_cold -40 C, schematic):
  13. en1 at 1.5/3.75 and en2 at 4/8: 40.21 % at ss_low_passives, the larger load on the enable making it later still.
  14. The NAND's enable nmos at 9 um, its clock nmos kept at 6 um: 45.54 % at ss_low_passives, where the steady high time rose from 49.3 to 53.8 %, but 42.88 % at ss_cold, where the low pulse is the shorter.
  15. The enable nmos at 7 um: 44.47 % (high pulse) at ss_low_passives and 44.80 % (low pulse) at ss_cold. The shortest high pulse at ss_low_passives and the shortest low pulse at ss_cold add up to 89.5 % at 6 um, 89.3 % at 7 um and 88.4 % at 9 um, so no width of this device meets both crossings.
  16. A third flip-flop on ckd, set by CLEAR like the second, with its restoring inverter between sync2n and the latch, enable nmos at 6 um: 45.46 % at ss_low_passives, with every first pulse at 45.46 to 46.21 %, which points to the late enables as the cause of the three worst openings. At ss_cold the first opening's output started 2.02 ns after the opening instead of 1.30 ns, more than 8 clock periods, and the bench's measurement failed. The added latency also moved the output into the idle power window (5.41 mW idle at ss_low_passives).
  17. Attempt 16 with a 6.5 um enable nmos: 46.28 % at ss_low_passives (low pulse 49.05 %). ss_cold was not run, since attempt 16 already fails there by its latency.
  18. Attempt 16 with the output stacks of both set flip-flops at 4 um: at ss_cold the first output still started 2.02 ns after the opening, with a 6 or a 6.5 um enable nmos, and the measurement failed as in attempt 16. At ss_low_passives two openings gave first pulses of 20.91 and 30.05 %.
- Attempts 13 to 18 were not run at tt, ss or ff, or at the crossings ff_hot_low and ff_high_passives. The gate stays as in attempt 12. A fix needs the enable to reach the NAND at a fixed phase when the first flip-flop resolves late, without a further period of latency at ss -40 C, and a steady high time at ss_low_passives that is nearer to the one at ss_cold.
- An OUT_EN edge 5 ps off the gate bench's 10 ps grid gave a first pulse of 35.6 % at ss 125 C (DR-40): the TSPC retiming stages do not regenerate, so an enable near the sampling edge reached the NAND after the clock rose, and the grid missed that phase. Fix: the bench finds, for an enable and a disable, the OUT_EN phase at which the first flip-flop resolves latest by bisection to 0.1 ps, inside its one transient (the sweep gives the first bracket, and each step is an enable and a disable predicted from the six CKN edges before it), and the retiming flip-flops are static master-slave ones whose latches are cross-coupled pairs, with an inverter feeding the slave so the master's loop stays lightly loaded (commit d2f611c). The bisected phases then give 45.66 to 50.17 % at every corner and both temperature ends, and the crossing ss_low_passives meets every gate row (45.60 %, 43.28 % before). Attempts on the way (schematic):
  1. A StrongARM sense-amplifier flip-flop with a NAND set-reset latch: at the bisected phase the sense amplifier resolved only as its clock fell, the precharge left the latch half set (sync1 at 1.2 V, decaying over 150 ps), the second flip-flop resolved a period late, and one step gave a first pulse of 37.2 % (tt). It regenerates only while its clock is high, and the NAND latch reads the common-mode dip of both outputs as a set.
  2. Bisection steps predicted on ckd missed by 2.3 ps, because ckd's delay behind CKN moves by about 2 ps with the gate's state. Fix: predicted on CKN, with every step after the same history.
  3. The slave fed straight from the master's loop node: at ss 125 C the slave pulled the master back and the gate barely opened. Fix: a separate inverter feeds the slave, with larger input gates.
- The master-slave chain is about two periods slower than the TSPC one at ss -40 C, so the output follows a disable by up to 8.0 periods, past the 8 periods that `golvane-measure pulses` allows, and gate_edges_temps reads 10 there (0 with the TSPC gate). At tt -40 C one swept enable gives a first pulse of 44.50 % (48.68 % with the TSPC gate), although the bisected phase gives 45.66 %. Attempts (gate bench unless named, schematic), none kept:
  1. Slave from the master's input node, Q through one inverter, clear through a NOR: the master's input node reached only 1.08 V by the edge at ss -40 C and caught a period late; with a 2/3 um input gate the enable followed within 1.40 ns but a disable took 1.73 ns, with a 30 % pulse.
  2. Slave clocked inverter from the master, keeper fed from Q through a NOR (outgate bench, ss -40 C): first edge 11.96 ns against 11.72 ns, the slave node pulled back as CK fell because Q had not followed.
  3. Clocked-inverter master and slave, the slave from the master's input node, the second flip-flop buffered by two inverters: every row met at ss -40 C (46.56 %, latency 6.94 periods), but tt 27 C read 44.49 % and tt -40 C 12.38 %, because the second flip-flop's output then lands inside the gate latch's open phase at tt. The latch's data must settle before the latch opens at every corner.
  4. The second slave clocked on ckg and ckb: l1 rose late on disables at ss and the enable glitched. A 4.5 um latch pmos stack cleaned the disables but cut the first pulse after an enable to 30 % at ss -40 C.
  5. The second flip-flop on its own clock inverter from ckb: the extra 7 um on ckb collapsed the NAND clock chain's swing at ss -40 C (c4 between 1.0 and 1.85 V).
  6. Clocked-inverter latches into cross-coupled pairs, the slave from the master's input node, CLEAR on every master and slave node, the second slave driving the latch directly: both regressions gone (ss -40 C latency 6.84 periods, 0 extra edges; tt -40 C 48.63 %), but ss 125 C reads 39.51 % on one swept disable, and the crossing ss_low_passives stops at 27 and 125 C with no split of the swept edges. The second master reaches only 1.3 to 1.5 V before CK rises at ss 125 C, driving 6 um of slave gates, and the unbuffered slave pulls the latch's data only to 0.2 to 0.4 V.
  7. As 6 with a stronger second master and slave (outgate bench, ss only): en2 still fell within 3 ps of c4 rising at ss 125 C. At ss the path from the latch through l1, enable, en1 and en2 takes about as long as from ckg falling to c4 rising (about 205 ps), so the latch-to-NAND path must also be faster, or c4 later.
- The gate bench now starts the oscillator at 5 ns, releases CLEAR at 80 ns and sweeps from 100 ns, which pays for the bisection: one tt run takes 79.9 CPU seconds against 77.3 before (concurrent pair, schematic). The gate takes 7.30 mW at tt in the gate bench against 7.14 mW with the TSPC flip-flops.

- The gate bench now enables the oscillator and buffers at 1 ns, kicks the tank once 20 ns later, releases CLEAR at 69 ns and sweeps from 81 ns, and the bisection's enables follow a disable by nine periods; the run ends at 205 to 211 ns instead of 226 to 229 ns (gate bench, every corner and temperature end, schematic). Starting the oscillator enabled at the operating point left its period drifting for over 150 ns. Five-period openings let the disable arrive before the output had started at ss -40 C, and were not kept.
- The gate power was read over a window fixed to OUT_EN that took in part of the output stopping at the fast corners. Read over four periods of the fifth opening's own output, it is 7.34 mW at tt and 8.11 mW at ff -40 C (5.84 mW before), against the 7 mW budget.
- Open: the shortest swept pulse depends on which phases the sweep and the bisection land on. With the sweep moved 60 ps later and nothing else changed, a swept enable at tt -40 C gave a 31.75 % first pulse, where the committed sweep gives 45.50 % and the bisected worst phase 45.49 % (gate bench, tt -40 C, schematic). So the latest-resolving phase that the bisection finds does not bound the pulse there, and gate_pulse_temps is met at the committed sweep only.

- The gate bench ran one band (code 3 at VCTRL 0.85 V, 4.10 to 4.16 GHz) and never the ratio-25 lock frequency. Run at both lock points (`benches/gate.sh`, commit 624893d), the gate above cut the first pulse to 13.60 % at tt 4.000 GHz, 40.31 % at tt -40 C 4.156 GHz and 6.46 % at ss -40 C 3.997 GHz, with 4 extra edges at ss -40 C 4.156 GHz and a bisected disable of 38.01 % there (gate bench, every corner and temperature end, schematic). Cause: the enable reached the NAND a fixed time after the flip-flops' clock edge, not at a fixed phase of CK. At 4.00 GHz sync2 changed late in the latch's open phase, and the latch passed it on through l1, enable, en1 and en2 (about 200 ps at tt) into c4's high phase. The latch bounds nothing while its data moves during its open phase. Fix: no latch. Three TSPC flip-flops on one edge of their own clock ckf, which rises about one and a half stages before c4 falls, and a NOR with CLEAR drive the NAND's enable, so each enable edge is launched by a clock edge, and each flip-flop has a whole period to pass its input on. The gate's open and closed points above refer to the master-slave gate. Attempts on the way (the gate bench's deck at both lock points, stopped after the sweep, with the gate's nodes saved, schematic):
  1. The latch clocked by c4 and c3, as the NAND is, driving the NAND through one inverter: from the latch opening to a falling enable took 134 to 150 ps at tt, past the half period. 33.99 % at tt 4.16 GHz, 20.14 % at ss -40 C 4.00 GHz.
  2. Three master-slave flip-flops on ckb, the third driving the NAND: clock to output 140 to 230 ps at tt and over 400 ps at ss 125 C and ss -40 C, where nothing passed in a period and the output never started. 43.37 % at tt 4.00 GHz.
  3. TSPC flip-flops on an inverter of ckc: the 18 um of flip-flop clocks on ckc moved the NAND clock chain's duty, and the enable came late at ss. 34.82 % at ss -40 C.
  4. TSPC flip-flops on ckb with an inverter before the NOR: the enable's two edges lay 50 to 70 ps apart, and a disable landed 1.5 ps before c4 fell at tt. 42.17 % at ss -40 C.
  5. The kept structure with the last flip-flop like the others: 44.72 % at ss -40 C 4.16 GHz. The first pulse after an opening was 6 % of a period shorter than the steady high pulse there, its rising edge 10 ps late through the NAND and the taper started from rest. A 3/10 um NOR: 45.04 %, with a disable 19 ps into c4's high phase. A 9/11 um NAND with a lighter b1 and b2: 41.77 %. c4's pmos at 10 um: CLK_OUT's high time moved by 7 to 9 % of a period at ss, 38.92 %.
  6. Kept: the last flip-flop with a 2.2 um evaluation stack and a 3 um output pmos, and c4's pmos at 8.2 um. Over the sweep both enable edges reach the NAND 23 to 54 ps after c4 falls and 45 ps or more before it rises, at every corner and temperature end at both lock points. Gate bench (every row met, schematic): shortest pulse 49.30 % at tt, 48.49 % at tt -40 C, 47.99 % at tt 125 C, 45.55 % at ss 125 C, 45.09 % at ss -40 C, 49.48 % at ff -40 C and 49.42 % at ff 125 C, no extra edge, CKN duty 49.16 to 50.38 %, and the output follows OUT_EN within 4.0 to 4.8 periods. The sweep moved 60 ps later at tt -40 C gives 48.83 and 48.46 %, as the committed sweep does (sweep only, schematic). The gate takes 7.29 and 7.57 mW at tt at 4.00 and 4.16 GHz against 7.10 and 7.41 mW before, and 2.0 mW against 1.7 mW while closed.

## Loop bench

- The charge step at the first detector event after the pump's release is charge sharing at the pump's sink, not an event of the HOLD release (loop bench, tt, ratio 25, a 48 ns run saving the pump's nodes, schematic). HOLD and PRESET fall at 28.0 ns and VCTRL stays between 0.83 and 0.89 V until the first REF edge at 33.0 ns. When UP closes the VCTRL sink switch, VCTRL falls from 0.89 to 0.53 V within 0.1 ns, which is what 1.16 pF at 0.89 V shared with about 1 pF at the sink's drain (0.11 V) gives, and the 500 uA then carries it to 0.15 V. The sink's drain is that low because DUMMY sits at 0.08 to 0.2 V from the first nanosecond on instead of at VCTRL (0.18 V at 45 ns). The cause is the bench's start. At the operating point the idle detector holds DN high, so the source feeds VCTRL and the sink feeds DUMMY, which the pump buffer can pull up by only about 65 uA, and DUMMY settles at 0.013 V. From there, with both DUMMY switches on, the sink in triode kicks the 30 pF mirror gate up and DUMMY takes 100 to 300 ns to return to VCTRL (pump, buffer and bias alone, tt, from DUMMY at 0.01 V). Open: holding DUMMY at the start voltage in the operating-point pass, as VCTRL is held, should remove the step. The same step drives VCTRL to 0.06 V in the ff settling run, where the loop slips cycles for about 180 cycles.
- The oscillator fit read band 1 at 4.47 to 4.32 GHz at ff -40 C against 4.22 to 4.10 GHz from the oscillator bench. Its operating point came from a 30 ns transient fallback, which left the varactor gates (biased through about 0.3 Mohm) away from their bias. Fix: the fit runs in two passes like the other decks, with the tank shunted in the first. It now reads 4.22 to 4.11 GHz (loop bench, ff -40 C, ratio 26). The first pass still falls back to its 400 ns transient at ff and costs 205 CPU s.
- The transistor run at ss read one DIV period as 26 tank periods for ratio 25 while CLK_OUT gave 250 edges in ten periods. The fitted divider delay is 2.01 tank periods there, so the latest tank edge before a DIV edge moved from 0.998 to 0.030 periods before it, and counting between the DIV edges themselves picked up an extra edge. Fix: each period is counted between points half a tank period after the clocking tank edges, found through the fitted delay. The same data then read 25 ten times and 26 ten times.
- The transistor runs at ss and ff started with DIV 0.85 to 1.81 ns after REF instead of 0.5 ns, and at ss ratio 26 the large first correction slipped a cycle. Fix: the first REF edge at each of those corners is placed from the first DIV edge of the earlier transistor runs. At ss the runs now start at 514 and 477 ps and give the right count, clock and sign. At ff they start at 854 and 798 ps, because the placement there came from a run in bands 10 and 2.
- The ss settling run still does not settle. Over its last 32 cycles the sampled VCTRL wanders by 5.0 and 5.2 mV against 2 mV, with the offset moving by 3 ps from cycle to cycle (loop bench, ss 125 C, 200 cycles). The offset holds at -85 to -89 ps, so a shorter window is not the cause.
- The whole tt loop now ends each ratio just after the lock rule holds (127 and 115 cycles after the release, against 144) and takes 58.5 CPU minutes against 83.6, with the same figures to within 0.8 ps and 0.4 mV. Device bypass in the transient pass gained only 15 % and moved DIV by 9 ps before the release and the offsets by up to 60 ps in the first eight cycles, so it stays off. The 45-minute budget needs a shorter tail, which the start above is expected to give.
- Fix for the charge step at the first detector event: the operating-point pass now holds DUMMY at the run's start voltage through a second source, as it holds VCTRL. The step came from the bench's start and not from the product. The product's sequencer keeps HOLD set through the band search (about 2.3 us), HOLD steers both pump currents into DUMMY, and the buffer holds DUMMY at VCTRL there, so DUMMY is at VCTRL when HOLD falls. With the fix VCTRL falls no lower than 0.638 V in the first 17 ns after the release, against 0.15 V before (loop bench, tt, ratio 25, schematic). The whole tt loop then took 38.7 CPU minutes for 127 and 115 cycles against 58.5, and the lock rule first held at REF edges 113 and 115.
- In that run DIV started 309 and 964 ps after REF for ratios 25 and 26 instead of 0.5 ns, so ratio 26 took the larger step and swung to -311 ps. Fix: the tt REF edges are placed from the first DIV edges of that run, as at ss and ff. Both ratios now start 505 ps late, and the lock rule first holds at REF edges 100 and 96 (whole form, tt, 127 and 115 cycles, 38.4 CPU minutes, power 24.97 mW, schematic). The run lengths are now 103 and 99 cycles, which end six edges later. Those lengths were set from that run and have not been run on their own, which should take about 32 CPU minutes.
- The wander of the ss settling run was numerical. With a 50 ps largest step the detector's pulses moved by a few ps from cycle to cycle, and the offset jumped by 5 ps, with a 3 mV jump of the sampled VCTRL, one cycle in three or four. Attempts, each the settling run at ss 125 C from VCTRL 1.3 V, 200 cycles (schematic):
  1. 50 ps step, with the fit deck's two-pass start: VCTRL span 4.72 and 3.79 mV against 2 mV, offset span 6.5 and 4.8 ps. Not settled.
  2. 10 ps step, ratio 25 alone: VCTRL span 0.24 mV, offset span 1.5 ps, settled from REF edge 168, 338 CPU s against 137.
  3. 10 ps step with DUMMY held at the start: VCTRL span 0.13 and 0.12 mV, offset drift -0.77 and -0.79 ps, settled from REF edge 147 at both ratios. The drift rule is the last to hold. The transistor runs then gave 25 and 26 tank periods in every DIV period, 250 and 260 CLK_OUT edges in ten periods, and the right correction at ratio 25, but at ratio 26 DIV started only 82 ps late and the sampled VCTRL rose by 6.8 mV while DIV drew 10 ps closer, which the sign check reads as a wrong correction. The first DIV edges had moved to 26.93 and 27.60 ns with the new start (they were 27.06 and 28.02 ns).
  4. As 3, with the ss REF edges placed from those first DIV edges and the settling run cut to 160 cycles: VCTRL span 0.47 and 0.46 mV, offset drift -2.98 and -2.97 ps, settled. The transistor runs gave the right count, clock and sign at both ratios, so locked = 1 (loop bench, ss 125 C, 18.9 CPU minutes on one core).
  Fix: the step of the settling run is 10 ps, the ss REF edges are placed from the first DIV edges of attempt 3, and the ss settling run lasts 160 cycles, 13 edges past the point where the lock rule first holds. The other ss configurations keep 200 cycles, since they have not been run.
- The first DIV edge of the transistor run is not where its placement puts it. In attempt 4 above DIV started 1.0 ns late at ratio 25, although REF had been moved 126 ps earlier from attempt 3, where it started 374 ps late. The divider's release lands near a prescaler edge, so the first DIV edge can move by a whole prescaler period (0.5 ns) with a few ps of tank phase. The transistor run still showed the right count and correction. Open: the start error of the transistor run lies between about 0 and 1 ns, not at 0.5 ns.
- Open: the sampled VCTRL of the transistor run carries a ripple of about 27 mV at twice the tank frequency through the varactors at ratio 26 (band 1, ss 125 C), and the ripple's phase at the sample follows the offset. The sign check compares two such samples, and at ratio 26 it read -1.3 mV for a 0.5 ns late start in attempt 4 and +6.8 mV for an 82 ps late start in attempt 3.
- Open: the ff settling run still slips cycles with DUMMY held at the start. VCTRL falls from 0.90 to 0.06 V within about 100 cycles, and over the last 32 of 240 cycles the offset still moves by 424 and 247 ps (settling run, ff -40 C, 10 ps step, schematic). A 200 ns rerun of ratio 25 that saves the pump's nodes shows how. The first UP pulses push DUMMY up to 56 mV above VCTRL. DUMMY then falls at about 21 mV/ns between detector events while VCTRL stays between 0.83 and 0.87 V, and it is 0.13 V below VCTRL at the next REF edge (cycle 12). The sink's drain follows DUMMY down, so each UP pulse shares VCTRL's charge with it, and from cycle 13 on this outweighs the correction. The cause lies in the pump and its buffer at ff -40 C, not in the bench's start. Either the buffer's fixed pull-up of about 60 uA loses to a sink stronger than the source there, or the positive excursion leaves the buffer saturated. The run did not save the buffer's own nodes, so the two have not been told apart.
- The whole transistor loop at ff (loop bench, LOOP_FORM=whole, ff -40 C, 176 cycles, DUMMY held at the start, 76.1 CPU minutes, schematic) shows the same fault, so it is not a product of the settling run's behavioural divider. Both ratios start 0.5 ns late as placed, the sampled VCTRL falls to 0.34 V by cycle 24 and to about 0.07 V by cycle 72, and the loop slips cycles for the whole run. Over the last 32 cycles the offset still moves by 1755 and 1462 ps and VCTRL spans 0.69 to 1.42 V, and CLK_OUT gives 793 edges against 800 (ratio 25), so the bench stops at its power measurement and prints no power.
- Open: DUMMY falls behind VCTRL at ff because the pump buffer cannot carry the pump current in large-signal cases, not because the sink outweighs the source. At 0.85 V the sink exceeds the source by 3.8 uA (pump bench, ff -40 C, schematic), well inside the buffer's pull-up of about 67 uA. A scratch deck of bias, pump, buffer, filter and detector with 0.6 pF for the varactors was driven open loop by the REF and DIV edges recorded in the whole ff loop at ratio 25, and by ten 0.8 ns DN pulses (schematic). It shows two limits, as strong at tt 27 C as at ff -40 C. In a DN-only interval the sink is steered to DUMMY alone against the fixed pull-up, so DUMMY and the sink's drain fall by 0.65 to 0.73 V within 0.75 ns (0.52 to 0.58 V at tt), and at the next UP edge that drain takes its charge from VCTRL. The ten DN pulses raise C1 by 98 mV, against 137 mV with an ideal follower in place of the buffer (79 against 95 mV at tt). After about 0.8 ns of UP alone, VCTRL dips by about 0.3 V through R1 and C2 and recovers at 40 to 90 mV/ns. The dip takes the buffer's input below 0.65 V and drives the pmos pair hard over, its drain g2 rises to between 0.47 and 1.58 V, and the cascode above it (xnc2) is cut off. x then stays 40 to 60 mV above balance for 3 to 5 ns, and xno sinks 109 to 145 uA against a pull-up of 54 to 61 uA while DUMMY is already below VCTRL. DUMMY is 0.19 to 0.22 V below VCTRL at REF edges 8 to 12 (0.17 to 0.19 V at tt), and between REF edges 5 and 12 C1 falls by 105 mV, against 90 mV with the ideal follower (81 against 70 mV at tt). The open-loop replay takes VCTRL lower than the recorded loop did (0.60 against 0.78 V at REF edge 12), so it is the harder case, but from edge 12 on the loop record shows the same step of 0.13 to 0.18 V at each UP edge. The ff loop reaches this regime because its first eight cycles carry about 0.8 ns of UP alone. The tt loop's start was not replayed. Attempts, each a copy of the buffer in the same deck at ff -40 C (schematic):
  1. 5.4 and 9.0 pF on DUMMY: DUMMY still 0.15 to 0.20 V low at REF edges 8 to 12, and the buffer's closed-loop peaking rises from 1.38 to 3.0 and 3.8 (VCTRL 0.85 V).
  2. Diode-connected nmos (4/0.5) on g1 and g2: DUMMY 0.18 to 0.21 V low. In the later cycles g2 rises only to about 0.5 V, below their threshold.
  3. Top current sources at 90 uA, above the pmos tail, with a 72/1 bottom mirror: g2 stays low, but the top sources leave saturation and DUMMY is still 0.16 to 0.17 V low.
  4. Output stage doubled (xpo 136/1, xno 40/0.5, Rz 1 kOhm): DUMMY 0.18 to 0.20 V low.
  5. Output stage at the pump current (xpo 680/1 in 40 fingers, xno 200/0.5 in 20 fingers, Rz about 400 ohm): the DN pulses raise C1 by 139 mV (ideal 137), and the UP replay is unchanged.
  6. As 5, with a 20 kOhm and 0.5 pF low-pass on the buffer's VCTRL input: C1 falls by 84 mV in the UP replay, but the buffer's bandwidth drops to 12 to 19 MHz and the DN pulses give only 122 mV.
  7. Candidate: as 5, with 7 kOhm (res_high_po 0.35/6.3) from INP to a node holding the gates of xn2 and xp2, and 0.5 pF (MIM 15.7/15.7) from that node to VSS. Between REF edges 5 and 12 C1 falls by 87 mV at ff (ideal 90) and 66 mV at tt (ideal 70). DUMMY follows the filtered VCTRL and is 0.11 to 0.13 V below VCTRL at REF edges 8 to 12 at ff and 0.08 to 0.11 V at tt. The DN pulses raise C1 by 127 mV at ff and 88 mV at tt, and DUMMY still falls by 0.35 to 0.45 V in each DN-only interval at ff. In a lock-like train (UP and DN 190 ps with 10 ps more UP, 40 cycles) DUMMY is 11 mV below VCTRL at the REF edges against 20 mV before at ff (16 against 28 mV at tt), its peak after the pulses is 94 against 148 mV at ff, and C1 drifts by 1.14 against 1.36 mV a cycle at ff (1.42 against 1.68 mV at tt). The buffer's offset stays at 0.02 mV, its closed-loop bandwidth is 43 to 53 MHz at ff and 30 to 38 MHz at tt (111 to 118 and 82 to 98 MHz before) with no peaking, and bias, pump and buffer draw 1.14 mW more at ff and 1.03 mW more at tt.
  The candidate is not yet in the product and has not been run in the loop, in the pump benches or at ss. Its bandwidth at tt is below the 50 MHz for which the Miller capacitor was sized.
- Attempt 4 of the ff lock put the candidate buffer of the note above into the product (a 7.23 kOhm and 0.5 pF low-pass ahead of the gates of xn2 and xp2, xpo 680/1 in 40 fingers, xno 200/0.5 in 20 fingers, Rz 416 Ohm). It did not lock at ff and lost the lock at tt, so the buffer was put back as it was. The cause stays as found open loop. The buffer's pull-up cannot hold DUMMY while DN steers the whole sink into it, and after a long UP interval the R1 C2 dip of VCTRL drives the pmos pair hard over and cuts off xnc2, so DUMMY is low at the next REF edge and each UP pulse shares VCTRL's charge with the sink's drain. The runs with the candidate (schematic):
  1. Pump benches: every row met. The pumpdc bench gives pump_match 1.37, 1.14 and 1.37 % at ff, tt and ss, pump_match_temp at most 1.97 % (ff 125 C, the same as before) and icp_r1 from 2.68 V (ss -40 C) to 3.03 V (ff 125 C). The buffer's bandwidth there is 35 to 53 MHz at ff, 28 to 40 MHz at tt and 22 to 30 MHz at ss over its three points and both temperature ends (95 to 125 MHz at ff 125 C before), and it draws 0.90 to 2.28 mW (0.69 mW at ff 125 C before). The pumpstep bench at ff -40 C gives pump_sign 1 with 384 and 386 fC for UP and DN.
  2. Loop bench, ff -40 C, two-run form: locked = 0 (34.6 CPU minutes). The settling run no longer slips cycles. VCTRL falls to 0.65 and 0.64 V by REF edge 82, overshoots to 1.39 and 1.33 V by edge 112 and 110, and rings down to 0.931 and 0.906 V, while the offset swings from +527 ps to -2320 and -2169 ps and back to -38 and -41 ps. Over the last 32 of 244 cycles the offset spans 10.8 and 4.3 ps with a drift of 10.6 and 4.1 ps, and the sampled VCTRL spans 5.3 and 2.4 mV against 2 mV, so neither ratio settled (0.06 V and offset moves of 424 and 247 ps before). From edge 34 to edge 82 VCTRL kept falling while DIV was early (ratio 25, offset -34 to -1860 ps), although DN should raise it there. This fits the DN-only loss that the open-loop deck still showed with the candidate, but the run did not save the pump's nodes. The transistor runs started 855 and 784 ps late and gave counts of 25 and 26, 250 and 260 CLK_OUT edges in ten periods and the right sign.
  3. Loop bench, ss 125 C, two-run form: locked = 1 (18.8 CPU minutes). The settling run settled (offset span 2.7 and 2.9 ps, VCTRL span 0.36 and 0.38 mV). The transistor runs started 891 and 899 ps late, gave the right count, clock and sign, and the sampled VCTRL fell by 347 and 357 mV over their ten cycles.
  4. Loop bench, tt 27 C, whole form: locked = 0 (37.7 CPU minutes, power 26.23 mW against 30 mW, 24.97 mW before). Ratio 26 locked (offset span 2.1 ps, VCTRL span 1.93 mV). At ratio 25 the offset held within 2.3 ps over REF edges 75 to 106, but VCTRL was still rising from 0.8855 to 0.8910 V (span 5.47 mV) when the run ended. The run lengths of 103 and 99 cycles were set before this change, and a longer run was not made.
  Open: the ff loop still loses charge in cycles with DN alone, and the candidate settles too slowly at tt ratio 25 for the run's length. The output stage is class A, so in a DN-only interval of under 1 ns its pull-up is expected to stay near its quiescent balance whatever its size, and DUMMY has to be held by something faster than the buffer's loop.
- The whole deck's operating point falls back to a 0.4 us transient, and that left the pump's mirror gate IB_PUMP at 0.31 V against 0.62 V at ss, because the mirror gates hold about 120 pF. The pump was nearly dead in the first cycles of every transistor run, and the old correction check still read a correction (loop bench, ss 125 C, two-run form, schematic). Fix: every first pass holds IB_PUMP at the value of a small deck of bias, pump, buffer and filter that converges (0.623 V at ss, 0.667 V at tt, 0.699 V at ff).
- The check of the two-run form's transistor cycles compared VCTRL before and after with the sign of the first offset (DR-42). On the ss run above it read a correction where the offset grew from 998 to 1024 ps and 495 to 504 ps. Fix: `golvane-measure correction` fits ln|offset| over the ten cycles and requires it to fall, with the last third of the cycles below the first, and requires VCTRL, averaged over 1 ns ending 0.1 ns before each cycle's earlier detector edge, to move against the summed offset (a late DIV lowers VCTRL, since the oscillator gain is negative).
- The oscillator fit stepped VCTRL every 6 ns, so each point carried the varactor gates' 70 ns settling of the step before (DR-41). Attempts (loop bench, ss 125 C, schematic, pump of commit be54242):
  1. VCTRL held through 10 Ohm, one run a point: 8.9 CPU minutes for the fit, but the whole deck then ran 0.3 % fast against it (drift -19.8 and -23.3 ps a cycle). The first UP pulse dropped VCTRL from 0.819 to 0.518 V, and the offset overshot and grew (decay 1.04 and 1.09). Not kept.
  2. A separate operating point for each point with `.nodeset`: 15.5 s at ss, but each fell back to a transient of about 6 CPU minutes at ff. Not kept.
  3. Kept: one whole-deck run a point (0.40 V, the preset less 0.05 V, plus 0.05 and 0.15 V, and 1.30 V) with HOLD high, all from one shared operating point and each set at its point by `.ic`, the three points near lock read over 20 to 32 ns, the window that the transistor run's drift uses. The transistor runs at ss then drift 0.997 and 0.988 ps a cycle and at ff 0.572 and 0.584 ps. The fit takes 13.2 CPU minutes at ss (3.6 before) and 21.7 at ff.
- The ss two-run form locks with the new fit and check (loop bench, ss 125 C, commit af23b71 with the pump of be54242, schematic): settled by cycle 164 (offset span 4.66 and 4.60 ps, VCTRL span 0.68 and 0.66 mV at 0.8141 and 0.8496 V), and the transistor runs count 25 and 26 with offsets falling from 778 to 227 ps and 538 to 136 ps (decay 0.871 and 0.858 a cycle). 32.8 CPU minutes.
- The ff two-run form with the sink-cascode pump (commit be54242) no longer slips cycles (VCTRL 0.83 to 0.85 V, offsets within 47 ps), but has not settled after 244 cycles (drift 20.7 and 21.5 ps, offset span 24.1 and 21.5 ps, VCTRL span 11.6 and 3.3 mV). Its transistor runs count right and correct (decay 0.882 and 0.872). 50.5 CPU minutes.
- The whole tt loop with IB_PUMP held at the start (commit af23b71, pump be54242, 103 and 99 cycles) ends with the offset settled (span 3.95 and 2.91 ps) but VCTRL still moving on the R1 C1 tail (span 2.37 and 4.05 mV against 2 mV), so lock_tt reads 0 at those lengths. Power 25.66 mW. 45.0 CPU minutes.
- The whole deck puts the lock points at 0.814 and 0.850 V at ss and about 0.849 and 0.832 V at ff, against presets of 0.808 and 0.874 V and 0.823 and 0.840 V from the oscillator bench, which holds VCTRL stiffly.
- The whole loop at ss 125 C with the source-cascode pump (`make loop CORNER=ss` at commit e929134, whose loop bench still started from the operating point's fallback with IB_PUMP near 0.31 V) did not lock. VCTRL held 0.79 to 0.83 V for the first 680 ns, then fell to about 0.3 V by 1.1 us, and both ratios slipped cycles over the last 32 (VCTRL 0.19 to 0.38 V, CLK_OUT 792 and 826 edges against 775 and 806). The slow rise of the pump's mirror gate through the first microsecond is the likely cause, not confirmed, since the run saved no pump node. The same run at ff was stopped unfinished. Both whole runs were started again on the bench with IB_PUMP held at the start.
- The settling run's first pass fell back to the transient at ff -40 C, which left IB_PUMP at 0.52 V against the 0.70 V that bias, pump, buffer and filter alone converge to, because only the whole deck's first pass held the mirror gate. The weak pump let the offset grow from 0.53 to 1.1 ns over the first 60 cycles, and the loop then slipped for about 200 cycles and first held the lock rule at cycle 320 (settling run, ff -40 C, commit 452366d, schematic). Fix: the settling deck's first pass holds IB_PUMP as the whole deck's does. The ff settling run then holds the rule from cycles 211 and 206, settles over the last 32 of 240 cycles (offset span 0.83 and 0.34 ps, VCTRL span 0.26 and 0.11 mV at 0.860 and 0.842 V), and the transistor runs count 25 and 26 and correct (decay 0.713 and 0.678 a cycle, drift 0.083 and 0.287 ps a cycle). 83.4 CPU minutes at a load of about 8 on 8 cores (loop bench, ff -40 C, `LOOP_CYCLES=240` on the bench of commit 6cfaf6f, schematic). The transistor runs now take the fit's operating point, whose fallback alone took 7.4 CPU minutes a set at ff.
- At ff the first detector event after HOLD fell moved VCTRL far more than the pump's charge gives. In the transistor runs above, VCTRL read before the second detector edge was 0.551 and 0.541 V against 0.853 and 0.835 V before the first, after a 0.75 ns lead, and in the settling run the first events took VCTRL from 0.885 to 0.40 V within four cycles, after which the loop slipped cycles until about cycle 120. A 45 ns rerun of the ratio 25 transistor run that saved the pump's nodes showed the cause in the bench's start (ff -40 C, schematic). The source's mirror gate pg holds about 120 pF, as IB_PUMP does, and the operating point's fallback left it at 0.90 V against the 0.63 V at which bias, pump, buffer and filter converge (1.02 against 0.71 V in the whole deck at ss 125 C). The source was nearly off, with its drain at 0.23 V, so while HOLD steered both currents into DUMMY the sink pulled DUMMY and its own drain to 0.05 V. The first UP pulse then shared VCTRL with that drain and took it from 0.85 to 0.07 V. Fix: every first pass holds pg as well as IB_PUMP at the small deck's values. The whole-loop runs at ss and ff that had started on the old bench were stopped.
- With both mirror gates held, the ff settling run locks sooner but starts wrong in another way. The operating point leaves DN's edge flip-flop set, and the settling deck's behavioural divider runs from the start, so the detector pairs each DIV edge with the next REF edge: DN stays high for about 5.7 ns a cycle after HOLD falls, VCTRL rises to 1.74 V, and the loop slips until about cycle 50. It first holds the rule at cycles 171 and 166, and over the last 32 of 200 cycles the offset spans 0.06 ps and VCTRL 0.02 mV. The transistor runs count and correct (decay 0.884 and 0.876 a cycle, drift 0.084 and 0.258 ps a cycle), in 61.0 CPU minutes at a load of about 8 on 8 cores (loop bench, ff -40 C, `LOOP_CYCLES=240` on the bench of commit 7b44aea, schematic). The settling run now lasts 200 cycles. Holding both edge flip-flops reset at the operating point, as the spur bench does, was tried: the ratio 25 settling run then stopped at 738.5 ns with a timestep too small at the logic-low source (ff -40 C, schematic), so it was not kept, and the wrong pairing at the start stays open.
- The ss settling run of 160 cycles met the lock rule's bound on its first and last offsets by 0.4 ps (4.61 and 4.59 ps against 5 ps, CI run of 0f015f4). A 200-cycle run reads 2.67 and 2.65 ps at the cycle where a 176-cycle run ends and 1.15 and 1.14 ps at its own end, and its transistor runs correct as before (decay 0.870 and 0.857 a cycle, drift 0.339 and 0.262 ps a cycle). It took 28.7 CPU minutes on an otherwise idle machine, against 39.2 for the 160-cycle form inside CI (loop bench, ss 125 C, `LOOP_CYCLES=200` at commit 4b5fa87, schematic). The ss settling run now lasts 176 cycles.
- The wrong pairing at the start of the ff settling run came from the phase integrator. The first pass drops the deck's `.ic` lines, so the integrator's node, a 1 nF capacitor fed by the fitted rate across 1 TOhm, took any value at the operating point (437.5 V at ff -40 C). With one fit the behavioural DIV then started high and fell at the first step, the DN edge's state nodes were left inconsistent with its clock, and DN came out set; with the fit of the run before, DIV happened to start low (settling run, ff -40 C, schematic). Fix: the first pass holds the phase at its start (-0.08 cycles), as the spur bench does, and both detector edges reset. The edges then pair rightly from the first REF edge, the ff run first holds the lock rule at cycles 106 and 105 of a 204-cycle sequence instead of 171 and 166, and the ff settling run now lasts 130 cycles. The ss settling run, which had started at VCTRL 1.3 V since the presets were refreshed, now starts from the preset as well: it first holds the rule at cycles 124 and 131 of a 180-cycle sequence, ends 176 cycles with a first-to-last drift of 0.64 and 0.83 ps against 2.58 and 2.59 ps from 1.3 V, and its transistor runs correct (decay 0.869 a cycle, drift 0.055 ps a cycle) (loop bench, ss 125 C, schematic). It now lasts 160 cycles. The attempt recorded above, which held the edges without the phase, stopped on a too-small time step with the 10 ps step and the default solver; with KLU and a 15 ps step every run finished.

## CI time

- The clean-clone run of commit 452366d took 353.0 CPU and 65.4 wall minutes on 8 cores, for its first half on a machine also running other simulations, against the budget of 160 and 40. The loop bench took 220.9 of them: the whole tt loop of 150 cycles about 100, the ss two-run form 49.5 and the ff two-run form 71.2, in which the settling deck's and the transistor runs' operating points each fell back to a transient of 7 to 10 CPU minutes.
- The cuts since then, each checked against the figures of the runs before it: the transistor runs share the fit's operating point, the whole tt loop runs 125 cycles and the ff settling run 200 (both shorter once the pump's mirror gates were held at the start), the oscillator bench reads 46 to 50 points a run instead of 112, the spur bench judges five cycles after nine of settling, the divider sweep dropped 4.5 and 4.6 GHz, and the gate bench starts its sweep 19 ns sooner. The clean-clone run of commit 0f015f4 then took 257.6 CPU and 48.3 wall minutes, the loop bench 169.7 of them (whole tt loop 77.3, ss 39.2, ff 53.0). The whole tt loop alone runs 41.9 wall minutes, since each ratio is one ngspice process, so the wall budget cannot be met while that loop runs 125 cycles at this machine's speed. Open: the whole tt loop's CPU a simulated nanosecond (about 2.8 CPU s) is the largest share, and the fit's ten whole-deck runs the next (14.5 CPU minutes at ss and 18.4 at ff, with 7.3 more for the fit's operating point at ff).
- Device bypass in the transistor pass (`.option bypass=1`) cut a 40 ns run of the whole tt deck from 102.0 to 81.6 CPU s at the same 5429 time points, but moved the DIV edges by 8 to 16 ps within those 40 ns and VCTRL by up to 28 mV (loop bench deck, tt, ratio 25, schematic, run by hand from the CI run of 0f015f4). Not kept, since the lock rule judges offsets to 5 ps.
- The clean-clone run of commit cab6bb7, whose only bench change is the ss settling run of 176 cycles, took 175.7 CPU and 31.6 wall minutes on a machine running nothing else (loop bench 113.4: whole tt loop 50.2 in 27.2 wall minutes, ss 28.2, ff 34.9). Every bench read 19 to 35 % less CPU than in the run of 0f015f4 on the same machine, so the machine's state moves these figures as much as the cuts do. The wall budget is met there and the CPU budget is missed by 15.7 minutes.
- The clean-clone run of commit cb4b6be, with the same benches, took 215.9 CPU and 38.3 wall minutes (loop bench 140.2: whole tt loop 61.2, ss 36.0, ff 42.9). In that run the whole tt loop's two runs took 1779 and 1786 CPU s, each settling run 400 to 404 CPU s, each fit run 64 to 116 CPU s and the fit's operating point at ff 424 CPU s (loop bench folders of that run).
- Cuts, each checked against the figures of the runs before it (schematic):
  1. KLU in the settling deck gave the same DIV edges and VCTRL to the last printed digit in 15 % less CPU, and a 15 ps largest step in place of 10 ps ended the ss and ff settling runs at the same VCTRL within 0.01 mV, in 55 % of the CPU time (settling decks of the run of cb4b6be, run by hand). A 20 ps step moved the offsets by 1.8 ps over 64 cycles and was not used.
  2. KLU in the gate and pump train decks: the gate bench's figures are the same to the last printed digit and 14 % sooner, the pump train's cycle charges within 0.3 fC and 12 % sooner (tt). The oscillator bench gained 1 % and was left as it is.
  3. The whole tt loop runs 104 cycles instead of 125 (the rule first held at cycles 99 and 101), the ss settling run 160 instead of 176 from the preset, the ff settling run 130 instead of 200 with the phase held at the operating point (above), the fit's near points run 28 ns instead of 32 and its end points 16 ns instead of 20.
  4. Tried and not kept: a looser `reltol`, `abstol` or `vntol` left the whole deck's Newton iterations at four a time point (52125 against 51983 for 13093 points) and saved nothing, since device evaluation takes 79 % of its time. The fit's operating point at ff, with gmin and source stepping skipped, still took 337 CPU s on a loaded machine (424 in CI with them), so most of it is ngspice's 400 ns transient fallback. Cut to 100 ns, the fallback left the bias core off, and nodesets from the small bias deck did not let the direct solution converge.
- The clean-clone run of commit f3e75b0, with cuts 1 to 3 except the ss settling start and the 104-cycle tt loop, took 191.8 CPU and 39.3 wall minutes (loop bench 128.6: whole tt loop 64.1 in 34.6 wall minutes, ss 27.9, ff 36.4), every configuration SIGNOFF OPEN. The machine was slower than in the runs before it: the same ten-cycle transistor deck at ss took 283 to 287 CPU s against 219 in the run of cb4b6be, and the whole tt deck 2.62 CPU s a simulated nanosecond against 2.20, so that run reads about 30 % high against cb4b6be's and the CPU budget stays unmet there.
- The clean-clone run of commit c3aa8c5, with every cut above, took 186.3 CPU and 35.5 wall minutes (loop bench 115.5: whole tt loop 55.5 in 30.2 wall minutes, ss 26.7, ff 33.2), both configurations SIGNOFF OPEN. Its whole tt deck took 2.37 CPU s a simulated nanosecond, against 1.79 in the run of cab6bb7 and 2.20 in that of cb4b6be. Open: the CPU budget is missed on the machine as it ran that day; scaled by the tt deck's ratio the run would read about 141 minutes at cab6bb7's speed, which is an estimate and not a measurement. The largest shares left are the whole tt loop, the two transistor check runs of each two-run corner (227 to 290 CPU s each) and the fit's operating point at ff (388 CPU s).
- The clean-clone run of commit 7e4a7f8, whose bench change writes the same settling deck, took 234.7 CPU and 46.6 wall minutes later the same day (loop bench 146.1: whole tt loop 72.2 in 39.5 wall minutes, ss 40.6, ff 33.1), both configurations SIGNOFF OPEN and every corner locked. Each bench of over a minute ran 9 to 50 % slower than in the run of c3aa8c5 (the ff two-run form alone took the same time) and the whole tt deck took 3.06 CPU s a simulated nanosecond, so on the machine as it ran then both budgets are missed.

- The clean-clone run of commit 70e40f0, with the gate bench at both lock points and the fcount bench's prescaler run, took 180.2 CPU and 33.0 wall minutes (loop bench 96.9: whole tt loop 45.9 in 27.6 wall minutes, ss 21.7, ff 28.9; gate 22.2 against 13.6; fcount 10.8 against 2.5), both configurations SIGNOFF OPEN, locked at every corner. The whole tt deck took 1.98 CPU s a simulated nanosecond, so the machine was faster than in the run of c3aa8c5 (2.37). The gate bench's two lock points run side by side, so its longest run grew from 2.2 to 2.5 wall minutes only.
