Envelope bias: clavik_split and clavik_env
==========================================

The envelope bias is I_b = max(I_hold, k·\|i\|) with k = 1.25, taken at every instant. I_hold is the larger of
the floor iref/5 and k times the peak of \|i\|. The maximum is formed by two comparison nodes in clavik_env, one
for each sign of the input, whose positive excess is copied into both I_b outputs beside the hold. In steady state
the excess is only the class-AB bias share of the comparison nodes, roughly 45 nA of I_b at the crests, so
I_b is the hold, and a run with iref at 125 uA holds I_b itself at 25 uA.

Splitter outputs
----------------

clavik_split gives two signed half-scale copies of the input to the detector, besides +i and -i for the halves.
No fixed current is taken from any copy, so the class-AB quiescent current of the copies cancels in each signed
copy instead of being subtracted.

.. list-table::
   :header-rows: 1

   * - Pin
     - Current
     - Made from
   * - sp
     - +i into half P
     - PMOS mirror of the positive part, NMOS mirror of the negative part
   * - sn
     - -i into half N
     - NMOS replica of the positive part, PMOS replica of the negative part
   * - dtp
     - i/2 drawn from the node
     - NMOS replica xmnd (as xmna) with its regulated cascodes, PMOS replica xmpe (as xmpb)
   * - dtn
     - -i/2 drawn from the node
     - NMOS copy xmne (as xmnm) with its cascode, PMOS copy xmpf (as xmpm)

Each new copy has the finger width of the device it copies. The PMOS copies into dtp and dtn have no cascode,
because the comparison nodes sit only 0.2 to 0.7 V below vdd.

Detector
--------

Each comparison node (dtp, dtn) receives the signed copy from the splitter and a sense copy of the hold of 0.4
I_hold (two units of the output device). A PMOS diode from vdd takes the excess and a PMOS clamp to vss takes the
deficit. The clamp gate comes from a two-diode stack that carries about 17 nA, so the diode and the clamp form a
translinear class-AB pair: the node moves logarithmically with the current in either direction and is never left
far from the diode's conduction. The diode's copies put 2.5 times the excess into bp and bn, so I_b = 2.5·(i/2)
= 1.25·i whenever the signed copy exceeds the sense current.

The hold node is a 6 pF cap_cmim to vdd with the gates of the output and sense devices. It is pulled down (I_hold
up) by a quarter of each excess less a threshold of about 6 nA, scaled by 1/8 in an NMOS mirror. At the floor
the two diodes carry about 14 nA of class-AB bias at rest, whose quarter stays below the threshold, so the hold
does not creep up with no input. The floor comparator is unchanged: one output unit against iref/25 through
a PMOS attack diode. A release current of about 0.2 nA lets the hold fall from 25 uA to 9 uA in 3 ms (clavik_env
alone with ideal drive, tt).
en_h low pulls the hold node, the floor node and both comparison nodes to vdd, so every output and copy is off.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - xmbp, xmbn
     - 300u/2u, five units of 60u
     - I_b up to 25 uA, matched between the halves
   * - xmsp, xmsn
     - 120u/2u, two units
     - 0.4 of I_hold against i/2
   * - xmep, xmen and the four copies xmx*
     - 2u/0.5u and 5u/0.5u, 1u fingers
     - little gate charge on the comparison nodes
   * - xmkp, xmkn
     - 10u/0.5u
     - up to 20 uA of deficit at the opposite crest
   * - xmap, xman, xmth, xmad, xmav
     - attack path
     - r = 1/4, threshold 6 nA, mirror 1/8

Every device on a comparison node has that node on its inner, shared diffusion, with the kit's junction areas
for that layout, because the node's capacitance sets how fast the excess follows.

Results
-------

Every figure is from the schematic with estimated wire loads, without mismatch, from
``signoff sim signoff/clavik.toml BENCH --corner CORNER`` (the step bench with ``--samples 0``). The earlier
figures are those of the peak detector with a dead zone that this circuit replaces.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Earlier
     - Now
   * - step, tt
     - error_na (before, after)
     - 857 nA (80, 857)
     - 75.4 nA (50.5, 75.4)
   * - step, tt
     - half_min_na, half_share_min
     - not printed
     - 20.2 nA, 0.045
   * - step, slow
     - error_na (before, after), half_min_na, half_share_min
     - not run
     - 69.4 nA (52.9, 69.4), 9.5 nA, 0.024
   * - step, fast
     - error_na (before, after), half_min_na, half_share_min
     - not run
     - 86.4 nA (46.5, 86.4), 36.4 nA, 0.071
   * - channel, tt
     - gain_db, held_minus_floor_db
     - 0.151 dB, -0.372 dB
     - 0.132 dB, -0.361 dB
   * - channel, tt
     - half_min_na, half_share_min
     - not printed
     - 81.9 nA, 0.215
   * - channel, slow
     - gain_db, half_min_na, half_share_min
     - 0.059 to 0.231 dB over the corners
     - 0.045 dB, 66.5 nA, 0.209
   * - channel, fast
     - gain_db, half_min_na, half_share_min
     - 0.059 to 0.231 dB over the corners
     - 0.208 dB, 109.3 nA, 0.225
   * - thd, tt
     - thd_db, vce_max_v, half_min_na, half_share_min
     - -57.6 dB, 1.12 V
     - -57.5 dB, 0.981 V, 5182 nA, 0.208
   * - thd, slow
     - thd_db, vce_max_v, half_min_na, half_share_min
     - -56.0 to -59.3 dB over the corners, 1.246 V
     - -55.9 dB, 1.042 V, 5086 nA, 0.205
   * - thd, fast
     - thd_db, vce_max_v, half_min_na, half_share_min
     - 0.90 V
     - -59.3 dB, 0.874 V, 5386 nA, 0.214
   * - noise, tt
     - input_rms_na (env_share_na, split_share_na)
     - 0.548 nA
     - 0.558 nA (0.061, 0.404)
   * - idle, tt
     - supply_ua
     - 32.0 uA
     - 32.4 uA
   * - ac, tt
     - f3db_khz
     - 97.7 kHz
     - 98.2 kHz
   * - trim, tt
     - gain_db at c = -4 and +3
     - 0.167 and 0.128 dB
     - 0.147 and 0.109 dB
   * - supply, tt, ``--samples 0``
     - floor_rms_na, signal_rms_na
     - 1.2 nA, 25.2 nA
     - 0.72 nA, 25.3 nA
   * - step_crest, tt
     - error_na (before, after), half_min_na
     - stopped at the edge
     - 1346 nA (50.5, 1346), -57.0 nA
   * - loops, tt
     - phase_margin_deg
     - 50.2 deg
     - 51.7 deg (detector: 73.7 at ±20 uA, 67.1 at the floor)

In the step run the least share of a half's input falls to 0.045 for about 0.3 us after the step, and the hold
reaches 25 uA about 25 us after it. In the channel and thd runs the least share is 0.205 to 0.215, so I_b stays
at or above k·\|i\| there. The floor run of the channel bench (0.12 uA peak) leaves at least 66 nA in either half.

Design failures
---------------

Ports named like an internal node of the splitter (schematic).
   The first netlist named the detector ports dp and dn. The splitter already had a node dp (the drain of xmp), so
   the new port shorted it to the detector, and the operating point at tt put 133 uA through the class-AB pair.
   The ports are now dtp and dtn.

Excess engaged about 0.5 us late from rest (schematic).
   With 240u sense devices, 600u outputs and about 5 nA of class-AB bias, the comparison node carried about
   0.2 pF (from the charge that it took) and rested at a fraction of a nanoampere. After the step at the zero crossing it had to swing about
   0.27 V on the excess current itself, so half N was starved for about 0.5 us. The step bench at tt without
   mismatch gave error_after_na = 102.3 nA and half_min_na = -9.3 nA. The class-AB bias was raised to about
   17 nA, the sense and output devices were halved, the excess diode and its copies were shortened to 0.5 um, and
   the devices on the node were given the kit's junction areas for a shared inner diffusion. The same run then
   gave 69.8 nA and +28.9 nA.

Attack pumped by the class-AB bias (schematic, block simulation).
   With the excess diode's copy feeding the hold directly, the bias current that the diode carries at rest pulled
   the hold down continuously. At four times the first bias, a simulation of clavik_env alone with ideal drive
   held I_b at 8.9 uA with no input. The attack now subtracts a threshold of about 6 nA, above the diode's rest
   share, so the hold stays at the floor.

Attack loop at 24 degrees (schematic).
   The attack mirror's diode ran at the release current, about 0.2 nA at ±20 uA, so its pole lay below the
   attack loop's crossing. The loop bench's method on the detector loop gave a phase margin of 23.8 degrees at
   +20 uA and 24.0 degrees at -20 uA. The mirror is now 1/8, which puts eight times the release current in the
   diode and lowers the loop gain by eight. The margin is now 73.7 and 73.8 degrees, and the hold still reaches
   25 uA within about 25 us of a full-scale step.

Crest step stopped at its edge (bench).
   The crest step bench stopped in both runs with a time step too small in Q1 of the PTAT core of clavik_bias,
   at 274.85 us, as the simulator reached the 10 ns edge of the step at 275 us. Nothing in the channel moved
   before the edge. The edge was a ramp inside the B source of the bench fixture, which gives the simulator no
   breakpoint. It now comes from a PWL source, and the bench runs to its end. The zero-crossing step bench at tt
   without mismatch gives 72.3 nA and half_min_na = 19.8 nA with the new fixture, against 75.4 nA and 20.2 nA
   before it, and the thd and channel benches at tt give the same figures as before to the printed digits.

Open points
-----------

The excess follows a step from rest within about 0.3 us, not 30 ns, so the least share of a half's input in I_b
falls to 0.024 to 0.071 over the corners for a few hundred nanoseconds after the step, against
(k - 1)/k = 0.2, and the least current to 9.5 nA at slow. Elsewhere it stays at 0.2 or above. An AC run of
clavik_env alone puts 68 fF on a comparison node, 40 fF of it from the sense device, to which the splitter's
drains and the top-level wire add. At the crossing the node is biased only by the class-AB current (about
17 nA in each device), which gives a time constant near 100 ns. A higher class-AB bias
raises I_b at the floor by its rest share (a bias of 40 nA would add about 110 nA to the 200 nA floor), so a
faster stage needs gain ahead of the excess diode, as in the splitter's input, and a margin check of that loop
over three decades of excess current.

With mismatch (``signoff sim signoff/clavik.toml step --corner tt``, five samples) the step row still misses:
error_na is 292 to 3668 nA, and error_before_na alone 292 to 3647 nA, because the halves' raw mismatch leaks
the held run's 25 uA until the balance calibration exists. half_min_na stays positive in every sample (6.6 to
30.1 nA), with half_share_min 0.018 to 0.065.

Without mismatch, error_before_na is mostly a DC difference of 43 nA between the runs. The held run's output is offset by the
halves' imbalance at 25 uA with the balance code at mid-scale, which the balance calibration will remove. The
same imbalance gives about 50 nA while the hold attacks after the step.

The crest step (``signoff sim signoff/clavik.toml step_crest --corner tt``) applies 20 uA within a 10 ns edge.
I_b follows within about 0.15 us, but half N is starved for about 0.1 us (half_min_na = -57 nA), and the
output differs from the held run by up to 1346 nA between 0.2 and 0.5 us after the edge, and by under 100 nA
after that (error_before_na 50.5 nA). The envelope_step_crest row (200 nA at tt) is therefore still missed.

The loop bench breaks the attack loop at the drain of xmav and the floor loop at the source of xmcf. The attack
loop has no gain at the floor, where the hold rests below the attack threshold, and the floor loop none at
±20 uA, where the floor node is at vdd, so each is printed as a peak gain there.

CPU time
--------

Each bench was run alone with ``signoff sim signoff/clavik.toml BENCH --corner tt`` on one core of a shared
machine. The times are the wall-clock times of that command, which include the operating point and every run
of the deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the deck
     - Time at tt
   * - step (``--samples 0``)
     - two transients of 425 us
     - 3 min 35 s
   * - channel
     - three transients of 500 us
     - 4 min 59 s
   * - thd
     - one transient of 800 us
     - 2 min 50 s
   * - noise
     - operating point and .noise
     - 1 min 33 s
   * - idle
     - one transient of 400 us
     - 1 min 36 s
   * - loops
     - 36 operating points and .ac sweeps
     - 18 min 32 s
   * - ac
     - operating point and .ac
     - 1 min 1 s
   * - trim
     - two transients of 500 us
     - 3 min 42 s
   * - supply (``--samples 0``)
     - two transients of 200 us with a 50 ns ceiling
     - 5 min 1 s
   * - step (five samples, ``-j 2``)
     - ten transients of 425 us on two cores
     - 9 min 26 s

At slow and fast, channel took 5 min 18 s and 4 min 29 s, thd 2 min 24 s and 2 min 33 s, and step 3 min 34 s
and 3 min 13 s.

Every group of MOS units that share gate, source and drain is one device of the group's total width with ng
fingers in both cells, so each I_b copy is one device of five units. The circuit has more devices than the peak
detector it replaces (32 MOS devices in clavik_env against 23), and the benches at tt still ran faster than in
the earlier table of the design notes (step 3 min 35 s against 4 min 50 s, channel 4 min 59 s against
5 min 40 s, thd 2 min 50 s against 3 min 0 s), with the machine loaded in both cases.
