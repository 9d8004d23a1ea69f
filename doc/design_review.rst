Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and were given only the
specification and the plan. They worked concrete cases by hand and reported only faults that they could show.
A second review of the plan added the cases C1 to C4. The table gives each failing case, its severity, the fix
and the test or run that covers it. "Run" states whether that test has been run on the current circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 1
     - Outputs of I_cm +- (i4p - i4n)/2 double the gain (+6 dB), and at 20 uA peak each output would have to
       swing from -9 to +31 uA, which clips the PMOS output (THD near -22 dB).
     - Serious
     - The subtractor delivers I_cm +- (i4p - i4n)/4, so the transfer is unity.
     - channel bench at tt (gain_db), thd bench printing the least and greatest current of each output
     - Run at tt, slow and fast: gain 0.07 to 0.23 dB, outputs 0.94 to 23.3 uA at full scale.
   * - 2
     - A common-mode current formed internally and copied out with a ratio of about 11 multiplies its noise
       by 121 in power (1.07 to 1.4 nA at the floor), while a 1:1 copy takes the idle current to about 54 uA.
     - Serious
     - Folded-cascode subtractor fed from one shared, degenerated reference, so its noise is common mode,
       with the i4 copies summed at the cascode sources.
     - noise bench (input_rms_na and the subtractor share sub_share_na), idle bench
     - Run at tt, slow and fast: 0.54 nA at tt with a subtractor share of 0.30 nA; idle 32.0 uA at tt.
   * - 3
     - I_cm taken from the PTAT current falls to 8.5 uA at slow, so each trough asks for -1.5 uA and clips
       (third harmonic -31 dB), and rises to 15.2 uA at fast.
     - Serious
     - I_cm from a temperature-stable sum of PTAT and VBE over rppd, 12.1 uA at typical.
     - thd bench at slow and fast, printing the least and greatest output currents
     - Run: at slow the least output current is 0.94 uA, at fast the greatest is 23.3 uA; THD -55.9 and -59.3 dB.
   * - 4
     - The output transistor's base current (28 to 75 nA at 25 uA) drawn from a node carrying only I3 makes
       the gain at a 25 uA envelope 0.78 to 0.88 of the gain at the floor, so I_b no longer cancels (step
       error 0.56 to 0.94 uA without mismatch).
     - Serious
     - The loop transistors Q3 and Q4 of each half take their base current from a source follower, never
       from the I2 or I3 nodes.
     - channel bench repeated with the envelope held (iref at 125 uA), printing gain_held_db beside
       gain_floor_db; step bench with mismatch off and on
     - Run: gain_held_db - gain_floor_db is -0.37 dB at every corner, against 0.3 dB; open.
   * - 5
     - The kit gives each npn13G2 a 10 % area spread, so the halves differ by about 28 % in DC gain and leak
       delta * I_b / 2; a continuous balance loop settles differently in the dynamic and the held run.
     - Serious
     - Balance calibrated once after each rising edge of en at the full-scale bias, held in clavik_ctrl;
       at least four unit HBTs per loop position.
     - step bench with five samples at each corner (error before and after the step printed apart); the
       per-seed balanced-gain block bench and the 100-seed make target are not written yet
     - Run: 276 to 2130 nA over the samples with the balance at mid-scale; open until the calibration exists.
   * - 6
     - A balance state left over from power-down leaks about 7 uA at full scale until it settles, and no
       bench looked after an enable edge.
     - Serious
     - Calibration after every rising edge of en and every power-up; the output is specified once it ends.
     - start bench with the step applied after each ramp order and en edge (not written yet; the calibration
       is not built)
     - Not run; the calibration is not built.
   * - 7
     - The untrimmed cutoff had under 1 % of margin at the corners, and the trim could not reach the x1.24
       that slow needs.
     - Major
     - Untrimmed cutoff centred at 97.4 kHz on the extracted core; trim reversed to (16 - c)/16, spanning
       0.81 to 1.25.
     - ac bench at every corner (schematic now, extracted core later), crossings outside CI, the model's
       trim_error_pct
     - ac bench run on the schematic: 105.0 kHz at tt and 127.9 kHz at fast; the extracted core and the crossings are not run.
   * - 8
     - With vdd up and vddd at 0 V, a cross-coupled shifter comes up at random, so en_h and the trim legs may
       be high with en low.
     - Major
     - Every shifter holds its output low without a valid vddd.
     - start bench case with vddd absent for 1 ms, printing en_h_absent_max_v and vdd_absent_ua
     - Run in the start bench at every corner.
   * - C1
     - Calibration can run before vdd is valid, and the wrong code is then held.
     - Serious
     - clavik_ctrl is held in reset until a vdd-and-bias-valid signal from the analog side is high, and the
       search starts when both it and en are high; the start bench checks the balance after every ramp order.
     - not built yet (the calibration is pending)
     - Not built yet; listed.
   * - C2
     - The trim scaled only I3, so the channel gain moved by -1.9 to +1.8 dB over the trim codes.
     - Major
     - The balance DAC takes its reference from the trimmed I3 current, so I2/I3 stays constant.
     - trim bench at tt (row trim_gain), channel gain at the trim codes -4 and +3
     - Fixed. Run: 0.17 and 0.14 dB at tt.
   * - C3
     - A step at a zero crossing hides the detector's attack delay; at the crest each nanosecond of lag costs
       about 6 nA of output error.
     - Serious
     - A direct k\|i\| path into I_b in parallel with the peak hold, with a lag below 30 ns; not built yet.
     - step_crest bench at tt (row envelope_step_crest), the step applied at the crest
     - Still open and listed.
   * - C4
     - Calibration leaves the common gain of the halves uncorrected, so parts with a gain above 1.10 clip at
       full scale at the slow corner.
     - Major
     - Raise I_cm toward 14 uA if the calibrated common gain clips; decided once the calibration sets that gain.
     - thd bench with mismatch samples at every corner (not in CI yet)
     - Still open and listed.
