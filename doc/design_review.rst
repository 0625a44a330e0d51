Design review
=============

The plan of the channel was reviewed before design work started, by working
concrete cases through it at the worst corner. Each row below is a case that
failed the plan as first written, with the change that was made and the run
that now covers it. A case marked open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A unit of two 0.6 um x 10 um devices in series sits near an inversion
       coefficient of 1 at 10 nA, so its current sigma is 3.2 to 3.9 % and
       the 63 to 64 step misses 0.5 to 1.5 LSB in up to 60 % of 30-sample runs.
     - breaks dac_step
     - Each unit is four 0.6 um x 10 um devices in series (24 um2, unit sigma
       near 2 %). Every unit device is its own instance.
     - dac_step row, 30 mismatch samples at tt
   * - R2
     - The noise budget had no flicker term, and an ordinary mirror from
       IBIAS to the DAC gate line adds 0.17 nA on its own, since gate-line noise
       reaches all 127 units coherently.
     - breaks noise
     - Reference diode with the area and density of 254 units; every device
       from IBIAS to VBN sized for its flicker at full scale.
     - noise row; the noise bench prints the share of each device group
   * - R3
     - A gate line filtered below 50 Hz has not settled after the 100 us wait,
       so every decision is 1 and the search ends at code 127.
     - breaks residual
     - No RC filter on VBN. The reference diode sets the noise.
     - calibration bench with supplies ramped and cal_start 100 us later;
       vbn_settle_us from the dac_step bench
   * - R4
     - With the carry step at 1.5 LSB and an H cell 30 % low, the worst
       residual is 14.2 nA, which leaves no margin for decision errors.
     - thin margin
     - H is one unit with a second in series. The steps at all seven segment
       boundaries are printed.
     - residual row at 0.635 uA; dac_step boundary figures
   * - R5
     - With VDDD and rst_n up long before VDDA, a search started by rst_n
       decides while the integrator is not working and ends far from the
       pedestal without raising cal_range.
     - breaks the function
     - A search starts only on a rising edge of cal_start, which the
       controller raises 100 us after all supplies and IBIAS are in range.
     - calibration bench (VDDD first, VDDA 20 us later, cal_start 100 us
       after that); logic bench (cal_start high at reset starts nothing,
       rst_n during a search)
   * - R6
     - A ratioed level shifter at VDDA 3.6 V with VDDD 1.08 V has too little
       input drive to flip, so a control line sticks.
     - breaks the function at a legal point
     - The shifters are checked at ss and sf with VDDA 3.6 V and VDDD 1.08 V,
       at 0 C and 70 C.
     - level_shift bench in CI at the three corners; at ss and sf with
       VDDA 3.6 V and VDDD 1.08 V, at 0 C and 70 C, in the corner crossings
       run outside CI (doc/crossings.md)
   * - R7
     - With about 800 devices a calibration run takes minutes, and faults aimed
       at the calibration rows rerun all nine points.
     - breaks the CI time
     - Every fault is aimed at a short bench. One calibration run is timed.
     - CPU time recorded in the README
   * - R8
     - At VREF = 1.2 V the signal span is 1.0 V, and a follower with its well
       on VDDA has a gain near 0.79.
     - breaks signal_tt
     - PMOS follower with its n-well on OUT, VREF at 1.5 V.
     - swing row at slow_cold; signal and signal_tt rows
   * - C1
     - A loop broken at the OTA output lets the test source drive the switch
       and the 20 pF column, so the load pole leaves the loop gain. The
       reset loop then reads 85.0 degrees instead of 73.1 (tt).
     - false pass of phase_margin
     - Both loops are broken at the gate of the OTA's inverting input, with
       the output still driving switch, column and buffer.
     - stability bench; the comparison run is in the design notes
   * - C2
     - With RST low before the first trial and the DAC at code 0, the
       pedestal rails INT and charges the 20 pF column past the device
       rating within about 65 us.
     - device overstress
     - enkor_cal holds rst from rst_n until the first trial releases it.
     - logic bench, scenario reset (planted bug rst_idle_low in
       tests/test_logic.py); project row column_peak from the calibration
       bench's col_max_v
   * - C3
     - Nothing ties the channel's 40-cycle lines to the panel's row changes,
       so a row change can fall inside an integration.
     - breaks the readout
     - A synchronised line_start input begins each line with 2 cycles of
       reset, and rows change only while RST is held.
     - logic bench with line_start at several phases after the search
       (planted bug line_without_start in tests/test_logic.py); calibration
       bench, whose line starts from line_start
   * - C4
     - A controller that holds cal_start high until cal_done would start a
       second search on live rows if cal_start were read as a level.
     - wrong trim on exposed rows
     - A search starts only on a synchronised rising edge of cal_start. The
       edge detector's flops reset to 1, so a level already high at reset
       starts nothing.
     - logic bench with cal_start held past cal_done and high at reset
       (planted bug cal_start_level in tests/test_logic.py)
   * - D1
     - Switching four cascode-gate lines on at once (code 0 to 64) shares
       VCAS with 64 cascode gates and their lines. With no capacitor on VCAS
       the schematic array pulled it from 0.95 V to 18 mV (tt).
     - thin margin, grows with the drawn lines
     - VCAS is decoupled by 10 pF of cap_cmim in the bias block.
     - project row code_settle (DAC current 10 us after the steps 0 to 64,
       0 to 32 and 0 to 8, within 0.5 nA of its settled value) at every
       corner on the extracted array; dac_settle also prints vcas_dip_mv
   * - D2
     - A model compared with a transistor ramp at the model's own code can
       never see a late-settling code or a disturbed trial.
     - false pass of model_agreement
     - The model bench replays the model's seven trial codes and its final
       code on transistors with the logic's timing, from start-up, and
       compares the net integrator current at each strobe and on the first
       dark line.
     - model_agreement row, 0.73 nA worst (fast_hot 1.2 uA, CI ea57531)
   * - D3
     - The extracted array, the mismatch samples and the drift run raise the
       CPU time of CI beyond 120 CPU-minutes.
     - breaks the CI time
     - Dummies form no transistor, the comparator's offset samples use a
       short bisection deck, the DAC sweeps hold VCAS at each code before
       freeing it, the calibration bench reads both ramps on one line, the
       model builds all 128 codes from the lines alone (model_superposition),
       and one calibration run with the extracted array is timed.
     - CPU time of one calibration run (183 s on average over 33 runs)
       and of CI (113.7 CPU-minutes, the channel's configuration 110.1,
       CI ea57531) in the README
   * - D4
     - The worst residual of the budget, a pedestal just under a segment
       boundary with a large step there, is shown nowhere.
     - gap in coverage
     - residual_mismatch sits at 0.63 uA, the nominal 64-code threshold. The
       dac_step bench prints the worst residual that a pedestal at any of
       the seven boundaries would leave.
     - residual_mismatch row (8 samples); project row boundary_residual,
       at most 13.35 nA in 30 samples
   * - D5
     - A dummy drawn like a real unit keeps devices with floating diffusions,
       which LVS does not drop.
     - breaks LVS
     - Dummy active is drawn only beside the poly, so dummies form no
       transistor. Every dummy piece, its poly and the ring rows' gates are
       tied to VSSA, since floating islands stalled the simulator.
     - lvs of signoff/dac_array.toml (645 devices match)
   * - E1
     - The low-gain rows took 40 pF as exact. The feedback capacitance moves
       10 % with the corner (9.0 pF at fast_hot), so 40 pF would hold only
       227 nA of a 250 nA full scale there, a 200 nA read through the
       nominal capacitance would miss its 10 % band, and a full scale
       computed on the nominal capacitance would always pass.
     - breaks two low-gain rows at fast_hot; false pass
     - CF2 is four units of CF's geometry (50 pF in all, gain ratio 5). The
       full-scale rows apply a known net current and judge the straightness
       of the ramp that it gives. The 200 nA read keeps the signal rows'
       bands.
     - gain bench at every corner: rows gain_ratio (5.000), signal_low
       (181.2 to 221.3 nA), signal_low_tt (199.2 nA), low_full_scale
       (0.0051 % worst), low_full_scale_negative (0.0016 % worst) and
       column_peak_low (1.93 V worst), CI ea57531
   * - E2
     - In a bank of columns sharing one bias, the chain from IBIAS through
       the NMOS mirror and the PMOS diode reaches every column unchanged,
       about 0.011 nA of noise common to all columns, which an image shows
       as lines.
     - misses the bank's common-noise row
     - The shared PMOS gate line is filtered below 50 Hz, with a bypass
       closed by bias_settle from rst_n to the first trial, and each column
       has its own PMOS feed and reference diode.
     - bank_noise bench at every corner (signoff/enkor_bank.toml): rows
       bank_noise_common and bank_noise_own, the common part printed device
       by device; bank_leakage bench at every corner: row bank_leakage;
       bank_settle bench with the bypass opened 100 us after IBIAS: rows
       bank_settle and bank_hold (tt in CI, the other corners in
       doc/bank.md); the channel's dac_settle bench, which opens the bypass
       after the start-up wait, with the planted fault bias_without_bypass
       (caught at tt, open at the other corners); the bank's planted fault
       filter_gates_on_vssa, caught by bank_leakage at every corner
   * - E3
     - Columns share VSSA. A column at the upper rail draws about 88 uA less,
       and with VBN made at one end of the bank the far column's DAC moves by
       0.35 to 2.8 nA, against 0.05 nA for crosstalk.
     - breaks the bank's crosstalk row
     - Each column makes its own VBN and VCAS from a current, against its
       own VSSA. The crosstalk bench drives the neighbours to both rails.
     - bank_crosstalk bench: row bank_crosstalk, with the seven neighbours
       at the upper rail and at the lower rail (tt in CI, the other corners
       in doc/bank.md). A railed-low neighbour also dragged the shared VREF
       through its amplifier's input device; the amplifier's first stage is
       clamped since (doc/design_notes.md), and the row is met at every
       corner
   * - E4
     - A capacitance-only extraction drops the resistance of the bank's
       shared VSSA, VDDA, VREF and gate line, so the crosstalk bench would
       run on ideal nets.
     - false pass of the bank's crosstalk row
     - The bank's schematic keeps estimated resistance on those nets until
       the assembled bank is extracted with resistance.
     - bank_crosstalk bench on enkor_bank (ip/enkor_bank.spice, typed out by
       tools/gen_bank.py), which carries 20 mOhm of VSSA and of VDDA and
       10 Ohm of VREF a 200 um pitch. The taps sit in the bias, so the
       column currents run along the bank and the gate line stays inside
       the bias.
   * - E5
     - The budgets after the specification add up to 34 to 36 minutes of
       wall time in CI on 8 cores, and a 2-core machine cannot hold them.
     - breaks the CI wall-time aim
     - One ceiling for all of CI, 190 CPU-minutes and 30 minutes of wall
       time on 8 cores: the channel 120 CPU-minutes with the low-gain rows,
       the bank 30, the drawn cells together 20, build, tests, logic and
       flow 15. The 2-core claim is dropped.
     - CPU and wall time of CI recorded in the README at every landing;
       CI ea57531 took 113.7 CPU-minutes (the channel 110.1) and 19.9
       minutes of wall time
   * - F1
     - The simulator's node shunt acts as a leakage on the filtered gate
       line. At 1 TOhm an operating point drags the line, while a transient
       that settles it through the closed bypass does not, so the model's
       DAC table (an operating point) and its replay (a transient) saw two
       biases, and model_agreement read 1.21 nA at tt and 0.635 uA and
       1.80 nA at fast_hot and 1.2 uA, against 2 nA.
     - hides a model error behind an artefact; thin margin
     - One shunt of 1 POhm in every configuration, the one with which the
       bank's leakage row is judged. The runs that slowed or lost their
       operating point with it were mended in their decks (KLU, the filter's
       bypass closed for the first point, a ramped start-up of the bank's
       DAC path), never by another shunt (doc/design_notes.md).
     - model_agreement at every corner and pedestal, under 0.75 nA; the
       planted fault bias_without_bypass, which now runs through and is
       caught at every corner
   * - F2
     - The bank's settle, hold and crosstalk rows ran at tt alone in CI,
       with the other corners in a make target.
     - gap in coverage
     - The three rows at every corner in CI, and one budget for all of CI
       (190 CPU-minutes, 30 minutes of wall time on 8 cores), judged from a
       run on an idle machine.
     - signoff/enkor_bank.toml at tt, slow_cold and fast_hot; CI's CPU and
       wall time in the README
   * - F3
     - At the crossing of ff, 3.0 V and 0 C with bcs passives the gain
       bench stopped with 'timestep too small' at 1.01 ms, on COL, as RST
       closes after the +250 nA low-gain line. The crossings had not run
       since CF2 was added.
     - a row unmeasured at a corner that the ranges allow
     - The stop came with the 1 TOhm shunt and does not occur at 1 POhm, with
       the deck unchanged. The crossings run the gain bench and the
       channel's low-gain rows.
     - doc/crossings.md, every row of both gains at the five crossings
   * - F4
     - The bank's DAC-path bench and the model's DAC table held each OTA and
       buffer bias pin with an ideal 1.2 V source.
     - ideal stand-in between blocks
     - Each pin drives the ota cell, held in reset at VREF, and the buffer
       cell at VREF with the output load of the channel's benches. The
       channel's dac_step and dac_settle decks, which had the same ideal
       sources, drive the same cells.
     - bank_settle, bank_hold and bank_leakage; model_agreement and the
       model's other rows; dac_step, boundary_residual and code_settle
   * - G1
     - VDDA, VREF and IBIAS off and back with VDDD up and no rst_n: the next
       search ends at code 127, residual 732 nA.
     - datasheet wrong
     - The datasheet asks for rst_n before they return.
     - no bench runs it; datasheet, Calibration
