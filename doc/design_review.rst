Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and were given only the
specification and the plan. They worked concrete cases by hand and reported only faults that they could show.
A second review of the plan added the cases C1 to C4. The first whole channel was then read as netlists and run
at tt, which gave the findings 9 to 14, and the plan revised after them was reviewed once more, which gave the
findings 15 to 19. The landed channel with its core drawn was run whole and read, which gave the findings 20 to 28,
and the revised budgets were reviewed by hand, which gave the findings 29 to 33. A run of the channel with a signal present gave finding 34. The table gives each failing case, its severity, the fix and the test or run that covers it.
"Run" states whether that test has been run on the current circuit, and in which run.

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
     - Run in the sign-off run of commit 14c3012 (extracted core): gain -0.083 to 0.056 dB over the corners, outputs 1.10 to 23.35 uA at full scale.
   * - 2
     - A common-mode current formed internally and copied out with a ratio of about 11 multiplies its noise
       by 121 in power (1.07 to 1.4 nA at the floor), while a 1:1 copy takes the idle current to about 54 uA.
     - Serious
     - Folded-cascode subtractor fed from one shared, degenerated reference, so its noise is common mode,
       with the i4 copies summed at the cascode sources.
     - noise bench (input_rms_na and the subtractor share sub_share_na), idle bench
     - Run in the sign-off run of commit 14c3012: 0.531 to 0.609 nA, subtractor share 0.305 to 0.337 nA; idle 32.5 uA at tt.
   * - 3
     - I_cm taken from the PTAT current falls to 8.5 uA at slow, so each trough asks for -1.5 uA and clips
       (third harmonic -31 dB), and rises to 15.2 uA at fast.
     - Serious
     - I_cm from a temperature-stable sum of PTAT and VBE over rppd, 12.1 uA at typical.
     - thd bench at slow and fast, printing the least and greatest output currents
     - Run in the sign-off run of commit 14c3012: least output current 1.10 uA at slow, greatest 23.35 uA at fast; THD -55.3 and -58.2 dB.
   * - 4
     - The output transistor's base current (28 to 75 nA at 25 uA) drawn from a node carrying only I3 makes
       the gain at a 25 uA envelope 0.78 to 0.88 of the gain at the floor, so I_b no longer cancels (step
       error 0.56 to 0.94 uA without mismatch).
     - Serious
     - The loop transistors Q3 and Q4 of each half take their base current from a source follower, never
       from the I2 or I3 nodes.
     - channel bench repeated with the envelope held (iref at 125 uA), printing gain_held_db beside
       gain_floor_db; step bench with mismatch off and on
     - Run: gain_held_db - gain_floor_db was -0.37 dB. The subtractor's cross mirror, cascoded, took it to
       -0.19 dB at tt (channel bench, extracted core); -0.178 to -0.185 dB over the corners in the sign-off run of commit 14c3012. The step row with mismatch waits for the calibration (row 5).
   * - 5
     - The kit gives each npn13G2 a 10 % area spread, so the halves differ by about 28 % in DC gain and leak
       delta * I_b / 2; a continuous balance loop settles differently in the dynamic and the held run.
     - Serious
     - Balance calibrated once after each rising edge of en at the full-scale bias, held in clavik_ctrl;
       at least four unit HBTs per loop position.
     - step bench with five samples at each corner (error before and after the step printed apart); the
       per-seed balanced-gain block bench and the 100-seed make target are not written yet
     - Run in the sign-off run of commit 14c3012: 2032 to 3134 nA over the samples with the balance at mid-scale; open until the calibration exists.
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
     - ac bench at every corner on the extracted core, the core bench (core_cutoff), the crossings outside CI,
       the model's trim_error_pct
     - Run in the sign-off run of commit 14c3012: 80.4, 97.3 and 119.5 kHz at slow, tt and fast on the extracted core, under 0.5 % of margin at each end. core_cutoff gives 76.3 kHz at slow and is listed. Crossings run outside CI: 78.1 and 123.1 kHz at the two crossings of passives against temperature, as foreseen; the trim covers both.
   * - 8
     - With vdd up and vddd at 0 V, a cross-coupled shifter comes up at random, so en_h and the trim legs may
       be high with en low.
     - Major
     - Every shifter holds its output low without a valid vddd.
     - start bench case with vddd absent for 1 ms, printing en_h_absent_max_v and vdd_absent_ua
     - Run in the start bench: en_h stays below 1 uV with vddd absent, and vdd draws under 1 uA, at every corner (start bench).
   * - 9
     - The bias fell below the input: at 200 nA peak half P's input node fell 0.53 V below the rail at every
       trough, and after a step at a zero crossing half N's fell 0.64 V below it for about 4 us while the hold
       slewed (step error 80 nA before and 857 nA after, without mismatch).
     - Serious
     - I_b = max(I_hold, k·\|i\|) through an excess stage beside a detector with no dead zone.
     - half_min_na of the channel, thd and step benches at every corner; the step bench without mismatch;
       thd.vce_max_v at slow
     - Run in the sign-off run of commit 14c3012: half_min_na 66 to 109 nA in the channel bench, about 5.1 to 5.4 uA at full scale in the thd bench, 9.5 to 81 nA over the step samples; thd.vce_max_v 1.042 V at slow. Without mismatch the step bench gave 72.3 nA at tt.
   * - 10
     - The 1 MHz supply tone grew with the signal (25.2 nA at 20 uA peak at tt without mismatch), from the
       steering switches of clavik_bias, whose gates carried vdd for one half and not the other.
     - Serious
     - The same branch structure and switch gate drive for both halves at every code, from a quiet rail.
     - supply bench at every corner with mismatch; make supply-shares
     - Run: make supply-shares gave 2.55 nA at 20 uA peak at tt without mismatch (25.4 nA before). The supply bench with mismatch still gives 6.3 to 44.6 nA in the sign-off run of commit 14c3012, from the part common to both halves' I2 acting through their raw mismatch; listed.
   * - 11
     - A comparator on i4p - i4n would leave the subtractor's copies, each carrying I_b/4, outside the balance.
     - Serious
     - The comparator senses the imbalance after every copy that carries I_b.
     - the balance bench's residual output offset per seed; the step row with five samples at every corner
     - Not built yet (clavik_comp and the calibration are listed).
   * - 12
     - The halves' time constants are set by the difference of separately mirrored sub-microampere currents,
       and a 5 % difference leaks about 230 nA a few microseconds after a 25 uA step of I_hold.
     - Major
     - Mirrors of I2 and I3 sized so that the net current at X matches within about 2 % (1 sigma).
     - the balance bench's time constant per seed; error_after_na of the step bench
     - Not built yet; listed (time_constant_match, balance_seeds).
   * - 13
     - The start bench stopped with a time step too small in the PTAT core as vddd crossed about 0.64 V, so
       startup and collector_startup had no figure.
     - Serious
     - The shifters' vddd detector releases the latches above every latch's set point; the floating midpoint
       of its pull-up and its slow keeper are gone.
     - start bench printing failures and vce_max_v at every corner
     - Run in the sign-off run of commit 14c3012: slow and fast run every case (no failure), tt stops in the 1 ms ramp with vdd first; listed.
   * - 14
     - 35 ms a time step of the whole channel, an hour a sign-off run, from 439 PSP devices in clavik_bias.
     - Major
     - One device per group of MOS units in the schematic (149 devices in clavik_bias, 19 in clavik_sub).
     - CPU time of every bench in the design notes; CI's own time
     - Run: the sign-off run of commit 14c3012 took 51 min 14 s on 8 cores (308 CPU minutes) against 30 aimed at; listed (ci_time).
   * - 15
     - A summed direct term I_hold + \|i\| would leave the step row blind to the mismatch of the two \|i\|
       copies, about 199 nA at 2 % and 298 nA at 3 %.
     - Serious
     - The maximum, taken by an excess stage that is zero in steady state.
     - step bench with five samples at every corner
     - Run in the sign-off run of commit 14c3012: 2032 to 3134 nA with the balance at mid-scale; the excess stage's own mismatch cannot be told apart until the calibration exists.
   * - 16
     - With the input present at the en edge, each decision of the search depends on the input's phase.
     - Major
     - ±i parked and I_b forced to 25 uA during the search.
     - start-bench case with a full-scale input at the en edge, its code against the code with no input
     - Not built yet; listed (start_step, calibration_search).
   * - 17
     - Calibration in every transient would break the CI budget.
     - Major
     - 8 bits of about 10 us, the search through d_cosim, one calibrated step run timed first.
     - CPU time of every bench and CI's own time
     - Not built yet; the timing waits for the calibration.
   * - 18
     - The end of calibration steps I_hold in both halves and leaks through their time-constant difference.
     - Major
     - The halves' I_hold feed switched to clavik_bias during the search and handed back over at least 30 us.
     - step bench's error_before_na; idle bench after calibration
     - Not built yet; listed (calibration_search).
   * - 19
     - A comparator nulling the output at 25 uA would calibrate the I_cm mismatch into the halves' gain.
     - Minor
     - Decide on the change of the output between I_hold = 5 and 25 uA, auto-zeroed at 5 uA.
     - the balance bench's residual offset per seed; error_before_na over the samples
     - Not built yet; listed (clavik_comp).
   * - 20
     - Before the calibration a sign-off run takes 141 to 308 CPU minutes, and the calibration adds 0.1 to
       0.2 ms to every transient, which put a change that carried it past CI's 120 minutes.
     - Serious
     - Benches cut to windows as long as each figure needs, no deck over 8 minutes, each changed bench run at
       tt before and after.
     - CPU time of every bench at every corner and of the whole run, in the design notes
     - Run on ddf8106: 83.4 CPU minutes against 147.9 for the landed commit on the same machine (56 %). Run on
       676534e: 70.4 CPU minutes alone, 86 % of c88639e's benches in runs side by side, about half of the
       landed commit's; the longest deck is the loop bench at fast (4.7 minutes). A third is not reached,
       listed (ci_time).
   * - 21
     - The start bench stops at tt in the 1 ms ramp with vdd first (655 us, Q1 of the PTAT core), and a pace
       source works round a stop of the same kind after en with its cause unknown.
     - Serious
     - A vddd detector whose trip holds above every latch set point, and the stop mended in the circuit; then
       the pace source removed or kept with its cause.
     - start bench at tt, slow and fast
     - Run on 676534e: the start bench without the splitter and the detector runs every case at every corner
       at a 1 us ceiling with reltol 1e-4 (0 failures, 0.915 to 1.044 V). The detector releases 98 to 180 mV
       above the latches' set point at every corner and vdd from 2.0 to 3.6 V, and at the stop that a 1 us
       ceiling gives with reltol 1e-3 nothing moves in the bias; the stop follows the size of the time step as
       the latches release. Its cause in the circuit is not found. The pace sources stay, at 50 ns for 3 us
       after en and over the channel benches' supply ramps, and their comments say what was seen (design
       notes, Design failures, Start bench at a coarser time step).
   * - 22
     - 50 us after en falls 18.2 uA flows at slow and 2.7 uA at tt.
     - Major
     - Find the node and mend it; print the supply current 20 us after en falls at every corner, held to 1 uA.
     - idle bench, off_ua at every corner (row power_down of the project's own)
     - Fixed: the detector's clamp bias vq and the subtractor's icm are pulled to vdd with en low. Run on
       c88639e: 0.101, 0.088 and 0.458 uA at tt, slow and fast (row power_down).
   * - 23
     - The untrimmed cutoff misses at two crossings (78.1 kHz with wcs passives, ff MOS and 105 C; 123.1 kHz
       with bcs passives, ss MOS and -20 C), and the open items did not say so.
     - Minor
     - Both listed with their figures until the trimmed cutoff on the model covers them.
     - signoff/pending (crossing_cutoff_hot, crossing_cutoff_cold); the model's trimmed cutoff
     - Listed. The model is not written.
   * - 24
     - At the crest a step leaves half N starved for about 0.2 us, and the output errs by -1341 nA.
     - Serious
     - Gain ahead of the excess diode, so that I_b follows a step within about 30 ns.
     - step_crest bench (row envelope_step_crest); steps at phases between the zero crossing and the crest
     - Run on 676534e: 1513 nA at tt (1354 nA before the core's drains moved to vc). Not mended; listed
       (excess_speed).
   * - 25
     - The core bench feeds the core from ideal sources into an ideal level, and core_cutoff misses at slow
       (75.98 kHz).
     - Major
     - Load the core with clavik_sub's input devices and feed each half the channel's bias; raise the
       splitter's input pole.
     - core_cutoff in signoff/core.toml
     - Mended with the splitter's lift (row 34): the core bench, extracted, gives 81.06 to 118.41 kHz.
   * - 26
     - In every mismatch draw the held run sits 2.3 to 3.3 uA below zero, so a part of the leak has one sign.
     - Major
     - Find the copy that carries it before the balance DAC is sized.
     - balance bench (not built yet); the step bench's held run
     - Read from the step bench of the sign-off run of 676534e: the held run sits at +2.82, -3.57, -0.68,
       +1.34 and +2.50 uA at tt, so these draws have both signs. An operating point held at 25 uA (schematic
       core, five draws) puts the whole offset on the halves' output units Q4 against their input units Q1,
       with the inputs equal within 0.4 %; no path that is not symmetric shows. The balance bench is not built.
   * - 27
     - The excess copies carry 10 to 20 uA of I_b unmatched while the hold attacks, which leaks 135 to 270 nA
       (1 sigma) that the calibration cannot see.
     - Serious
     - Form I_b once and copy it to both halves through one matched pair, or bound the copies' mismatch by area.
     - step bench with five samples at every corner once the calibration is in
     - Not built.
   * - 28
     - The supply figure took the 1 MHz bin alone and left out 71 to 132 nA rms in each sideband that the tone
       puts on the signal.
     - Serious
     - Count every component within a few signal frequencies of 1 MHz over whole signal periods; find the block
       whose gain moves with vdd and hold the gain within 0.1 % for the tone's 14 mV peak.
     - supply bench at every corner and sample, make supply-shares
     - The measure is corrected (102 to 194 nA with mismatch on 16ae461, 158.9 nA at tt without). make
       supply-shares with the same measure names clavik_core (112.6 nA), clavik_sub (68.9) and clavik_bias
       (32.6). The core's drains now take a filtered supply: 47 to 95 nA with mismatch on 676534e, 72.4 nA at
       tt without. The rest is traced in small signal to the core's output admittance at 1 MHz, which scales
       with each half's current: the subtractor's input diodes carry the tone to op and MC4's gate-drain
       capacitance to Y. Three changes of the drawn core were tried on its schematic (7.9 to 54.2 nA, but the
       one that meets 10 nA puts the cutoff at 58.7 kHz); a fix needs a new layout of the core; listed
       (supply_tone).
   * - 29
     - 101 transient runs start with en rising, and at 0.1 to 0.2 ms each the calibration takes the total past
       120 CPU minutes on the faster machine.
     - Serious
     - The limit stated as 100 minutes of wall time on 2 cores of the slower kind; benches cut to a third first;
       each deck calibrates once.
     - CPU time of every bench and of the whole run, in the design notes
     - Run on 676534e (row 20). The calibration is not built.
   * - 30
     - A DC input in place of the sine would put the gain modulation exactly on 1 MHz and measure another
       figure.
     - Serious
     - Keep the 10 kHz sine, count the sidebands, and hold both windows in one run.
     - supply bench at tt before and after the change
     - Run: 0.956 and 158.9 nA before, 0.985 and 158.9 nA after (design notes, Simulation cost).
   * - 31
     - The start-step cases on the whole channel would push the start deck to 19 to 42 minutes a corner.
     - Serious
     - The start bench without the signal path; the step after power-up in a bench of its own.
     - start bench and start_step bench at every corner, each under 8 minutes
     - The start bench is cut and runs in 3.1 to 3.3 minutes a corner on ddf8106, 6.3 to 8.1 minutes with
       every core busy on af23b36 and later; start_step is not built.
   * - 32
     - Each bit of the search needs two settlings of about 10 us at slow, not one.
     - Serious
     - About 20 us a bit, 0.2 ms for the calibration, and every budget costed at 0.2 ms.
     - balance bench at slow with five samples, 100 seeds
     - Not built.
   * - 33
     - A baseline CI run and a full CI before each landing do not fit a session on 2 cores.
     - Major
     - The baseline from one run of the landed commit in the background, each landing its own stop, long seed
       runs as make targets.
     - the time of each landing's CI in the design notes
     - The baseline ran once beside the work (36 minutes on 8 cores); the landing's run is in the design notes.
   * - 34
     - With 2 uA or +-16 uA steady the cutoff fell 4 to 8 %, to 74.53 kHz at slow; with -1 to -3 uA it rises over 120 kHz at fast.
     - Minor
     - Splitter gm at the floor raised, core coupling cut, capacitor recentred, hold margin so the excess copies rest.
     - ac bench with nine steady inputs from 10 Hz, row cutoff_signal
     - Missed at fast: 120.37 kHz with -1.5 uA; slow and tt hold (80.40 kHz at slow).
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
     - An excess stage that adds k·\|i\| - I_hold to I_b whenever it is positive; built, but it follows a step
       in about 0.15 to 0.3 us, not 30 ns.
     - step_crest bench at tt (row envelope_step_crest), the step applied at the crest
     - Run at tt: 1346 nA against 200 nA; listed (excess_speed).
   * - C4
     - Calibration leaves the common gain of the halves uncorrected, so parts with a gain above 1.10 clip at
       full scale at the slow corner.
     - Major
     - Raise I_cm toward 14 uA if the calibrated common gain clips; decided once the calibration sets that gain.
     - thd bench with mismatch samples at every corner (not in CI yet)
     - Still open and listed.
