# Loop verification decks

These decks are verification-only models of the Golvane loop, built from ideal elements (controlled sources, an ideal delay line, XSPICE digital models and B-sources). They fix the loop's sign and values ahead of the transistor loop and are never part of the product, so no bench, block file or top netlist includes them. `loop_linear.sp` is the linear phase-domain loop: the pump as a transconductance of Icp/2pi into the R1-C1-C2 filter, the oscillator as an integrator with the negative Kvco, the 1/N divider and half a reference period of sampling delay as a transmission line. It prints the open-loop crossover, the phase margin and the closed-loop -3 dB bandwidth of the phase transfer for N = 25 and 26, Kvco at 0.85, 1 and 1.15 of -160 MHz/V and Icp R1 at 0.9, 1 and 1.1 of nominal, followed by the minimum and maximum of each over that spread.

`loop_behavioural.sp` is a transient of the whole loop with a phase-integrating oscillator, a counting divider, a tri-state PFD with a 200 ps reset delay and a pump whose UP pulse sinks 500 uA. It starts at the lock voltage with the divider 0.5 ns late, checks the lock rule (over 32 reference cycles the divider-to-reference offset moves under 20 ps and stays within 100 ps, and VCTRL sampled once a cycle moves under 2 mV) and prints the final offset, the spans over the last 32 cycles and the time at which lock is first met. A second run with the conventional pump senses must drive VCTRL to a rail (`wrong_sense_vctrl_end`). Both decks are run from the project root with `ngspice -b verif/loop_linear.sp` and `ngspice -b verif/loop_behavioural.sp`, take a few seconds each, print their figures as `name = number`, and exit with status 1 and a nonzero `check_errors` when any measurement or check fails.
