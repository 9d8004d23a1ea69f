Notes on clavik_bias and clavik_shift
=====================================

Every figure here is from the schematic with estimated wire loads, at tt without mismatch unless a corner is
named. Commands run from the project root.

The blocks
----------

clavik_bias
   The PTAT core, start-up and power-down clamps are as before. Every group of MOS units that shares gate,
   source and drain is one device of the group's total width with one finger per unit, so the kit draws one
   mismatch sample of the group's area. The npn13G2 units, the seven switched trim legs and every bit of the two
   balance DACs stay separate devices. The thirteen fixed trim legs are one 13-finger sink behind one 13-finger
   on-switch. The block holds 149 MOS devices, against 439.

   Both steering switches of every balance bit take their gates from inverters on a quiet rail vq. vq is three
   NMOS diodes in series at one 50 nA core copy, about 2 V, held by 0.6 pF of cap_cmim to vss. The P switch of bit
   k is driven by bq\ *k* and the N switch by bhb\ *k*, both swinging between vss and vq, so each half sees the same
   gate drive at every code and neither sees the supply through a gate. The fine line nl is now a direct copy of
   pt (1.125 units into a sixteen-unit diode), built like the nb line, in place of a copy of nb through an extra
   PMOS diode.

clavik_shift
   The vddd detector is an NMOS of w = 0.3 um, l = 8 um with its gate on vddd against one PMOS pull-up of
   l = 300 um with its gate on vddd. It has no hysteresis. It releases the latches at 0.86 V of vddd at tt,
   0.91 V at slow and 0.77 V at fast. The cross-coupled keepers of the latches are 15 um long, so the set NMOS of
   a high input wins from 0.63, 0.72 and 0.49 V. Without vddd, every set path is open and every reset is forced,
   so en_h, th0 to th6 and bh0 to bh7 are held low.

clavik_sub
   The four-unit input diodes and the ten-unit common-mode sources are one device each. The block holds 19 MOS
   devices, against 43. The planted fault that halves the side P input diode follows the merged device.

Simulation cost
---------------

CPU time (user time of `signoff sim signoff/clavik.toml BENCH --corner tt`, one core). Before is commit a5af791,
after is the merged netlist with the quiet rail.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Figure before
     - Figure after
   * - channel
     - 4 min 44 s
     - 3 min 22 s
     - gain_db 0.151 dB
     - gain_db 0.146 dB
   * - ac
     - 48.9 s
     - 32.0 s
     - f3db_khz 97.73 kHz
     - f3db_khz 97.70 kHz
   * - idle
     - 1 min 28 s
     - 49.7 s
     - supply_ua 32.04 uA
     - supply_ua 32.07 uA
   * - start
     - 13 min 43 s, stops
     - 12 min 0 s, stops
     - no figure
     - no figure

The quiet rail adds 50 nA to the idle current.

Supply tone shares
------------------

`make supply-shares` applies 10 mV rms at 1 MHz to one block's vdd pin at a time through
benches/clavik_top_supplies.spice, a bench-side copy of the top level with one vdd pin for each block, and then
to all of them. It runs at tt without mismatch, at the floor and at 20 uA peak, 10 kHz, and prints the output
tone in nA rms over 100 to 200 us. Before is commit a5af791 with the same bench files (34 min 21 s of CPU time
on two cores), after is the committed netlist (17 min 15 s).

.. list-table:: Output tone in nA rms, tt, no mismatch
   :header-rows: 1

   * - Tone on
     - Floor, before
     - Floor, after
     - 20 uA, before
     - 20 uA, after
   * - clavik_bias
     - 0.14
     - 0.14
     - 30.35
     - 1.71
   * - clavik_shift
     - 0.03
     - 0.01
     - 4.75
     - 0.26
   * - clavik_split
     - 0.68
     - 0.68
     - 0.64
     - 0.64
   * - clavik_env
     - 1.29
     - 1.29
     - 0.02
     - 0.02
   * - clavik_core
     - 0.52
     - 0.52
     - 0.37
     - 0.36
   * - clavik_sub
     - 0.88
     - 0.88
     - 0.34
     - 0.31
   * - all blocks
     - 1.09
     - 1.31
     - 25.39
     - 2.55

The fractional change of each current that clavik_bias delivers was also taken from an .ac analysis at the
operating point with en high and no input (1 MHz, per volt on the bias supply):

.. list-table::
   :header-rows: 1

   * - Current
     - Before
     - After
   * - I2P, I2N
     - 0.277, 0.052
     - 0.277, 0.283
   * - I3P, I3N
     - 0.123, 0.270
     - 0.123, 0.119
   * - gain I2/I3 of half P less that of half N
     - 0.231
     - 0.017

The common part that remains, about 0.28 per volt on I2, comes from the PMOS diode nodes dp and dn, whose
capacitance to vss keeps them from following vdd at 1 MHz. It reaches the output only through the mismatch of
the halves and is not cascoded yet.

Start-up
--------

The start bench (`signoff sim signoff/clavik.toml start --corner CORNER`, schematic) still stops with a time
step too small in some cases at every corner, so it prints neither start.failures nor start.vce_max_v. The
table gives each case's end: the vdd current over its last 20 us where the run completed, or the time at which
it stopped. Every run is on the committed netlist.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - vdd first, 1 us
     - 30.92 uA
     - stops at 52.6 us (en edge)
     - stops at 50.3 us (en edge)
   * - vddd first, 1 us
     - 30.93 uA
     - 27.12 uA
     - 37.04 uA
   * - vdd first, 100 us
     - stops at 221.1 us
     - stops at 234.2 us
     - stops at 207.7 us
   * - vddd first, 100 us
     - 32.01 uA
     - stops at 201.2 us
     - 37.38 uA
   * - vdd first, 1 ms
     - stops at 652.8 us
     - stops at 817.8 us
     - stops at 470.9 us
   * - vddd first, 1 ms
     - 32.67 uA
     - stops at 640.8 us
     - 38.13 uA
   * - vddd absent for 1 ms
     - stops at 1011.9 us, after vddd returns
     - 28.19 uA
     - stops at 10.4 us (vdd ramp)
   * - en edges
     - 31.70 uA with en high, 0.34 uA with en low, stops at 200.2 us (second en edge)
     - 27.13 uA
     - stops at 50.3 us (en edge)

With vddd absent at tt, en_h stayed below 2 nV and vdd drew 44 nA from 0.5 to 1 ms. The largest npn13G2
collector-emitter voltage in the runs, completed or not, was 0.99 V (tt), 1.06 V (slow) and 0.89 V (fast). Run
times were 12 min 0 s (tt), 10 min 25 s (slow) and 7 min 14 s (fast).

Design failures
---------------

Start bench stopped as vddd crossed 0.64 V (schematic).
   The vddd detector released the latches at 0.643 V (tt), below the 0.674 V at which the set NMOS of a high
   input overcomes its keeper. Every latch with a high input then crept with vddd, and en_h, th and bh rose
   through the bias's switching levels together while the bias started. In a deck of clavik_shift alone on a
   100 us vddd ramp, en_h now flips within 3 mV of vddd of the detector at every corner, and the release points
   (0.86, 0.91 and 0.77 V) sit at least 190 mV above the latch set points and 170 mV below the 1.08 V of the slow
   corner.

Floating midpoint in the detector pull-up (schematic).
   The pull-up was two 150 um PMOS in series. During a 1 us vdd ramp with vddd at 0 V their midpoint reached
   -16 V in a deck of clavik_shift alone, because nothing but the two long channels' charge set it. One 300 um
   device replaces them, and absent_raw follows vdd.

Stall at the detector's own switching point (schematic).
   The detector had a regenerative keeper on absent_raw with a time constant of a few hundred nanoseconds. With
   en held low, a 45 us deck of the whole channel that ramps vddd at the rate of the 100 us case stopped with a
   time step too small as the detector switched, at four start levels of vddd. Without the keeper the same deck
   passes at all four.

Start bench still stops (schematic, open).
   The runs stop at two kinds of event: where the shifters release their latches during a slow vddd ramp with
   vdd already up (tt, slow, fast), and at a rising edge of en_h with both supplies up (tt, slow, fast). The trouble
   element reported is nearly always Q1 or Q2 of the PTAT core. A 45 us deck of the whole channel that ramps vddd
   at the 100 us rate reproduces the first kind in 30 s. In it the run passes with a 20 ns time-step ceiling or
   with reltol 1e-4, and stops with ceilings of 100 and 500 ns, with 200 Newton iterations per time point and
   with gmin of 1e-10. It also stops with clavik_bias's en_h tied to vss, that is with the PTAT core held off,
   and passes in most trials when clavik_bias receives none of the shifter's outputs or when clavik_split or
   clavik_core is left out. Filtering en_h into clavik_bias (2 us), clamping the floating collector nodes of the
   PTAT core, giving the control lines wire loads and replacing the ok-gated NMOS stacks of the latches by a PMOS
   hold each moved the stop but none removed it. No single node was found, and the cause is still open.

Supply tone grew with the signal (schematic).
   At mid code the N steering switches took their gates from inverters on vdd in clavik_bias and the P switches
   from the shifter, so seven N switches and one P switch carried the supply on their gates, and bits 0 to 3
   reached the halves through one more PMOS mirror than the rest. The fractional sensitivities above show the
   difference. The quiet rail and the direct fine line make the two halves' paths the same, and the gain-difference
   term falls from 0.231 to 0.017 per volt.
