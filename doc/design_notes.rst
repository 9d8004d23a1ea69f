Design notes
============

The channel
-----------

Clavik is built as the plan describes, with six analog blocks in SPICE, the control logic in SystemVerilog and
a top cell that only wires them. Every figure below is from the schematic with estimated wire loads, with the
kit's models at the typical corner unless a corner is named.

clavik_bias
   A delta-VBE cell of one and eight unit npn13G2 over 227 kohm of rppd runs at about 0.25 uA per branch. A
   start-up pulls the PMOS gate line low while a sense node is high and costs 3.9 nA once the core runs. Power-down
   clamps hold every mirror line at its rail with no DC path. Twenty NMOS legs of I3nom/16, seven switched by
   th0 to th6, make the trimmed current It. The balance DACs split 0.9 It by the eight steering bits and add 0.55 It
   to each side, once on the sink side (into i3p and i3n with I3) and once on the source side (into i2p and i2n),
   so I2/I3 does not follow the trim. I_cm/10 comes from nine PTAT copies and a VBE/R loop over 1.1 Mohm of rppd.

clavik_shift
   Each line has an lv inverter on vddd and an hv latch with NMOS set and reset inputs and weak cross-coupled
   PMOS keepers, followed by an hv output inverter. A shared detector senses vddd with an NMOS against a weak
   PMOS pull-up. Without vddd it blocks every set path and forces every latch low.

clavik_split
   Two matched PMOS level shifters lift the pin and vss by about 0.6 V. A 4:1 width ratio between them holds the
   pin near 50 mV. The amplifier drives the NMOS sink directly and the PMOS source through a follower and a
   translinear loop, with about 180 nA of quiescent current in each. NMOS replicas have their drains held at the
   pin's voltage by a second amplifier, and PMOS replicas share the main device's cascode. Cascoded mirrors combine
   the copies into +i, -i and \|i\|/4.

clavik_env
   The hold node carries 6 pF of cap_cmim and the gates of the PMOS output units. Two current comparators, one on
   \|i\|/4 and one on the floor (iref/25), each charge the hold node through a PMOS attack diode, which passes only
   the excess current. A current of about 0.2 nA releases it. Two outputs of five units each give I_b = 5 \|i\|/4
   peak, or 200 nA at the floor.

clavik_half and clavik_core
   Each half is the lossy log-domain integrator with Q1 to Q4 made of four separate unit npn13G2 each. Q1 and Q4
   sit on a rail that an eight-unit diode array lifts about 0.6 V above vss, so that the capacitor node X can be
   sunk by I3 + I2. The capacitor is 15.8 pF of cap_cmim from X to the rail. An NMOS follower from Y supplies the
   base current of Q3 and Q4, so none is drawn from the I2 or I3 nodes. An NMOS diode as wide as the follower
   holds Q3's collector one VBE above X, and the Q2 and Q4 cascodes take their gates from Y. A 96 fF capacitor on
   Y damps the I2 loop.

clavik_sub
   Four-unit PMOS diodes take i4p and i4n, and one-unit copies give i4/4. One copy goes straight to its own
   cascode source and the other reaches the opposite side through an NMOS mirror. I_cm comes from one PMOS
   reference over 510 kohm of rppd into ten-unit PMOS sources over 51 kohm on each side.

clavik_ctrl
   Decodes the two's-complement trim c into 3 - c thermometer legs, gates every output with en, and holds the
   balance code at 128 until the calibration search exists. Yosys maps it to the kit's standard cells, and
   scripts/netlist_spice.py writes cells/clavik_ctrl.spice from that netlist.

Figures at the typical corner
-----------------------------

The sign-off run of commit d04f486 in a fresh clone gave, at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Range over the corners
   * - channel gain_db
     - 0.151 dB
     - 0.059 to 0.231 dB
   * - gain_held_db - gain_floor_db
     - -0.372 dB
     - -0.366 to -0.370 dB
   * - ac f3db_khz
     - 97.7 kHz
     - 80.8 to 119.0 kHz
   * - thd thd_db
     - -57.6 dB
     - -56.0 to -59.3 dB
   * - thd output currents
     - 2.02 to 21.86 uA
     - 0.95 to 23.34 uA
   * - noise input_rms_na
     - 0.548 nA
     - 0.520 to 0.591 nA
   * - noise sub_share_na
     - 0.304 nA
     - 0.296 to 0.323 nA
   * - loops phase_margin_deg
     - 50.2 deg
     - 49.4 to 50.8 deg
   * - trim gain_db at c = -4 and +3
     - 0.167 and 0.128 dB
     - tt only
   * - idle supply_ua
     - 32.0 uA
     - tt only (single bench run after the fix below)

The step bench without mismatch (`signoff sim signoff/clavik.toml step --corner tt --samples 0`, before the
capacitor change) gave 80 nA before the step and 857 nA after it.

Departures from the plan
------------------------

The first full run put the untrimmed cutoff at 105.0 kHz at tt and 127.9 kHz at fast on the schematic, and
86.4 kHz at slow once its operating point converged, although the core alone with ideal currents gave
98.5 kHz. The most likely cause is the currents that clavik_bias delivers into X and Y, where the effective I3
is the difference of two separately mirrored currents. No run has isolated it. The capacitor of each half was raised from 14.8 to 15.8 pF, which puts the cutoff midway
between the corner limits (ac bench, schematic, 80.8, 97.7 and 119.0 kHz at slow, tt and fast). The corners leave under 1 % of margin on each side,
as the design review predicted, and the extracted core will lower the cutoff further, so the trim or a smaller
spread of I3 over the corners will be needed.

The idle current is 32.0 uA against the 34.9 uA of the plan, mainly because clavik_bias draws 2.0 uA of its
4.5 uA budget. The input-referred noise at the floor is 0.54 nA against 0.52 nA planned. The splitter gives
0.40 nA (0.35 nA planned) and the subtractor 0.30 nA.

The input nodes of the halves sit at 1.17 to 1.19 V at tt and fall to about 0.91 V at fast at the floor, below
the 1.2 V first agreed between the blocks. The whole channel works at fast, but the compliance of the
splitter's and the detector's outputs at that level was not checked on its own.

Design failures
---------------

Each entry gives what failed, its cause and the fix.

Q3 collector-emitter voltage of 1.5 V.
   With Q3's collector tied to Y, the collector sat a VBE plus a gate-source voltage above X. An NMOS diode as
   wide as the follower now feeds the collector from Y, which leaves Q3 at about one VBE.

Overshoot of 20 % in the I2 loop of each half.
   The loop through Y, the follower and Q3 had too little capacitance at Y. A 96 fF cap_cmim from Y to vss removes
   the overshoot at tt, slow and fast.

Envelope overshoot to 78 uA.
   A plain follower that charged the hold node from the comparator overshot at a step. The comparators now charge
   it through PMOS attack diodes that pass only the excess current.

Replica copies off by up to 5 % in the splitter.
   Devices of equal size with different finger widths do not match. Matched devices now use the same finger width.

Run-away of I_b with cascoded detector outputs.
   The cascode bias was kicked by the swing on sa. The cascodes were taken out, which leaves a ripple of 24.4 to
   26.0 uA on I_b at full scale.

Operating point with en low does not converge.
   With every block powered down, the whole channel's operating point failed (NaN at the start of gmin stepping,
   then a time step too small in the PTAT core's Q1). Each block alone converges. The transient benches therefore
   start from zero supplies, ramp them within 2 us and raise en at 10 us, which is also the order in use. The ac,
   noise and loop benches take their operating point with en high, which converges.

Time step too small when the bias starts.
   With reltol 1e-3 and a 200 ns time-step ceiling, the run stops at the rising edge of en_h with a time step
   too small in the PTAT core. A first time step of 10 ns (tran 10n) passes it. With trtol 1 the benches run about
   five times faster than with reltol 1e-4 and a 20 ns ceiling, and gave the same THD (-57.50 against
   -57.49 dB) and gain (within 1e-4 dB) over one cycle at tt. In the start bench the run still stops as vddd
   crosses about 0.64 V, where the shifters and the bias switch together, unless the default trtol and a 100 ns
   ceiling are used there. With rshunt=1e12 added, the start bench stops in some ramp cases as well, so it
   prints no figure yet, and the cause has not been found.

Idle bench stopped at the rising edge of en.
   In the sign-off run above, the idle bench with a 1 us time-step ceiling stopped with a time step too small
   at 11.4 us, as en_h rose. Its ceiling is now 200 ns, like the other transient benches, and it gives 32.0 uA.

Noise bench counted the ADC's own noise.
   The first noise run gave 0.84 nA, of which 0.64 nA was the thermal noise of the two 10 kohm loads. The loads
   stand for the ADC's input impedance, so they are noiseless in the noise bench (noisy=0), and the channel gives
   0.54 nA.

Loop-gain bench read a loop gain of -1.
   The first loop-gain runs gave exactly -1 at every frequency. The bench fixture's AC input source was still
   driving the channel while the probes injected. The fixture's AC amplitude is now a parameter that the loop
   bench sets to zero, and the break points moved to low-impedance nodes.

Gain at the floor 0.37 dB above the gain with the envelope held.
   The channel bench gives 0.336 dB at the floor (0.12 uA peak) and -0.036 dB with iref at 125 uA, a difference of
   -0.37 dB against the 0.3 dB that the design review asks. The core alone with ideal sources gave 0.004 dB, so
   the difference comes from the splitter's small-signal gain in its class-AB crossover or from the subtractor's
   copies at 50 nA. It is not fixed yet.

Step error after the step, without mismatch.
   The step bench at tt without mismatch gives 80 nA before the step and 857 nA in the first 5 us after it, then
   under 1 nA. The detector takes about 4.6 us to follow a step at a zero crossing, and half N is starved until
   it does. A direct k\|i\| path into I_b is listed in signoff/pending.

Supply tone at full scale.
   At tt without mismatch the 1 MHz tone gives 1.2 nA at the floor and 25.2 nA with 20 uA at 10 kHz. The cause is
   not located yet.

Detector still biased with en low.
   The reference current into iref kept clavik_env's floor path alive with en low, so the detector still sourced
   I_b into the halves. clavik_env now takes en_h, which pulls the hold node and both comparator nodes to vdd
   and so turns every output off.

Operating point at the slow corner.
   At -20 C the operating point of the whole channel with en high did not converge, so the ac, noise and loop
   benches gave no figure at slow. The sign-off options now add rshunt=1e12, a 1 Tohm conductance from every
   node to ground, which takes at most a few picoamperes at any node, and the slow corner converges (86.8 kHz
   before the capacitor change).

CPU time of the benches
-----------------------

Each bench was run alone at tt with `signoff sim signoff/clavik.toml BENCH --corner tt` on one core, with the
options of the sign-off configuration. The times are wall-clock times of that command on an otherwise loaded
machine, which include the operating point and every run of the deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the deck
     - Time at tt
   * - channel
     - three transients of 500 us
     - 5 min 40 s
   * - ac
     - operating point and .ac
     - 1 min 27 s
   * - thd
     - one transient of 800 us
     - 3 min 0 s
   * - step (one sample)
     - two transients of 425 us
     - 4 min 50 s
   * - step_crest
     - two transients of 450 us
     - 4 min 44 s
   * - noise
     - operating point and .noise
     - 2 min 4 s
   * - supply (one sample)
     - two transients of 200 us with a 50 ns ceiling
     - 5 min 47 s
   * - idle
     - one transient of 400 us
     - 1 min 5 s
   * - trim
     - two transients of 500 us
     - 4 min 2 s
   * - loops
     - 24 operating points and .ac sweeps
     - 15 min 35 s
   * - start
     - eight transients, 5.0 ms in all, with a 100 ns ceiling
     - stops with a time step too small; up to 25 min at a corner before it stops

A whole sign-off run holds about 75 deck runs, and the sampled step and supply rows alone take about 160 CPU
minutes, so CI takes about an hour (the spec check alone took 2655 s in the run above) on 8 cores, more than the 30 minutes aimed at. The time per step of the
whole channel is about 35 ms, against the 8 ms that the plan assumed.
