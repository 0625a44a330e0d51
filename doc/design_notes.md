# Design notes

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures are from the schematic unless an entry says otherwise.

## Reset switch injection above 2 mV

The reset switch was first sized W/L 10 for a Ron near 1 kOhm. At slow_cold (ss, 3.0 V, 0 C) Ron was then 1.16 kOhm, above the 0.92 kOhm that keeps the switch pole ten times beyond the reset loop's unity frequency. Widening the switch to W/L 14 met Ron but raised the step on INT at the reset release to 2.0 mV at tt and 2.7 mV at fast_hot, since the channel charge on the SUM side lands on the 10 pF feedback capacitor. A half-width dummy on SUM, driven by an inverter of RSTH inside the integrator, now takes that charge back. The step is 0.5 to 0.7 mV over the three corners.

## Amplifier and buffer over their current budget

The OTA drew 63.2 uA and the buffer 52.4 uA at tt, against 60 and 50 uA. The mirror outputs sit at much larger drain voltages than their diodes, so channel-length modulation added about 5 %. The output mirrors were narrowed (180 to 170 um in the OTA, 360 to 340 um in the buffer), and the transient supply currents are now 60.6 and 49.8 uA.

## Comparator hysteresis of 40 mV

The first comparator showed about 20 mV of apparent offset in each direction with no mismatch at tt. The NAND latch hung directly on the StrongARM outputs, and its input load differs with the state it holds, so the regeneration nodes were unbalanced in favour of the previous decision. Two small inverters now sit between each StrongARM output and the latch, so both sides see the same load before a decision. The hysteresis fell below the 0.5 mV step of the bench's input ramp.

## Channel transients forty times too slow

The first power and calibration runs of enkor_core took about 0.3 s of CPU for every Newton iteration, where a circuit of its size takes about 10 ms. A profile showed the time in one loop of the sparse solver, and a run without the DAC array was fast. The stacks under switched-off cascodes leave about 500 internal nodes with almost no conductance, so the solver met small pivots and reordered the matrix at every iteration. A shunt of 1 TOhm on every node (the simulator option rshunt) ends this. It leaks 1.5 pA at COL and less inside the stacks, far below the 10 nA unit. The KLU solver was equally fast, but it breaks .noise, so the shunt was kept for every bench.

## XSPICE devices tighten the time step

With the logic in d_cosim, ngspice lowers trtol from 7 to 1 for the whole circuit. The calibration bench at tt with iped = 0.635 uA gave the same code (64), residual (5.37 nA) and signal (0.996 nA) with trtol 1 and 7, in 495 and 390 CPU seconds. The bench restores 7 with the control variable xtrtol.

## Operating point of the array stalls

A direct Newton solution of the operating point of the bias block and the array took 86 s, and the first noise bench ran for 9 minutes, because of the hundreds of stack nodes biased at a few nA. The noise and dac_step benches skip the direct attempt (`.option noopiter`) and go straight to gmin stepping, which converges in about a second. A `dc` sweep still stalled at slow_cold, so the dac_step bench steps its codes with `alter` and `op`.

## Gate-line noise of the first bias block

The first bias block had a two-high NMOS mirror and a four-high PMOS mirror between IBIAS and VBN. Their flicker noise reaches all 127 units coherently, and the feed alone gave 0.0246 nA rms, for a total of 0.040 nA rms at tt. In strong inversion flicker falls only with channel length, so the mirrors became stacks of six NMOS and eight PMOS devices. The feed fell to 0.014 nA rms and the total to 0.0345 nA rms, while VBN settling grew from 10.1 to 13.2 us, inside the 20 us budget. Reference and feed together still give 0.023 nA rms against the 0.02 nA rms share of the noise budget, so the total holds its limit with the array's own share below budget.

## Loop broken at the amplifier output reads high

The stability bench breaks each loop at the gate of the OTA's inverting input. For comparison, the reset loop was also broken at the OTA output with a 1 GH inductor and a 1 F injection capacitor (tt, plain ngspice on the stability bench's netlist). The output break read a phase margin of 85.0 degrees at 1.08 MHz, against 73.1 degrees at 0.92 MHz for the input break, because the test source then drives the switch and the 20 pF column and the load pole drops out of the loop gain. Only the input break is used.

## VCAS collapses at the first trial's code step

With the line switches driving cascode gates straight from VCAS, the step from code 0 to 64 shares VCAS with the 64 cascode gates of four segments and their lines. In the dac_step transient of the schematic array at tt, VCAS fell from 0.95 V to 18 mV. The DAC current was back within 0.0001 nA 10 us after the step, because the 2.54 uA feed refills the line in a few microseconds, but the margin shrinks with every femtofarad of drawn line. A 10 pF cap_cmim on VCAS in the bias block now holds the dip to 28 mV on the schematic and 48 to 55 mV on the extracted array (dac_settle, tt to fast_hot), and the current settles within 0.002 nA at 10 us at every corner.

## Floating dummy islands stall the time step

The first drawn array left the dummies' active pieces between the gates, their drains and cascode poly, and the gates of the ring rows unconnected. Their extraction added about 1,100 floating nets, coupled only through 2,700 capacitors. In the calibration bench at tt, three of eight mismatch samples stopped at 30.7 us with 'timestep too small', just as IBIAS came on. The same start-up passed with the schematic array, and with the extraction less the capacitors to the floating nets. Every dummy piece is now contacted to a strap on VSSA and every dummy poly is tied to a substrate tie, so the extraction has 504 inner nets and 1,111 capacitors, and the failing sample runs through its start-up.

## Every line off at once stalls the time step

The dac_settle bench turns all twelve lines off together after the VBN start-up. With the extracted array the step stalled there at 1e-19 s on an inner stack node at tt, while slow_cold and fast_hot passed. The comparator bench stalled in the same way on a strobe at ff with wcs passives, 3.6 V and 70 C. Both passed with trtol 1 or with chgtol 1e-17. A calibration run with chgtol 1e-17 on every deck took 493 CPU seconds against 290, so only these two decks set trtol 1.

## Comparator offset samples too slow

The comparator bench took 42 CPU seconds a run, almost all of it in the evaluation of the PSP models over 158,000 iterations, so 30 offset samples would have cost 21 CPU minutes. The offset samples now run a separate deck that halves a 64 mV window twelve times with two strobes each, in 8 s a sample. The ramp bench keeps the rails, delay, kickback, hysteresis and idle current at the corners.

## IBIAS step stalls the time step in one mismatch sample

After the dummies were tied, mismatch sample 7 of the calibration bench at tt still stopped at 30.7 us with 'timestep too small', while IBIAS stepped from 0 to 10 uA in 1 us. The same deck ran through when stopped at 40 us, so the failure depends on the step sequence rather than on the circuit. With IBIAS ramped over 5 us the sample ran through (residual 7.3 nA, code 64). The calibration and drift benches now ramp IBIAS from 30 to 35 us, and cal_start moves from 130 to 135 us to keep 100 us after IBIAS is in range.

## CI over its CPU budget

The first whole run with the extracted array took 131 CPU minutes (`.ci/run`, 21.5 min of wall time on 8 cores), against 120. A calibration run now takes about 300 CPU seconds on this machine, and the first cut at commit 4567714 took the same when run beside it, so the array's extraction did not slow it. The 30-sample dac_step bench, run in both configurations, took about 40 s a sample in 18 operating points with gmin stepping. Three changes cut the time. The dac_step bench sweeps its codes in one dc sweep, each code starting from the last solution (27 s a sample, same figures to 0.01 %). The calibration bench measures both line slopes over 100 us instead of 160 us and raises line_start 20 us earlier, so a run ends at 1.27 ms instead of 1.36 ms. The drift bench's held lines are shortened the same way. Two other changes were tried and not kept. A larger maximum time step saved 5 %. A sine clock halved the time points but saved only 12 %, since the iterations at the logic's edges dominate, and it would have given the logic a clock with no real edges.

The next whole run at commit 7a7b8ac still took 139 CPU minutes (1358 s of wall time). One calibration run alone took 290 CPU seconds, in 11510 accepted time points, half of them in the 0.25 us after a clock edge: every corner of the analog clock pulse is a breakpoint, and each restarts the time step from a small fraction of the last one. In the dac_step sweep, Newton from the last code fails even when one unit switches, so most codes fall back to gmin stepping after the full iteration limit. The failure needs the bias block and the line switches together: the switches alone with an ideal VCAS, and the array with ideal gate lines, both sweep without a fallback. The bench now gives up on Newton after 20 iterations and steps gmin by 5, which takes a sweep from 5182 to 2682 iterations with the same figures to the last printed digit (the 30 samples at tt: 1010 CPU-s before, 702 CPU-s after, both with seven runs in parallel).

Four changes of the calibration clock were tried and not kept. A digital clock source (d_osc) into the logic took the run alone from 290 to 193 CPU-s with the same residual, but in the whole run at commit 96beedf the Icarus shim reported time reversals in 6 of the 17 calibration runs and one stopped with 'timestep too small' (d_cosim cannot take back a step that ngspice later rejects), and the specification asks for clocks fed through a real source impedance with real edges. A 250 ns clock pulse, which puts all four corners of a period together, took 274 CPU-s in 11538 time points, and 50 ns edges took 274 CPU-s in 10651 points, against 290 CPU-s for the unchanged deck: neither is worth a change of the bench. A clock with smooth 44 ns edges from a behavioural source, with no breakpoints, took 605 CPU-s in 24431 points, since the time-step control then resolves every edge on its own. The calibration deck keeps its 10 ns clock pulse. With the dac_step change alone, `.ci/run` at commit 94a1f01 took 118.7 CPU minutes (1132 s of wall time), within the 120 of the budget by a thin margin, and one calibration run alone took 255.6 CPU seconds on a quiet machine. The model bench of the next issue has to fit in what is left, or the budget has to be won back elsewhere.

## Free VCAS stops Newton at a line flip

In the dac_step sweep, Newton from the last code did not converge at a line flip even with 300 iterations, so 9 to 13 of the 16 later codes fell back to gmin stepping from zero. The line switches and the bias block without the array failed in the same way, and they converged with an ideal VCAS. In a sweep of one line without the array, Newton also converged with the XMC diode and the PMOS feed replaced by an ideal 2.54 uA into a resistor, and failed with either of them kept. VCAS is held only by its diode and the cascoded PMOS feed, the flipping lines pull it through their pass devices, and the PSP model has no voltage limiting to bring such a swing back. Driving the pull-down from an ideal inverse of the line removed only half of the failures in the one-line sweep, so the overlap of pass device and pull-down is not the whole cause.

The bench now ties VCAS to a buffered copy of the XMC diode at 2.54 uA through Rhint, which the sweep sets to 1 Ohm and then to 1e20 Ohm at each code. With VCAS held, the lines and the array settle, and freeing it moves VCAS by about 7 mV (sample 1 at tt, slow_cold and fast_hot). A code then takes 15 to 27 iterations, and only the first code needs gmin stepping. A sample at tt takes 549 to 565 iterations instead of 2682 to 3521 (samples 1 to 12), and 4.2 to 7.3 CPU-s instead of 16.5 to 26.3 CPU-s, both measured on the shared machine. The 30 samples of the dac_array configuration took 168 CPU-s instead of 596 CPU-s in `signoff sim` with two runs in parallel. The printed figures of all 30 samples differ from the old ones by at most 4.5e-5 (relative). Against the same sweep with reltol 1e-7, vntol 1e-10 and abstol 1e-16, the new figures differ by at most 8e-6 and the old ones by up to 4.5e-5, and four old figures round differently at four digits. The slow_cold and fast_hot runs without mismatch give the same figures as before to six digits.

Direct Newton on the first code fails on the PMOS stacks of the bias block rather than on the array's stack nodes. Without the array it fails as well, and with nodesets on the three PMOS stacks and on IBIAS, PGATE, VBN, VCAS, IBOTA and IBBUF the whole first code converged in 60 iterations at tt. Without the array, the same values converged in 42 iterations at fast_hot but failed at slow_cold and cost 567 iterations, so the first code keeps gmin stepping (236 iterations at tt).

The model bench's DAC table (bench/model_dac.sp) sweeps the lines one at a time in the same way and ties VCAS through the same Rhint, 1 Ohm and then 1e20 Ohm at each point. Its block simulation took 4.0 to 5.4 CPU-s at tt in `signoff sim signoff/enkor.toml model --corner tt` (four runs, three in parallel), and the run's superposition check, 0.0060 nA, and its codes 20, 64 and 121 are those of the sweep without the hint.

## Model and transistors apart by 2.9 nA at the first strobe

The first replay of the model's codes on transistors (bench/model_replay.sp) gave agreement_na 2.9 nA at 1.2 uA, at the first strobe, against the row's 2 nA. At that strobe the trial code 64 sinks half the pedestal, INT has railed, and COL ramps up by about 19 mV/us. The current into the DAC array's pin then carries the displacement current of the array's own capacitance at COL, about 0.11 pF, which the model had counted in neither the DAC current nor the column. The model bench now measures that capacitance in the DAC table's AC point (dac_column_pf, 0.108 pF at tt), the model adds it to the column's capacitance, and the transistors' net current is the pixel's less the pin's plus the array's capacitance times the column's slope, the same quantity the model integrates. agreement_na then fell to 0.02 to 0.73 nA over the three corners and pedestals.

## Replay stops with 'timestep too small'

The replay at slow_cold stopped at 31.7 us, while IBIAS ramped from 0 to 10 uA, and at fast_hot with 0.2 uA at 252.505 us, on the rising edge of the first strobe. The first went with a maximum time step of 0.5 us (an IBIAS ramp with a point every 1 us worked as well), and the second with a breakpoint 50 ns ahead of each strobe edge, from which the step starts small. Without the maximum step the replay at tt took 121 CPU-s instead of 130, and with a maximum of 2 us it stopped at 31.6 us on the IBIAS ramp (trouble at the OTA bias node), so the deck keeps 0.5 us.

A bench slip on the way: in ngspice's control language, `let a = b > c` writes b to a file named c, since `>` redirects the output. The replay's decision uses `gt`.

## CI budget with the model bench

The model bench adds twelve runs to CI: at each corner one run with the 128-code and pedestal sweeps, and three replays of about 130 CPU-s each, near 25 CPU minutes together, against a whole run of 107 to 119 CPU minutes before it. Three changes win part of it back. The dac_step and model DAC sweeps hold VCAS at each code (above). The calibration bench reads the dark and the light ramp on one line: the exposure starts 95.5 us into the first line, the dark window runs from 10 us after the line's release to the exposure, and the light window takes 85 us from 4 us after it, so a run ends at 1138 us instead of 1270 us. Run side by side at tt and 0.635 uA, the old deck took 218.4 CPU-s and the new one 207.4 CPU-s, with the residual 1.7441 nA against 1.74413 nA, the signal 0.99623 nA against 0.9962 nA, and code 64 in both. The drift bench's held code reads both ramps on one line in the same way (340 us instead of 400 us), with shift_na 0.6447 nA at tt as before.

## INT-side plate switch as an NMOS alone passes the -100 nA line

The planted slip int_switch_nmos_alone leaves out the PMOS of CF2's INT-side pair, so the plate is passed by a 20 um hv NMOS alone with its gate at VDDA. It was meant to bend the low-gain ramp of the -100 nA line, which drives INT above VREF. In the gain bench it did not: the line's largest error from its straight-line fit was 0.0106 % of its span at slow_cold, against 0.0016 % with the pair, and 0.0010 % at tt and fast_hot (limit 0.2 %). The line takes INT only to 1.845 V at slow_cold, where the NMOS is still 1.3 kOhm at 1.8 V and 4.3 kOhm at 1.9 V, and it cuts off only near 2.0 V (69 kOhm), from a DC sweep of the device at ss, 3.0 V and 0 C. At the line's slow ramp, 1.8 V/ms with 73 nA through CF2, such a resistance moves INT by far less than the 0.7 mV that the row allows.

The swing bench's ramp is fifty times faster (5 uA into 50 pF at low gain, 4 uA through CF2), and there the NMOS alone shrinks the low-gain linear window above VREF from 0.62 V to 0.30 V at slow_cold, below the 0.35 V that the -100 nA line needs on 55 pF. The fault stays aimed at low_full_scale_negative, as a listed miss in signoff/pending, and a second entry aims the same patch at the project row low_gain_swing_above_vref, which catches it. The pair stays in the design: it holds 0.39 kOhm at most over INT's whole range at slow_cold, and it keeps the margin for VREF up to 1.6 V and for the crossings.

## Held line at 0 C stalls as IBIAS ramps

With CF2 and its switches in the integrator, the drift bench's held line at 0 C (tt models) stopped with 'timestep too small' at 31.6 us, while IBIAS ramped from 0 to 10 uA, in the CI run of commit 2f02b95. The calibration at 27 C and the held line at 27 C ran through. The same deck ran through with trtol 1 (38.6 s) or with chgtol 1e-17 (40.8 s) and gave the same net current, -1.238 nA, so the held-line deck now sets trtol 1, as the dac_settle and comparator decks do.

## Channel over its CPU budget with the low-gain rows

The first whole run with the low-gain rows (`.ci/run` on a fresh clone of commit 2f02b95) took 8304 CPU-s for the channel's configuration, 138 CPU-minutes against 120, and 1381 s of wall time for all of CI. The gain bench and its planted fault added about 500 CPU-s and the model bench's low-gain line about 150 CPU-s. The rest came from the calibration runs, 17 in the configuration and one in the drift bench, which took 253 CPU-s each for the channel before CF2 and 269 CPU-s with it, run alone on this machine, where the README's earlier figure of 181 CPU-s was measured on another.

Of a calibration run at tt, 186 of 250 CPU-s went into loading the device models and 43 CPU-s into factoring the matrix, in 34775 Newton iterations over 10518 time points. Five changes were tried on that run. KLU factors in 18.5 CPU-s and took the run to 212 CPU-s with the same code, residual (1.7443 against 1.7444 nA) and signal. Clock edges of 50 ns in place of 10 ns cut the time points by 8 %, and together with KLU the run took 188 CPU-s with the residual at 1.7441 nA. A trtol of 10 or 15 saved 4 to 6 % but loosens the truncation error, and a reltol of 1e-3 stopped the run with 'timestep too small'. The calibration deck now uses KLU and 50 ns clock edges, and the replay deck KLU (about 10 % less). The gain bench hung in its first steps with KLU and keeps the default solver, as does the noise bench, whose .noise KLU breaks.

With both changes, 33 calibration runs (the three corners at the three pedestals, and eight mismatch samples at each corner) took 183 CPU-s each on average. One of them, mismatch sample 6 at fast_hot, stopped with 'timestep too small' at 12.3 us as VDDA ramps. It ran through with KLU alone or with 50 ns edges alone (code 63, residual 0.628 nA). CI runs the mismatch samples at tt only, where all eight ran through, so that run is not part of CI, but a calibration run at another corner or seed can meet the same stall.

## Shunt resistors of the simulator drag the filtered gate line

The first channel runs with the filtered gate line read a DAC LSB of 10.24 nA at tt in dac_step, against 9.85 nA before, with the same feed current in a separate operating point. The option rshunt=1e12 puts 1 TOhm from every node to ground, internal nodes of the PSP devices included, and with the filter's resistor open the shunts on the stack of the resistor and on the feeds' gates drew the line 25 to 28 mV below the diode (0.9 mV with the NMOS resistor used now), which a real leakage of that size would also do. At 1e15 the offset is 2 to 23 uV. This note once said that both configurations then set rshunt=1e15, but they did not: because 1e15 made dac_step twelve times slower, the channel's and the DAC array's configurations kept 1e12, the bank's set 1e13, and only the bank's leakage deck set 1e15. Every operating-point run of the channel therefore carried the drag, and the model's DAC table (an operating point) and its replay (a transient that settles the line through the closed bypass) saw two different biases. model_agreement grew from 0.04 to 1.21 nA at tt and 0.635 uA, and to 1.80 nA at fast_hot and 1.2 uA. The next section records how every configuration now runs at 1e15.

## One shunt of 1 POhm in every run

Every configuration (the channel, the bank, the DAC array and the crossings) sets rshunt=1e15, the shunt with which the bank's leakage row is judged, so that no operating point drags the filtered gate line, and the leakage deck no longer sets its own. The runs that started from a hard operating point slowed or lost their start with it, and each was mended in its deck, with the figures below from `signoff sim` at tt on the extracted array unless named.

| Run | At 1e15 before the mend | Mend | After |
|---|---|---|---|
| power | 1052 CPU-s; with KLU alone 84 CPU-s but 0.4213 mW, since the failed operating point left PGATE at VDDA and 48 MOhm with 100 pF cannot settle it in 600 us | bypass closed for the operating point and opened at 5 us, KLU | 45 CPU-s, 0.433238 mW (the default solver gives the same in 1027 CPU-s) |
| drift, each held line | 607 CPU-s at 27 C | KLU, as the calibration deck | 26 to 33 CPU-s, net current within 0.0003 nA |
| dac_step, each sample | 146 CPU-s | KLU | 3.9 CPU-s, the same figures to six digits |
| model's DAC table | 131 CPU-s at tt, about 550 at slow_cold, in gmin stepping | KLU, and a first sweep point at code 0 with the bypass closed, left out of the table | 18, 12 and 7 CPU-s at tt, slow_cold and fast_hot, the table the same to six digits |
| bank_settle | operating point failed every stepping method once the bias pins drove real amplifiers and buffers, and its transient fallback read 0.0267 nA settle and 0.0076 nA hold in 312 CPU-s | VDDA, VREF and IBIAS ramp together from zero over 2 us, so the operating point is the unpowered one | 206 CPU-s at tt, settle 0.0031 and hold 0.0001 nA, as the path with ideal pins read; 0.0024 and 0 nA at slow_cold, 0.013 and 0 nA at fast_hot |

dac_settle's transient start also failed every stepping method at 1e15 and fell back to a transient operating point, which took its row from 0.0221 to 0.0424 nA at tt. Once the amplifier and buffer cells drove the bias pins (next section) that fallback ran for over 15 CPU-minutes at tt and slow_cold without ending. The deck now ramps VDDA, VREF, IBIAS and the code lines up together over the first 2 us of the transient, while its operating points of the settled codes keep their dc values, and it factors with KLU. It reads 0.0179, 0.0151 and 0.0203 nA at tt, slow_cold and fast_hot in about 40 CPU-s each (`signoff sim signoff/enkor.toml dac_settle --samples 0`), and the planted fault bias_without_bypass reads 630.6, 629.0 and 632.2 nA on a patched copy. The transient runs that start from zero (calibration, gain, stability, noise, reset, swing, comparator, level shifters) kept their time.

## Resistor of the gate-line filter stops the time step

The filter's resistor is about 50 MOhm, made of long transistors in triode. A stack of ten PMOS of 0.3 um x 100 um with their gates on VSSA left a tail of 0.3 mV on the line 100 us into start-up, with no filter capacitor at all, because the stack's own channel capacitance charges through its resistance. At 0.15 um x 50 um the tail fell to 8 uV. In the calibration bench, though, the PMOS stack stopped the time step at 16.1 us while VDDA ramped (also with trtol 1, and at 0.3 um width), and 24 NMOS of 0.15 um x 50 um with their gates on VDDA stopped it at 8.9 us while IBIAS stepped on. Six NMOS of 0.15 um x 200 um ran through both, and the line settles the same (0.22 mV left 98 us after IBIAS with a PMOS-only bypass, 2 uV with the final bypass).

## Start-up of the filtered gate line

With 100 pF on the line and the 10 uA diode, the line settled with a time constant of 14 to 16 us and was still 2 mV off 98 us after IBIAS was switched on, about 0.3 % of every DAC current, which the filter would then hold through the search and release over tens of milliseconds after it. Three changes brought it within 2 uV by 80 us. The diode and its NMOS feed carry 20 uA instead of 10 uA. The bypass is an NMOS beside the PMOS, because the line sits 1.9 V below VDDA, where a PMOS alone is held near cut-off by its body effect: the PMOS-only bypass left 0.6 mV across the filter at the end of the wait in the bank. The channel's dac_settle bench opens the bypass 100 us after IBIAS, as the start-up wait does, before its code steps, and its row reads 0.075 nA at tt (0.0004 nA before the filter, at an opening 48 us after IBIAS it read 0.75 nA).

## Logic supply lost in the bank's benches

The first operating points of the bank came out with every level shifter's input inverter low whatever its input, so that the reset and gain switches of every column closed, and with a solver state that looked like a false convergence. The cause was ngspice's parameter handling: in an instance line, a node from the 100th on whose name is also a parameter's is renamed {name}, a node of its own with nothing on it, and vddd is the bank's 121st node. A toy deck of resistors showed the same from exactly the 100th node. The logic supply's node in the bank's benches is now vdd_logic. The single channel's instance has 24 nodes and was not affected.

## Bank benches too slow on the whole bank

A transient of the whole bank (eight columns with the extracted arrays, shifters and integrators) from power-up took 300 to 450 CPU-s at tt for 200 us, and the settling run stopped with 'timestep too small' at 195 us, where seven columns step from 0 to 127 at once. The whole bank's operating point with the supplies on and IBIAS at zero failed in every stepping method, and with IBIAS on it took minutes. The settling and leakage benches therefore simulate the bank's DAC path alone: the shared bias with its filter, the eight taps, and each column's reference, switches and array, with the code lines at VDDA level as the shifters drive them. Nothing else draws on the filtered line, so the leakage row loses nothing, and the crosstalk bench, which needs the integrators, keeps the whole bank with its rail resistance.

## Crosstalk at fast_hot with the neighbours at the lower rail

First attempt. The crosstalk bench reads column 7's net current from its INT slope over the last 20 us of three 35 us lines at high gain, beside seven neighbours that are quiet (pedestal 1.2 uA, code 120 with H), then at the upper rail (pedestal off) and then at the lower rail (code 0 with H). At tt the reading moved by 0.028 nA with the neighbours at the upper rail and 0.007 nA at the lower rail, and at slow_cold by 0.008 and 0.015 nA. At fast_hot it moved by 0.001 nA at the upper rail and by 0.093 nA at the lower rail, against 0.05 nA. The same run with reltol 1e-5 gave 0.088 nA, so the move is the circuit's and not the simulator's tolerance. In the lower-rail line every neighbour's COL rises by about 60 mV/us as its pixel charges the column (2.51 V at the end of the line at fast_hot), which the upper-rail line does not do. The path from there into column 7 was not found in that attempt; the shared VREF line, whose 5 pF a column and 1 kOhm source carry any current that the neighbours' inputs and CF2 hold switches draw as their columns rise, was the first to measure. The row stayed open in signoff/pending with that figure.

A first bench with 70 us lines and neighbours of twice the pedestal took 703 CPU-s at tt and read INT at VREF in every window, because the read times that its control script computed did not fall in the lines. The bench now reads at fixed times.

Second attempt: the bench's start-up. A diagnostic copy of the bench at tt with a fourth line, quiet again after the lower-rail line, read the victim at 1.795, 1.801, 1.743 and 1.727 nA, so the quiet reading itself had moved by 0.068 nA from the first line to the fourth. The filtered gate line fell at a steady 0.43 uV/us through all four lines. The bench had opened the bypass 40 us after IBIAS, when the line was still settling through the bypass (time constant about 4.4 us at tt, set by the PMOS diode's impedance with the bypass's in series). Its settling current held the diode's node up while the bypass was closed, so the line stood 2.3 mV from the diode's own level when the bypass opened, and then drifted towards it with the filter's 5 ms. At 1 nA of DAC current per mV at the victim's code that drift alone made the move. In the DAC path alone (bank_settle's deck, bypass closed) the drop across the bypass 58 us after IBIAS was 5.4, 2.8 and 14 uV at tt, slow_cold and fast_hot, which at the ratio of 12.5 seen at tt between the drift after opening and that drop puts the line within 0.2 mV of the diode's own level (an estimate), so the bench now opens the bypass 60 us after IBIAS and starts its lines 3 us later. With that start-up and no other change the runs at tt stopped with 'timestep too small' at 152 us (as the neighbours' pedestals return during the reset after the upper-rail line, with and without 0.3 pF of strap capacitance between the rails of each pitch), and a run at fast_hot with the bypass opened 80 us after IBIAS read the victim at -2.900, -2.865, -2.739 and -2.912 nA: the quiet reading now held within 0.013 nA, but the lower-rail move was 0.161 nA and the upper-rail move 0.034 nA.

The path of that move is the shared VREF line. In the lower-rail line the 1 kOhm VREF source carried 56 nA at tt while the neighbours' COL rose at about 40 mV/us, 8 nA a column, and the victim's COL followed VREF. At an operating point with INT railed low the amplifier's first-stage output X stood at 3.24 V and its tail at 3.25 V at tt (0.75 and 2.33 V in normal operation): with X at the rail the input device on VREF leaves saturation, the tail rises until the device on COL conducts, and the tail then follows COL. The ramp reaches VREF through the gate capacitance of the device on VREF, about 0.2 pF. A copy of the fast_hot run with the VREF source at 10 Ohm in place of the specification's 1 kOhm, run only to find the path, read moves of 0.003 and 0.001 nA.

Third attempt: a clamp on X. First, two stacked diode-connected hv NMOS of 4 um x 2 um from X to VSSA in the amplifier held X at 1.85, 1.69 and 1.99 V at tt, fast_hot and slow_cold with INT railed low, so the tail moved by about 0.09 V once and then stayed. At X's working level they leaked 0.3 nA at tt and 3 nA at fast_hot (8.5 and 95 uV of amplifier offset). With that clamp and the new start-up the crosstalk bench ran through and read moves of 0.024 and 0.026 nA at tt with the neighbours at the upper and the lower rail, 0.0055 and 0.016 nA at slow_cold, and 0.0335 and 0.020 nA at fast_hot (signoff sim and `make bank-corners` on commit 51e5563), and the channel's phase margin, reset, swing, gain and noise rows read as before at tt on single benches. The CI run of commit 51e5563, though, failed the channel: 4 of the 8 mismatch samples of residual_mismatch stopped with 'timestep too small' at 31.76 us, as IBIAS ramps on, while X sat at 13 mV and the clamp was off. The node between the two diodes was then floating between two off devices. The same sample ran through without the clamp, stopped with the clamp at 10 um x 1 um or with 20 fF on the middle node, and ran through with a largest step of 0.5 us. A single hv PMOS of 10 um x 1 um from X to VSSA with its gate on the first stage's load diode D2 has no internal node. With its well on X (for a lower threshold) it held X at 1.12, 0.92 and 1.18 V, but the stability bench's operating point then failed every stepping method, and with its well on VDDA the operating point converged in 1052 iterations (1053 without any clamp). The clamp is now that PMOS with its well on VDDA: in balance X equals D2 and it is off (under 1 uV of amplifier offset at every corner), and with INT railed low D2 falls near 0 V and X is held at 1.51, 1.51 and 1.48 V at tt, fast_hot and slow_cold, the tail again within 0.09 V of its working level. The stopped mismatch sample runs through its start-up with it, all eight samples ran through (residual_mismatch 0.736 to 6.834 nA at tt, signoff sim), and the phase margin read 74.24, 72.98 and 74.43 deg at tt, fast_hot and slow_cold.

The crosstalk bench then stopped twice with 'timestep too small' at tt, and each time a change of the bench's stimulus, not of the bank, let it run through. With IBIAS held at zero while VDDA ramped, the run stopped at 2.9 us on the input diode's node, which only the bench's 10 MOhm shunt then defines; IBIAS now ramps with VDDA (the bypass opens 61 us after it), and runs with a slower VDDA ramp or a 1 MOhm shunt also ran through. With the neighbours' codes stepping to 0 at 151 us, while their pedestals return in the reset after the upper-rail line, the run stopped at 151.0 us on bias_settle's node; the codes now step at 153 us, after the pedestals are back, and runs at 155 us read the same. The last figures are in the README's CI run (tt) and doc/bank.md (slow_cold and fast_hot).

## Planted fault of the bank bias

The bank's configuration needed a slip in the bank bias that one of its short benches catches. The channel's bias_without_bypass patch (the filter's bypass switches left out), applied to the bank's DAC path in the settling bench at tt, stopped with 'timestep too small' at 8.5 us, trouble with node ibias, as it does in the channel's DAC settling bench at slow_cold and fast_hot, so it cannot serve. The bank's fault is filter_gates_on_vssa: the filter's six NMOS resistors keep the gate tie of the PMOS stack that they replaced (see "Resistor of the gate-line filter stops the time step" above), so the filter is open and the line is held by leakage alone once the bypass opens. The bank's leakage row reads 2212, 2709 and 1162 nA at tt, slow_cold and fast_hot with it (signoff sim on a patched copy), against 0.1 nA, and 0.026, 0.019 and 0.022 nA without it.

## Bank over its CPU budget

In the CI run of commit d8cdbf7 the bank's configuration took 2007 CPU-s against 1800. Run alone on this machine, the leakage bench took 90 CPU-s a corner with the default solver and 38 with KLU, with the same shift to 0.3 %; the settling bench 252 CPU-s at a largest step of 0.1 us and 176 at 0.5 us, its rows within 0.003 nA; the noise bench 115 CPU-s a corner, 110 of them in the whole bank's operating point (1331 Newton iterations of dynamic gmin stepping). KLU breaks the operating point (NaN after 4017 iterations) and .noise does not run with it; the direct Newton attempt (with itl1 1000 as well), gminsteps 0, a gmin factor of 100 (116 CPU-s) or 1000 (still running after 49 minutes, stopped), and reltol 1e-3 all took longer. The leakage and settling decks now use KLU and the larger step. The crosstalk bench's longer start-up adds about 20 us of the whole bank, and the new fault adds three leakage runs. In the CI run of commit d275f23 the bank's configuration took 1739 CPU-s, 29.0 CPU-minutes, within its 30. The channel's took 7274 CPU-s, 121.2 CPU-minutes against 120 (117.5 in CI d8cdbf7), with the amplifier's clamp; it stays listed in signoff/pending. A second CI run, of commit 5ba0a79 (comments only changed), gave the same figures but 17 % more CPU time: the channel 141.8 and the bank 32.0 CPU-minutes, so the bank's budget is listed again.

## Bias pins of the DAC path and the model's table held by ideal sources

The bank's DAC-path bench (bench/bank_dac_path.spice, used by bank_settle and bank_leakage) and the model's DAC table held each OTA and buffer bias pin with an ideal 1.2 V source from VDDA, in place of the blocks that the pin feeds. Each pin now drives the ota cell, held in reset with its output on its inverting input and 100 fF of INT wire, and the buffer cell with its input at VREF and 10 pF and 100 fF on OUT. VREF is 1.5 V through 1 kOhm, shared by the bank's eight columns. The channel's dac_step and dac_settle decks had the same ideal sources and now drive the same cells. The model's table did not move to six digits at tt, dac_step's samples did not move (1.03048 and 0.899424 LSB for the first two at tt), and bank_leakage read 0.0265, 0.0191 and 0.0224 nA at tt, slow_cold and fast_hot, as before. The settling decks' start-up had to change with it (previous section).

## Gain bench at fast_cold_low

At the crossing fast_cold_low (ff, bcs passives, 3.0 V, 0 C) the gain bench stopped with 'timestep too small' at 1.01 ms on node COL, as RST closes after the +250 nA low-gain line. A copy of that run with rshunt=1e12, as the crossings then set, stopped in the same place again (54 CPU-s), and the same deck with the crossings' present 1e15 runs through in 83 CPU-s with every row met (gain_ratio 4.9997, signal_low 221.37 nA, column_peak_low 1.936 V). At that edge INT stands at 0.446 V, the reset switch pulls COL down to 0.79 V, and COL is back at VREF within 0.6 us. The smallest time step there is 7.0 ps, against 6.8 to 8.3 ps at the other RST edges, so the circuit does not misbehave there. The stop belonged to the run with the 1 TOhm shunt, and the deck is unchanged. The crossing is now a row of doc/crossings.md, where every row of both gains was met.

## Model agreement at 1.2 uA

With the one shunt and the loaded bias pins, model_agreement read 0.065, 0.053 and 0.458 nA at tt (0.2, 0.635 and 1.2 uA), 0.079, 0.069 and 0.271 nA at slow_cold, and 0.042, 0.034 and 0.681 nA at fast_hot (`signoff sim signoff/enkor.toml model`, model and extracted array). At 1.2 uA the whole of it is at the first strobe, and the later strobes agree within 0.03 nA. At that strobe the first trial leaves +566 nA for 95 us, INT rails low and COL climbs to 2.785 V, the same on transistors and in the model within 1.5 mV. The array's output current is not linear in COL: its relative slope at code 127 is 333 ppm/V from 1.5 to 2.5 V, which the table measures as g_dac_rel, but 939 ppm/V from 1.5 to 2.785 V. At code 64 and 2.785 V the array sinks 631.33 nA where the model's linear term gives 630.84 nA, which accounts for the 0.46 nA at tt. The offset is the model's, a linear output conductance, and a second table point at the first trial's column level would remove it. It is left as it is, because the row is met at every corner and pedestal with the figure under 0.75 nA and only the first strobe, whose decision is never close, carries it.

## Crosstalk under the 1 POhm shunt

With the bank at 1e15 the crosstalk row read 0.038 nA at tt and 0.0385 nA at fast_hot in CI b447bbe, against 0.032 nA at tt in CI d275f23 and 0.034 nA at fast_hot in `make bank-corners` on the same commit, both at 1e13. Copies of the CI runs at tt and fast_hot with 1e13 read 0.032 and 0.034 nA again, so the change is the shunt's. At 1e13 the shunts of the filtered line's inner nodes pulled the line once the bypass opened, with the filter's 5 ms, so the three readings drifted in one direction by about 0.003 nA a line at tt and 0.004 nA at fast_hot. At tt the quiet, upper-rail and lower-rail lines read -0.9625, -0.9385 and -0.9305 nA at 1e13 against -0.9665, -0.9395 and -0.9285 nA at 1e15. That drift had partly cancelled both moves. At 1e15 the line holds, and the moves of 0.027 and 0.038 nA at tt, 0.007 and 0.021 nA at slow_cold and 0.0385 and 0.0295 nA at fast_hot are the bank's own, against 0.05 nA.

## Signal of the channel without the shunt's drift

In CI d275f23 the signal row read 0.9922, 0.9839 and 0.9731 nA at tt for 0.2, 0.635 and 1.2 uA, and its worst was 0.8893 nA at slow_cold and 1.2 uA. In CI b447bbe it reads 0.9962 to 0.9966 nA at tt at every pedestal, 0.906 nA at slow_cold and 1.107 nA at fast_hot, which is the nominal 10 pF over the corner's feedback capacitance (11.0 and 9.0 pF). A copy of the CI run at tt and 1.2 uA with 1e12 read 0.9731 nA and a residual of 1.297 nA again (1.393 nA at 1e15), so the change is the shunt's. The loss grew with the code, 0.8 % at 0.2 uA and 2.7 % at 1.2 uA, as a drift of the filtered line towards its dragged level between the dark and the lit line would make. The line itself was not probed in that copy. The worst signal now stands at fast_hot, 0.093 nA inside its upper limit, where it stood 0.089 nA inside the lower one.

## Planted fault bias_without_bypass under the 1 POhm shunt

With rshunt=1e12 the faulted dac_settle read 551 nA at tt and stopped with 'timestep too small' at 5.3 and 5.9 us at slow_cold and fast_hot. With 1e15 and no change of the deck it runs through at every corner and reads 605.2, 608.9 and 603.4 nA at tt, slow_cold and fast_hot (on a patched copy, extracted array), against 0.5 nA, so signoff now counts the change at every corner. With the ramped start of the deck that followed (section "One shunt of 1 POhm in every run") it reads 630.6, 629.0 and 632.2 nA.

## CI with every bank row at every corner

With the bank's settling, hold and crosstalk rows at every corner and the one 1 POhm shunt, `.ci/run` on a fresh clone of commit b447bbe, started with a load average of 0.34, took 169.0 CPU-minutes and 1510 s of wall time: the channel 111.5 CPU-minutes (1479 s), the bank 53.5 (1158 s) and the DAC array 3.4 (89 s). This is within the single budget of 190 CPU-minutes and 30 minutes. The channel took 106.1 CPU-minutes at 45afa23 with the 1 TOhm shunt, and its 5.4 CPU-minutes more were not split by bench. Of the bank's 28.5 CPU-minutes more than at 45afa23, about 22 are the settling and crosstalk benches at two more corners (about 210 and 450 CPU-s a corner), and most of the rest the amplifiers and buffers in the DAC-path decks. Without the mends of the section "One shunt of 1 POhm in every run" the same rows had taken 3486 s of wall time for the channel alone.

After the DAC step and settling decks took the amplifier and buffer cells and the settling deck its ramped start, `.ci/run` on a fresh clone of commit 1ae63a0, started with a load average of 0.50, took 171.1 CPU-minutes and 1549 s: the channel 113.1 CPU-minutes (1528 s), the bank 52.3 (1157 s) and the DAC array 5.3 (133 s). Every figure matched CI b447bbe but code_settle, which fell from 0.0424 to 0.0179 nA at tt and from 0.0561 (slow_cold) to 0.0203 nA (fast_hot) worst, since its deck no longer starts from a transient operating point.

## Clock tree of the eight-column sequencer over its fanout limit

The first flow run of enkor_bank_cal, with the channel's clock buffer spacing of 100 um, ended with one max-fanout violation. Setup and hold slack were met (3997.20 and 0.3666 ns at the slow corner, 3998.73 and 0.1265 ns at the fast). The sequencer's 94 flops fill 16 leaf clusters of at most 8, and over the 131 um core a spacing of 100 um placed no buffer below the root of the H-tree, so the root buffer drove all 16 leaf buffers, twice the Liberty limit of 8. flow/bank_config.mk sets a spacing of 50 um, which buffers every second level (21 clock buffers, 3 in each clock path, the root and middle levels driving 4 each). The routed sequencer then has no violation, 3997.23 ns of setup slack at the slow corner and 0.1154 ns of hold slack at the fast corner with the 5 % derate (`sh flow/run_flow.sh enkor_bank_cal`, 169 CPU-s, routed logic with the flow's parasitics). A spacing of 30 um gave 31 buffers and 5 in each path, which buys nothing. The channel's 38 flops need 8 leaf buffers, so its flow keeps the 100 um spacing and its figures.

## Bank calibration stalls at the first trial

The first runs of `make bank-calibration` (commit 2439f95) stopped advancing at 147.53 us at every corner, the clock edge at which the first trial applies code 64 to all eight columns. They ran on at full CPU without an error for over an hour. A copy of the tt deck that printed the logic's time at every clock edge sat at that edge for more than 30 minutes. Neither trtol 1 nor chgtol 1e-17 (the remedies of the earlier stalls on the array's stack nodes), nor 50 ns output edges on the bridges, nor a bypass opened 47 us before the trial, nor the comparators' outputs held away from the logic moved it. The analog bank alone passed the same step: all eight columns stepping from 0 to 64 through their level shifters in a copy of the crosstalk bench took 254 CPU-s to 95 us, with VCAS dipping to 0.937 V. The logic's harness alone, with no transistors, stalled at the same edge. Small decks of one Verilog module in d_cosim found the cause. An output port of up to 32 bits ran, and a port of 33 or more bits stalled as soon as more than 32 of its bits changed at one edge (64 and 128 bits happened to run). d_cosim's Icarus shim (ngspice's src/xspice/verilog/vpi.c) keeps each port's value as one 32-bit word. enkor_bank_cal's t and code ports are 56 bits wide, and the first trial changes 32 bits of t and 8 of code at once. The channel's ports are 7 bits wide and never met it. The harness now runs bench/bank_cal_cosim.sv, which passes the same bits out as one port a column, each of at most 7 bits, and the harness alone runs to 1.138 ms in 2.9 CPU-s. A second Icarus instance in the same ngspice run is not a way out, since libvvp then refuses to run again and ngspice crashes.

## Dummy rows of the DAC array as short strips

The ring of dummies above and below the units were full unit strips, 45.8 um each, which made the array 186.2 um tall for an edge effect of a few microns. They are now short strips (0.6 um pieces under 2 um gates, the same poly and active pitch as the units), and the cell is 123.95 x 103.00 um (12767 um2). `signoff run signoff/dac_array.toml` at commit 542be59 passed DRC, LVS and the fault, with dac_step from 0.8075 to 1.1453 LSB in 30 samples at tt (worst 0.8075, sample 3, extracted array), against 0.6854 to 1.096 (worst 0.6854, sample 29) in CI a282ef6. The worst moved by 0.12 LSB of its 0.185 LSB margin. The units did not change: after the new ring Magic numbers the extracted devices in another order (the two extracted device lists hold the same devices in different places), and signoff draws each sample's mismatch by device, so the 30 samples fall on other devices. It is a new draw of the same spread, not a change of the design. In CI 65adf40 the array's configuration read the same 0.8075 to 1.1453 LSB, and the channel's dac_step, whose deck also holds the extracted integrator, bias, tap and reference, 0.7864 to 1.189 LSB (worst sample 6), against 0.6854 in CI a282ef6, for the same reason.

## Every finger of a drawn device is a device in Magic's netlist

Magic extracts each gate stripe as a transistor of its own. The reference cell's diode (four stages of 254 fingers of the DAC unit's 0.6 x 10 um device) and its cascode mirror (four of 64) came out as 1301 devices where the schematic has 12, in every column, and the bias's filter capacitor and stacks as 376 where it has 31. A calibration at tt with every drawn cell from Magic's netlist had not ended after 9.5 minutes, against 4.9 minutes with only the array drawn, on the same loaded machine. tools/merge_parallel.py (make merged) folds the fingers of each device back into one fingered device: the same model, gate length, finger width, gate, bulk and pair of source and drain nets make one instance, with the widths, the finger count and the junction areas and perimeters summed, and every coupling capacitor kept. The kit's model takes the given areas for a fingered device, and its mismatch scales with the total gate area, so a merged device draws the spread of its fingers' mean. The configurations name build/merged/bias.spice and build/merged/reference.spice as these cells' extracted netlists, and signoff checks each against the schematic and against Magic's capacitance. The other drawn cells (integrator, comparator, tap, array) are simulated from Magic's netlist as it is. make merged gets Magic's netlist from layout/magic.toml, a configuration with only the two cells: `signoff extract` on a configuration that names an extracted netlist checks that file instead of writing Magic's.

## Bypass switch line coupled into the filtered gate line

The first tt runs with every drawn cell read code_settle 1.32 nA (limit 0.5 nA; 0.0179 nA with schematic cells) and model_agreement 2.31 nA at 1.2 uA (limit 2 nA; 0.458 nA). Both grew with the code: the DAC currents after the bypass opened were 0.2 % lower than the operating point of the same code. The extraction of the bias held 43 fF from PGATE to SETTLE, because the SETTLE bus ran beside the PGATE bus over the cell's 394 um. SETTLE falls by the full supply when the bypass opens, which moved the 100 pF line by 3.3 V x 43 fF / 100 pF = 1.4 mV, ten times the budget of the switches' own injection. The SETTLE bus now sits at the far side of the bus group from PGATE and ends above the switches that it drives. The extraction then holds no coupling from PGATE to SETTLE and 0.32 fF to settle_n, and at tt code_settle reads 0.0197 nA and model_agreement 0.441 nA (`signoff sim signoff/enkor.toml dac_settle` and `model`, extracted cells).

## Time step stalls at start-up with the drawn cells

With every drawn cell from its extraction, one calibration (tt, 0.635 uA, with the first bias drawing; and sample 7 of the mismatch runs in the first whole run) stopped with 'timestep too small' at 31.7 us, while VCAS rose, and the held line of the drift bench at 0 C at 57.8 us, where VCAS stood at 0.46 V on its way up and the half-LSB cell's drain fell by 0.12 V in the last step. Swapping any one of four drawn cells back to its schematic, or another maximum step, moved the stall away in one case and not in another, and neither gmin 1e-11, a supply without its 1 Ohm, 100 Newton iterations a step nor abstol 1e-14 ran all three through, so it has no single cause in one cell. The earlier stalls of these decks were on the array's stack nodes, which sit at a few nA. A charge tolerance of 1e-17 (default 1e-14) ran all three cases through, and so did 1e-16, but over a whole calibration at tt and 0.635 uA they took 510 and 431 CPU-s against 275 CPU-s, with the same residual, signal and code. The channel's decks that start the whole column from zero (calibration, drift, model replay and low-gain line, gain, power) now set chgtol 1e-17 for the first 100 us alone, stop there, go back to the default and resume: the same calibration took 232 CPU-s with the same figures, and the stalled sample ran through.

## The bank on the extracted integrator

With the drawn integrator in the bank, two of the bank's rows failed in the first whole run. bank_crosstalk read 0.068 nA at tt and 0.09 nA at fast_hot against 0.05 nA (0.038 and 0.0385 nA before), all of it in the reading with the neighbours at the upper rail (0.068 against 0.027 nA at tt). At tt the same bench gave 0.0385 nA with the integrator on its schematic and every other drawn cell extracted, and 0.067 nA with the integrator alone extracted, so the extraction of the integrator carries the move; its path between columns (the shared VREF, the supplies or the control lines) is not found yet. The bank's noise deck found no operating point at fast_hot: dynamic and true gmin stepping, source stepping and the transient fallback all failed, and the run ended on its 30-minute limit. With the integrator on its schematic the same deck converged by dynamic gmin stepping. Nodesets of every INT and COL at 1.5 V, gmin 1e-10, 500 Newton iterations, KLU, and the integrator's floating resistor-body node left out each still failed. The bank's configuration therefore keeps the integrator on its schematic, with the crosstalk at 0.0385 (tt), 0.021 (slow_cold) and 0.0375 nA (fast_hot) and the noise deck converging at every corner (`signoff sim` on a copy of the bank's configuration, extracted comparator, bias, tap, reference and arrays), and signoff/pending holds the bank on the extracted integrator as a part not built.

## Faults of the drawn bias and integrator

Three planted faults patched only a schematic (bias_without_bypass and filter_gates_on_vssa in ip/bias.spice, int_switch_nmos_alone in ip/integrator.spice). With the cells drawn, the benches simulate the extraction, so a schematic patch alone would leave the rows unmoved and fail LVS. Each patch now makes the same slip in the layout script too, so the faulted layout still matches its faulted schematic, and its fault builds the layout (and the merged netlist of the bias) again.

## Comparator offset of the drawn comparator

On the extracted comparator comparator_offset reads 11.87 mV (mean plus three sigma of 30 samples at tt, limit 12 mV), against 8.89 mV on the schematic in CI a282ef6, so the figure moved by almost all of its margin. The mean is 0.13 mV, so the drawing adds no systematic offset: the move is in the spread. Thirty samples set three sigma only to about 15 %, and the samples fall on other devices, since Magic splits the input pair into its fingers and numbers every device anew. With 90 samples of another draw (`--samples 90 --seed 7`, tt) the extracted comparator gave a sigma of 3.63 mV and the schematic 4.07 mV, both near the 4 mV of the comparator's budget. The drawn cell is therefore as good as its schematic, and the row sits close to its limit by design. A larger input pair would buy margin and put more kickback on INT and VREF; it was not tried. The row is met and left as it is.

## CI over its budget with six configurations at once

The first `.ci/run` on a fresh clone with every drawn cell (commit 7dcd84e, started at a load average of 0.93) passed, with every row of the channel and the bank met and the channel OPEN on its one listed fault, but took 289 CPU-minutes and 2633 s of wall time against 190 and 1800: the channel 10909 s user in 2582 s, the bank 5230 s in 1735 s, the DAC array 574 s, the comparator 331 s, the integrator 209 s and the bias 38 s. One calibration at tt and 0.635 uA, run alone beside the same run of commit 913c38e (the schematic cells with the extracted array), took 215 against 200 CPU-s, so the drawn cells cost 7 % a run. The rest was contention: all six configurations started at once, each on all 8 cores, and the load stood at 16 to 17 for most of the run, so every calibration took about 630 s of wall time and its CPU time grew with it. .ci/run now gives the channel 5 cores and the bank 3, and runs the four drawn cells' configurations one after another on one more core. The channel's comparator_offset row, which ran the same 30 samples of the same extracted comparator as the comparator's own configuration, now stands in that configuration alone. In CI 65adf40, with that split and started at a load average of 0.59, the same rows were all met again in 232.8 CPU-minutes and 2112 s: the channel 146.2 CPU-minutes in 2070 s, the bank 72.4 in 1813 s, and the four drawn cells' configurations 13.4 together. That is still over the budget, and it stands in signoff/pending. Against CI a282ef6 the channel's calibrations cost about 7 % more a run with the drawn cells, the bank 16 CPU-minutes more with eight extracted comparators and references, and the drawn cells' own configurations 8 more than the array's alone, which leaves the whole near 200 CPU-minutes even with no contention.
