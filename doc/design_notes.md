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
