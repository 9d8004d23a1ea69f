Design notes
============

The channel
-----------

Clavik is built as the plan describes, with six analog blocks in SPICE, the control logic in SystemVerilog and a
top cell that only wires them. clavik_core is drawn (see Layout of clavik_core) and every channel bench
simulates it extracted, with the other blocks as schematics with estimated wire loads. Figures are at the
typical corner unless a corner is named, and each says whether it is schematic or extracted.

clavik_bias
   A delta-VBE cell of one and eight unit npn13G2 over 227 kohm of rppd runs at about 0.25 uA per branch. A
   start-up pulls the PMOS gate line low while a sense node is high and costs 3.9 nA once the core runs. Power-down
   clamps hold every mirror line at its rail with no DC path. Every group of MOS units that shares gate, source
   and drain is one device of the group's total width with one finger per unit, so the kit draws one mismatch
   sample of the group's area. The npn13G2 units, the seven switched trim legs and every bit of the two balance
   DACs stay separate devices, and the block holds 153 MOS devices. Twenty legs of I3nom/16, seven switched by
   th0 to th6, make the trimmed current It. The balance DACs split 0.9 It by the eight steering bits and add
   0.55 It to each side, once on the sink side (into i3p and i3n with I3) and once on the source side (into i2p
   and i2n), so I2/I3 does not follow the trim. Both steering gates of every bit swing between vss and a quiet
   rail vq (three NMOS diodes at one 50 nA core copy, about 2 V, held by 0.6 pF), so each half sees the same gate
   drive at every code and neither sees the supply through a gate. I_cm/10 comes from nine PTAT copies and a
   VBE/R loop over 1.1 Mohm of rppd. The core's follower and cascode drains take their supply (vc) from an NMOS
   follower whose gate is vdd through 2 Mohm of rppd and 5 pF, a pole at 16 kHz, so the supply does not reach
   them at 1 MHz. A small PMOS diode charges that gate during the supply ramp. Q2's current in both halves
   returns through vc, so unequal capacitor currents left a ripple on it that reached X. A 1 uA NMOS bleed on vc
   lowers the follower's impedance enough to keep it quiet at the cutoff.

clavik_shift
   Each line has an lv inverter on vddd and an hv latch with NMOS set and reset inputs and weak cross-coupled
   PMOS keepers 15 um long, followed by an hv output inverter. A shared detector (an NMOS of 0.3/8 um against a
   300 um PMOS pull-up, both with their gates on vddd) releases the latches at 0.86 V of vddd at tt, 0.91 V at
   slow and 0.77 V at fast, at least 140 mV above the level at which a set input overcomes its keeper. Without
   vddd it blocks every set path and forces every latch low.

clavik_split
   Two matched PMOS level shifters lift the pin and vss by about 0.6 V. A width ratio of 4 to 1.2 between them
   holds the pin near 50 mV. The amplifier drives the NMOS sink directly and the PMOS source through a follower
   and a translinear loop, with about 0.56 uA of quiescent current in each. That current sets the pair's gm at
   the envelope floor, and with it the inductance that the pin shows to the bench's 2 pF (Cutoff with a signal
   present). The Miller capacitor is 0.39 pF. The PMOS devices on gp are 1 um long and the NMOS mirror on gnm
   2 um long, to hold their flicker noise. NMOS replicas have their drains held at the
   pin's voltage by a second amplifier, and PMOS replicas share the main device's cascode. Cascoded mirrors combine
   the copies into +i and -i for the halves and into two signed half-scale copies, i/2 into dtp and -i/2 into
   dtn, for the detector. No fixed current is taken from any copy, so the class-AB quiescent current cancels
   within each signed copy and the detector has no dead zone.

clavik_env
   The bias is I_b = max(I_hold, k·\|i\|) with k = 1.25. Each comparison node (dtp, dtn) takes the signed copy
   from the splitter and a sense copy of 0.4 I_hold. A PMOS diode from vdd takes the excess and a PMOS clamp to
   vss takes the deficit, biased as a translinear class-AB pair at about 17 nA, so the node moves logarithmically
   with the current in either direction. Copies of the diode at 2.5 times put the excess into both I_b outputs,
   which gives 1.25·\|i\| whenever it exceeds the hold. The hold node is 6 pF of cap_cmim to vdd with the gates
   of the output and sense devices. A quarter of each excess less a threshold of about 6 nA, scaled by 1/8 in an
   NMOS mirror, charges it, and about 0.2 nA releases it (25 uA to 9 uA in 3 ms). Each clamp's current returns
   through an NMOS diode, and half of it is set against a threshold of about 130 release currents; while the
   threshold wins, a copy of 1/64 by size (1/86 as simulated at fast) charges the hold as well. With a steady input the hold therefore settles where the
   active comparison node's clamp still carries about 30 nA and its excess diode about 11 nA, against 8 nA at the
   floor (fast, -1 uA), so the excess copies pass little of the signal, as the plan's steady state asks (Cutoff over 120 kHz at fast with a small input). At the floor each
   node lacks more than that (0.4 of the floor less the pin's offset, about 45 nA on the n side at fast), so the
   floor stays iref/5. The floor comparator takes one output unit against iref/25 through a PMOS attack diode. Each I_b output is one device of five units. en_h
   low pulls the hold node, the floor node, both comparison nodes and the clamps' bias node vq to vdd, which turns
   every output and clamp off.

clavik_half and clavik_core
   Each half is the lossy log-domain integrator with Q1 to Q4 made of four separate unit npn13G2 each. Q1 and Q4
   sit on a rail that an eight-unit diode array lifts about 0.6 V above vss, so that the capacitor node X can be
   sunk by I3 + I2. The capacitor is 14.8 pF of cap_cmim from X to the rail, drawn as two units of 102.6 by
   48.2 um, which centres the cutoff with a signal present between the corners. An NMOS follower from Y supplies
   the base current of Q3 and Q4, so none is drawn from the I2 or I3 nodes. An NMOS diode as wide as the
   follower holds Q3's collector one VBE above X, and the Q2 and Q4 cascodes take their gates from Y. A 96 fF
   capacitor from Y to the rail, which Y follows, damps the I2 loop.

clavik_sub
   A four-unit PMOS diode takes each of i4p and i4n, and one-unit copies give i4/4. One copy goes straight to
   its own cascode source and the other reaches the opposite side through a cascoded NMOS mirror, whose stacked
   diode holds the copy's drain at its diode's voltage. I_cm comes from one PMOS reference over 510 kohm of rppd
   into ten-unit PMOS sources over 51 kohm on each side.

clavik_ctrl
   Decodes the two's-complement trim c into 3 - c thermometer legs, gates every output with en, and holds the
   balance code at 128 until the calibration search exists. Yosys maps it to the kit's standard cells, and
   scripts/netlist_spice.py writes cells/clavik_ctrl.spice from that netlist.

The drawn core is simulated with self-heating off in every npn13G2, as the schematic is. The kit's extraction
gives each unit the model's default (selft=1), with which the thd bench at slow stopped with a time step too
small in a core unit as the currents started from zero at the rising edge of en. `make extracted` appends
selft=0 to every npn13G2 of signoff's extracted netlist and signoff/clavik.toml names the result as the
extracted netlist of clavik_core. Nothing else is changed in it.

Figures of the sign-off run
---------------------------

The sign-off run of commit 897a7a2 in a fresh clone (`bash .ci/run`, which runs `signoff run
signoff/clavik.toml`) gave the figures below; its netlists are those of ce49a7e, and its ac bench sweeps from
10 Hz with nine steady inputs. clavik_core is extracted in every run, and the other blocks are
schematics with estimated wire loads. signoff's own table marks every row as schematic, although the core in
these runs is the extracted netlist that signoff/clavik.toml names (the half probes name its renumbered
devices). The start bench simulates the bias generator, the shifters, the standard-cell logic, the core and the
subtractor, with the splitter's and the detector's bias inputs as loads (Simulation cost). The mismatch samples
are other draws than those of commits before af23b36 (Step samples at slow stopped during the supply ramp).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Range over the corners and samples
   * - channel gain_db
     - -0.012 dB
     - -0.079 to 0.056 dB
   * - ac f3db_khz, at the floor
     - 97.8 kHz
     - 81.4 to 118.7 kHz
   * - ac f3db_signal_khz, steady 2 uA, +16 uA, -16 uA, -1 uA, -0.5 uA, +1 uA, -1.5 uA, -2 uA and -3 uA,
       from 10 Hz
     - 98.1, 97.7, 97.1, 98.7, 98.5, 98.1, 98.6, 98.5 and 98.3 kHz
     - 80.4 to 120.4 kHz (missed at fast)
   * - thd thd_db, without mismatch
     - -63.5 dB
     - -61.9 to -63.5 dB
   * - thd thd_db, five mismatch samples a corner (not in the sign-off run, see below)
     - -31.2 to -55.4 dB
     - -29.5 to -57.3 dB, failing -40 dB in some samples at every corner
   * - thd vce_max_v
     - 0.982 V
     - 0.876 to 1.044 V
   * - noise input_rms_na
     - 0.774 nA
     - 0.669 to 0.920 nA
   * - step error_na, five samples a corner
     - 1354 to 2293 nA
     - 1282 to 2313 nA
   * - step_crest error_na
     - 1454 nA
     - tt only
   * - supply output_rms_na, five samples a corner
     - 64 to 81 nA (0.54 to 1.10 nA at the floor)
     - 45 to 93 nA
   * - idle supply_ua
     - 36.9 uA
     - tt only
   * - idle off_ua, 20 us after en falls
     - 0.151 uA
     - 0.124 to 0.536 uA
   * - trim gain_db at c = -4 and +3
     - 0.002 and -0.034 dB
     - tt only
   * - start failures, vce_max_v
     - 0, 0.995 V
     - 0 at every corner, 0.915 to 1.044 V
   * - loops phase_margin_deg
     - 49.5 deg
     - 47.2 to 50.5 deg

The supply figure counts every component within three signal frequencies of 1 MHz (Sidebands of the supply tone on
the signal), so it is not comparable with the 1 MHz line alone that earlier runs gave.

The sign-off run takes THD without mismatch, as the distortion row asks. With the kit's mismatch samples the
channel fails -40 dB in some samples at tt, slow and fast (`signoff sim signoff/clavik.toml thd --corner CORNER
--samples 5` on ce49a7e, extracted core), because without the balance calibration the halves' gain mismatch lets
the bias through to the output (thd_mismatch in signoff/pending).


Records outside the sign-off run
--------------------------------

Step without mismatch
   `signoff sim signoff/clavik.toml step --corner CORNER --samples 0` on the schematic core, before the drawn
   core was in the channel:

   .. list-table::
      :header-rows: 1

      * - Corner
        - error_na
        - error_before_na
        - error_after_na
        - half_min_na
      * - tt
        - 72.3 nA
        - 50.5 nA
        - 72.3 nA
        - 19.8 nA
      * - slow
        - 69.4 nA
        -
        -
        - 9.5 nA
      * - fast
        - 86.4 nA
        -
        -
        - 36.4 nA

   The first circuit gave 80 nA before the step and 857 nA after it at tt. Without mismatch, error_before_na is
   mostly a DC difference of 43 nA between the runs, which is the halves' imbalance at 25 uA with the balance
   code at mid-scale.

Supply tone, block by block
   `make supply-shares` applies 10 mV rms at 1 MHz to one block's vdd pin at a time, through a copy of the top
   cell with one vdd pin for each block that make derives from cells/clavik_top.spice, and then to all of them.
   It runs at tt without mismatch on the schematic, at the floor and at 20 uA peak at 10 kHz, and prints the
   output tone in nA rms over 100 to 200 us. Before is the first circuit, after is the circuit with the quiet
   steering rail, both before the subtractor's cascoded mirrors.

   .. list-table::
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

   An .ac analysis of clavik_bias at its operating point (1 MHz, per volt on its supply) put the difference
   between the halves' sensitivities of I2/I3 at 0.231 before and 0.017 after. About 0.28 per volt remains
   common to I2 in both halves, from the PMOS diode nodes dp and dn, and reaches the output only through the
   halves' mismatch. It is not cascoded yet.

Gain at full scale against the floor
   The channel bench gave gain_held_db - gain_floor_db = -0.37 dB at tt against the 0.3 dB that the design
   review asks. With ideal bias and signal currents into the halves (a bench of clavik_bias, clavik_core and
   clavik_sub at tt, schematic), 0.25 dB of it came from the subtractor and 0.11 dB from the core. In the
   subtractor the NMOS cross mirror ran in weak inversion at the floor with its copy's drain 1.5 V above its
   diode's, which made the copy about 7 % larger. A longer mirror (16/16 um) brought the subtractor's share to
   0.09 dB but put a pole near 100 kHz, and longer PMOS copies brought it only to 0.20 dB. A stacked-diode
   cascode on the NMOS mirror brought it to 0.06 dB, and the channel bench at tt (extracted core) then gave
   -0.19 dB. The core's share is the Early effect of Q4 against Q1: Q1's collector-emitter voltage rises by
   0.13 V from the floor to 25 uA while Q4's stays at 0.55 V. It is left in the drawn core.

Cutoff with a signal present
   The ac bench prints the cutoff at the envelope floor (row cutoff) and with steady inputs of 2 uA, +16 uA,
   -16 uA, -1 uA, -0.5 uA, +1 uA, -1.5 uA, -2 uA and -3 uA (row cutoff_signal), each from .ac of I(outp) -
   I(outn) on the whole channel with the extracted core, from 10 Hz at 40 points a decade, read 3 dB under the
   gain at 10 Hz. A steady input raises the hold a little above 1.25 times the input, so the halves carry
   I_b + i and I_b - i; at fast they carry 0.66 and 4.79 uA with -2 uA and 36.6 and 4.5 uA with -16 uA, with
   the pin's offset of about 50 nA and the hold margin. `signoff sim signoff/clavik.toml ac --corner CORNER` on
   the netlists of 29cd015 gives, in kHz:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Floor
        - 2 uA
        - +16 uA
        - -16 uA
        - -1 uA
        - -0.5 uA
        - +1 uA
        - -1.5 uA
        - -2 uA
        - -3 uA
      * - slow
        - 81.42
        - 81.31
        - 81.00
        - 80.40
        - 81.89
        - 81.95
        - 81.51
        - 81.76
        - 81.62
        - 81.37
      * - tt
        - 97.75
        - 98.06
        - 97.71
        - 97.14
        - 98.67
        - 98.54
        - 98.14
        - 98.61
        - 98.50
        - 98.27
      * - fast
        - 118.69
        - 119.67
        - 119.44
        - 119.00
        - 120.27
        - 119.90
        - 119.51
        - 120.37
        - 120.36
        - 120.23

   The passives alone spread the cutoff by 1.46 from slow to fast, and the window allows 1.5, so every
   dependence on the envelope has to stay within about 2.5 % at each corner. Over the ten cases the channel
   spans 1.497 (120.37 kHz at fast with -1.5 uA over 80.40 kHz at slow with -16 uA), and fast fails 120 kHz
   with -1 to -3 uA by up to 0.3 %.

   Copies of the top cell that are not kept in the project split what remains: 0 V sources between the
   splitter, the detector and the core, and 1 MH in series with each detector output, which blocks its AC
   current from 1 kHz up and passes its DC. They were run at fast and slow on the circuit with the first
   floor-safe hold margin (threshold 13 um), with 20 points a decade.

   * A steady input moves the detector's outputs with it, by about 1.07 times the input's change at 1 kHz,
     where the hold loop follows, and by about 0.47 times at 100 kHz, where only the excess copies do. Both
     halves take this current as common mode. Halves at unequal levels reject it imperfectly: on the core bench
     at 0.5 and 2.6 uA, 0.4 % of a common-mode current reaches the difference at 1 kHz, all of it because I2P
     stands 0.4 % above I2N at the balance code 128 (0.01 % with ideal equal I2 and I3), and 2 % reaches it in
     quadrature at 100 kHz through the rail. As the common mode falls between 1 and 100 kHz, the response
     normalised at 1 kHz rises: at fast with -1 uA the detector's current moved the cutoff from 118.1 to
     119.9 kHz. The hold margin leaves the excess copies nearly off in steady state, which lowers the common mode
     at 100 kHz, and its attack copy is slow, which lowers it at 1 kHz.
   * At slow the drop with -16 uA comes from the splitter. Its output at 100 kHz stands 0.7 % above its 1 kHz
     value at the floor, where the pin's closed-loop impedance is inductive against the bench's 2 pF, and 0.1 %
     at -16 uA, where the NMOS sink carries the input. With the detector's current blocked the cutoff at slow
     falls from 81.38 kHz at the floor to 80.27 kHz at -16 uA.

   Copies of the top cell on the netlists of 29cd015, also not kept, were run at fast with the nine inputs and
   the floor (3 dB readings, extracted core):

   * With the splitter replaced by ideal current copies the fast corner spans 117.38 (floor) to 119.36 kHz
     (-3 uA), so the splitter's own lift of about 1 % is the same at every level and the rise is elsewhere.
   * With 1 F from each comparison node (dtp, dtn) to vdd, which leaves every DC current as it was and takes
     the detector's AC away, fast spans 117.94 to 118.90 kHz and slow 80.28 to 81.40 kHz: 1.481 over the
     window. With 1 F on the hold node alone, -2 uA gives 119.24 kHz against 120.36 kHz.
   * With the detector replaced by two equal DC currents, -2 uA gives 118.77 kHz against 118.64 kHz at the floor.

   The rise at fast is therefore the detector's AC. In steady state the active comparison node's excess diode
   carries 11.5 nA against its clamp's 30.8 nA (fast, -2 uA), so about a quarter of the node's AC current
   passes to the excess copies, and the hold margin moves the hold with the clamp's share. Both reach the
   halves as a common-mode current, which halves at 0.66 and 4.79 uA do not fully reject.

   A further copy, with the balance DACs centred (Design failures, attempt 3 under Cutoff over 120 kHz at fast
   with -1 to -3 uA), an ideal splitter and the detector replaced by two equal DC currents that carry a common
   AC current, gives the output's response to that common current at 10 Hz: 0.0012 at the floor, 0.0043 with
   -2 uA, -0.0036 with +2 uA and 0.0048 and -0.0044 with -16 and +16 uA (fast, extracted core). Between the
   core's outputs the same drive gives about two thirds of it, so the subtractor adds the last third. At 10 Hz
   the hold follows a steady input with a slope of about 1.07 and at 100 kHz it does not, so with either sign
   of input the gain at 10 Hz, against which the cutoff is read, is about 0.4 % lower than the gain that the
   sweep carries to the cutoff. That alone raises the reading by about 0.7 %. The rest of the rise at fast is
   the splitter's lift: about 1 % at the floor and at small inputs at both corners, and nearly none at -16 uA,
   where the device that carries the input is fast.

Crossings
   `make crossings` runs the ac, noise, idle and thd benches at four crossings of the specification's ranges
   that the sign-off corners leave out, through benches/crossings.toml: slow and cold at 3.6 V (ss, wcs, -20 C),
   fast and hot at 3.0 V (ff, bcs, 105 C), wcs passives and HBTs with ff MOS at 105 C and 3.3 V, and bcs
   passives and HBTs with ss MOS at -20 C and 3.3 V. The core is extracted in every run.

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow, cold, 3.6 V
        - fast, hot, 3.0 V
        - wcs, ff, 105 C
        - bcs, ss, -20 C
      * - ac.f3db_khz, at the floor
        - 82.1
        - 117.6
        - 78.5
        - 122.2
      * - ac.f3db_signal_khz, the six steady inputs
        - 81.1 to 82.6
        - 117.9 to 118.6
        - 78.6 to 79.2
        - 120.8 to 123.1
      * - noise.input_rms_na
        - 0.699
        - 0.889
        - 0.833
        - 0.730
      * - idle.supply_ua
        - 32.1
        - 44.1
        - 36.6
        - 38.5
      * - thd.thd_db
        - -63.1
        - -62.3
        - -62.3
        - -64.2
      * - thd.vce_max_v
        - 1.065 V
        - 0.840 V
        - 0.859 V
        - 1.055 V

   The ac rows come from `signoff sim benches/crossings.toml ac --corner CROSSING` on the netlists of ce49a7e,
   with the hold margin (Cutoff over 120 kHz at fast with a small input), and the noise, idle and thd rows from `make
   crossings` on the netlists of 7bcad95, before it. As the architecture foresaw, the untrimmed cutoff misses at
   the two crossings of passives against temperature (78.5 and 122.2 kHz at the floor, 78.6 kHz with -16 uA and
   123.1 kHz with -1 uA), where R·C spans more than the window. The trim's range of 0.81 to 1.25 covers both. The idle current
   at fast and hot with 3.0 V, 44.1 uA, is over the 40 uA that the specification states at typical, where it is
   36.8 uA. At 3.6 V and -20 C the idle and thd benches first stopped with a time step too small at 11.4 us, as
   en rose, in Q10 of the I_cm reference. With the extracted core at selft=0 they run.

Design failures
---------------

Each entry gives what failed, its cause and the fix.

Supply current that decayed over hundreds of microseconds after en fell (schematic).
   A whole channel at slow with the current of each block's supply pin saved (en rising at 10 us and falling at
   100 us, no input) drew 38 uA in clavik_env just after en fell, still 15 uA 100 us later, and 17.5 uA in
   clavik_sub, 3.5 uA after 10 us. In the detector, en_h low pulls the comparison nodes dtp and dtn to vdd, but
   the clamps' bias node vq was left to its PMOS diodes, which charged it over hundreds of microseconds, and
   until then the clamps conducted from the pulled-up nodes to vss. In the subtractor, icm rose only through its
   reference diode as the bias's sink turned off, so the common-mode sources kept most of their current. A PMOS
   switch now pulls vq to vdd in clavik_env and another pulls icm to vdd in clavik_bias, both on en_h low. The
   idle bench gives 0.100, 0.088 and 0.458 uA 20 us after en falls at tt, slow and fast (row power_down of the
   project's own, at most 1 uA; `signoff sim signoff/clavik.toml idle --corner tt,slow,fast`), and its idle
   figure is unchanged (32.463 uA at tt).

Sidebands of the supply tone on the signal (schematic core, tt, no mismatch).
   With the supply figure counting the sidebands, the channel gives about 159 nA at 20 uA peak, and the tone on
   one block's pin at a time (`make supply-shares`, the same measure) gives 112.6 nA from clavik_core, 68.9 nA
   from clavik_sub, 32.6 nA from clavik_bias and under 3 nA from each other block, 197 nA with the tone on every
   pin, and under 1.1 nA from any block at the floor. The core's only connections to vdd are the drains of the
   follower MF and the cascode MC2 of each half, and with those drains fed from an NMOS follower whose gate sat at
   an ideal 2.9 V the core's share fell to 0.51 nA, so the supply reaches Q4's current through them. The core is
   drawn, so the cure stays outside it: clavik_bias feeds the core's supply pin (vc) from a follower whose gate is
   vdd through 2 Mohm and 5 pF. In the same deck an RC of 4 Mohm and 4 pF gave 1.12 nA. The supply bench at tt
   without mismatch now gives 72.4 nA against 158.9 nA, the gain -0.015 dB, THD -55.20 dB at slow and
   collector_startup 1.053 V at slow. The crest step at tt rose from 1354 to 1511 nA with the drains on vc, and
   2 pF more on vc gave 1534 nA, so the rise is not vc sagging under the step; its cause is not traced, and the
   row was already missed by the detector's attack (excess_speed). What remains of the tone comes through
   clavik_sub and clavik_bias. For the subtractor's share one candidate was the core's output cascodes MC4, whose
   drains follow vdd through the subtractor's input diodes and reach Y through their gate-drain capacitance:
   1 pF more on each I2 node halved the share (68.8 to 33.7 nA) but the 1 MHz ripple on Y only fell from 0.39 to
   0.20 mV, so most of it comes another way, and the capacitors were not kept. supply_tone stays listed.

Supply tone at 1 MHz in small signal (schematic core, tt, no mismatch).
   A deck of the channel with one vdd pin for each block (the top of make supply-shares), the bias held at
   25 uA (iref 125 uA), a DC input of -20 to +20 uA and an .ac analysis at 1 MHz with the tone on one block's pin
   gives the tone's transfer to the differential output at each input level. From the subtractor's pin it is
   9.6 uA/V at +-20 uA and 0.03 uA/V at zero input, and from the bias's pin 4.8 uA/V and 0.15 uA/V; the sum over
   all pins is 12.1 uA/V, which for the 14.1 mV tone puts about 86 nA into the sidebands, against 72.4 nA in the
   transient supply bench. The same deck with a DC step of 10 mV on each pin moves the channel's gain by 0.7 %/V
   in all, about 1 nA of sidebands, so the tone reaches the signal dynamically, not through the DC gain. The
   subtractor's input diodes carry the tone to the core's outputs: op follows the subtractor's pin by 0.93 to 0.98
   at 1 MHz, and the current that the core then draws from it is 22 uA/V with 45 uA in that half and 3 uA/V
   with 5 uA.
   The core's output admittance at 1 MHz therefore scales with its current: the tone on op reaches Y through
   MC4's gate-drain capacitance and moves Q4 through the follower, and the two halves, which carry the signal in
   opposite senses, put it on the difference. Three changes of the core were tried in the supply and ac benches
   (`signoff sim signoff/clavik.toml supply ac --corner tt --samples 0 --schematic`), against 86.9 nA and
   97.7 kHz for the schematic core as it is:

   .. list-table::
      :header-rows: 1

      * - Change in clavik_half
        - supply output_rms_na
        - ac f3db_khz
      * - Y's capacitor from 8 by 8 to 20 by 20 um (96 to 600 fF)
        - 54.2 nA
        - 93.0 kHz
      * - Y's capacitor 60 by 60 um (5.4 pF)
        - 7.9 nA
        - 58.7 kHz
      * - MC4 20 um wide in place of 60 um
        - 50.9 nA
        - 98.3 kHz

   A larger capacitor on Y holds the tone off Q4 but puts a pole at the floor, where the diode MS that sets Y
   carries little current, and the cutoff falls. None was kept: each is a change of the drawn core, and none
   meets both rows. A fix needs Y held at a low impedance at 1 MHz without a pole at the floor, for example MC4's
   gate on a follower of its own, in a new layout of the core. supply_tone stays listed with 72.4 nA at tt
   without mismatch.

Sign of the mismatch leak (sign-off run of 676534e, extracted core; schematic core for the split).
   In the step bench's held run (bias held at 25 uA) the output's mean over 80 to 150 us is +2.82, -3.57,
   -0.68, +1.34 and +2.50 uA for samples 1 to 5 at tt, and within 0.2 uA of the same at slow and fast; the
   dynamic run sits at -0.03 to -0.14 uA. Since af23b36 the draws are other ones, and the held run's offset now
   has both signs, so the single sign of the earlier five draws is not seen again. An operating point of the
   channel with the bias held at 25 uA and no input (schematic core, whose five draws are other ones than the
   extracted core's, `signoff sim` with --samples 5 --schematic on a deck not kept in the project) splits it:
   the input units Q1 of the two halves carry the same current within 0.4 % in every draw, while the output
   units Q4 differ by -27 to +15 %, and half the difference of the Q4 currents gives the output offset within
   0.2 uA (-1.96, +1.98, -0.89, -3.11 and -2.68 uA). The leak is therefore the halves' own gain mismatch, Q4's units against Q1's, which the kit draws
   for each npn13G2 with both signs, and no path that is not symmetric between the halves shows in it. The
   balance DAC's span stays centred on zero.

Step samples at slow stopped during the supply ramp (schematic, sign-off run of af23b36).
   With the power-down switches and the core's drain supply added, step samples 2 and 4 at slow stopped 2.6 us
   into the run, as vddd ramped, with a time step too small in Q1 of the PTAT core. Without the drain supply
   sample 2 still stopped, and without its PMOS diode samples 2 and 5 did. Every device added to a block draws
   its own mismatch sample and moves the draws of the devices after it, so each change gives other samples, and
   the step figures of af23b36 and later are not comparable sample by sample with those of earlier commits. The
   pace source now also forces a time point every 50 ns over the first 4 us, where the supplies ramp, and the
   five samples at slow then ran through (`signoff sim signoff/clavik.toml step --corner slow`). In the start
   bench, whose supplies ramp later, the same time points only moved its time steps, and its case without vddd
   stopped at slow at 1.011 ms with a time step too small in Q1 (sign-off run of 07c2d81), so the channel benches'
   fixture carries them (benches/ramp_pace.inc) and the start bench does not.

Q3 collector-emitter voltage of 1.5 V (schematic).
   With Q3's collector tied to Y, the collector sat a VBE plus a gate-source voltage above X. An NMOS diode as
   wide as the follower now feeds the collector from Y, which leaves Q3 at about one VBE.

Overshoot of 20 % in the I2 loop of each half (schematic).
   The loop through Y, the follower and Q3 had too little capacitance at Y. A 96 fF cap_cmim from Y to vss removes
   the overshoot at tt, slow and fast.

Envelope overshoot to 78 uA (schematic).
   A plain follower that charged the hold node from the comparator overshot at a step. The comparators now charge
   it through PMOS attack diodes that pass only the excess current.

Replica copies off by up to 5 % in the splitter (schematic).
   Devices of equal size with different finger widths do not match. Matched devices now use the same finger width.

Run-away of I_b with cascoded detector outputs (schematic).
   The cascode bias was kicked by the swing on the detector's input node. The cascodes were taken out.

Operating point with en low does not converge (schematic).
   With every block powered down, the whole channel's operating point failed (NaN at the start of gmin stepping,
   then a time step too small in the PTAT core's Q1). Each block alone converges. The transient benches therefore
   start from zero supplies, ramp them within 2 us and raise en at 10 us, which is also the order in use. The ac,
   noise and loop benches take their operating point with en high, which converges.

Time step too small when the bias starts (schematic).
   With reltol 1e-3 and a 200 ns time-step ceiling, the run stopped at the rising edge of en_h with a time step
   too small in the PTAT core. A first time step of 10 ns (tran 10n) passes it. With trtol 1 the benches run about
   five times faster than with reltol 1e-4 and a 20 ns ceiling, and gave the same THD (-57.50 against
   -57.49 dB) and gain (within 1e-4 dB) over one cycle at tt.

Idle bench stopped at the rising edge of en (schematic).
   The idle bench with a 1 us time-step ceiling stopped with a time step too small at 11.4 us, as en_h rose. Its
   ceiling is now 200 ns, like the other transient benches.

Noise bench counted the ADC's own noise (schematic).
   The first noise run gave 0.84 nA, of which 0.64 nA was the thermal noise of the two 10 kohm loads. The loads
   stand for the ADC's input impedance, so they are noiseless in the noise bench (noisy=0).

Loop-gain bench read a loop gain of -1 (schematic).
   The bench fixture's AC input source was still driving the channel while the probes injected. The fixture's AC
   amplitude is now a parameter that the loop bench sets to zero, and the break points moved to low-impedance
   nodes.

Detector still biased with en low (schematic).
   The reference current into iref kept clavik_env's floor path alive with en low. clavik_env now takes en_h,
   which pulls the hold node and the comparator nodes to vdd and so turns every output off.

Operating point at the slow corner (schematic).
   At -20 C the operating point of the whole channel with en high did not converge, so the ac, noise and loop
   benches gave no figure at slow. The sign-off options add rshunt=1e12, a 1 Tohm conductance from every
   node to ground, which takes at most a few picoamperes at any node.

Bias below the input at every trough and after a step (schematic).
   The detector took a fixed share from its rectified copy, so it did not move I_b above the floor for inputs
   under about 0.3 uA, and after a step at a zero crossing half N was starved for about 4 us while the hold
   slewed. The step bench at tt without mismatch gave 80 nA before the step and 857 nA after it. The fixed share
   is gone, and the excess stage adds k·\|i\| - I_hold to I_b whenever it is positive. The same run now gives
   50.5 and 72.3 nA, with at least 19.8 nA in either half.

Detector ports named like an internal node of the splitter (schematic).
   The first netlist of the excess stage named the detector ports dp and dn. The splitter already had a node dp
   (the drain of xmp), so the new port shorted it to the detector, and the operating point at tt put 133 uA
   through the class-AB pair. The ports are now dtp and dtn.

Excess engaged about 0.5 us late from rest (schematic).
   With 240u sense devices, 600u outputs and about 5 nA of class-AB bias, the comparison node carried about
   0.2 pF and rested at a fraction of a nanoampere, so half N was starved for about 0.5 us after the step. The
   step bench at tt without mismatch gave error_after_na = 102.3 nA and half_min_na = -9.3 nA. The class-AB
   bias was raised to about 17 nA, the sense and output devices were halved, the excess diode and its copies
   were shortened to 0.5 um, and the devices on the node were given the junction areas of a shared inner
   diffusion. The same run then gave 69.8 nA and +28.9 nA.

Attack pumped by the class-AB bias (schematic, clavik_env alone).
   With the excess diode's copy feeding the hold directly, the bias current that the diode carries at rest pulled
   the hold down continuously, and clavik_env alone with ideal drive held I_b at 8.9 uA with no input. The
   attack now subtracts a threshold of about 6 nA, above the diode's rest share.

Attack loop at 24 degrees (schematic).
   The attack mirror's diode ran at the release current, about 0.2 nA at 20 uA, so its pole lay below the attack
   loop's crossing, and the loop bench gave 23.8 and 24.0 degrees at +20 and -20 uA. The mirror is now 1/8, which
   puts eight times the release current in the diode and lowers the loop gain by eight. The margin is now 73.7
   and 73.8 degrees, and the hold still reaches 25 uA within about 25 us of a full-scale step.

Crest step stopped at its edge (bench).
   The crest step bench stopped in both runs with a time step too small in Q1 of the PTAT core at 274.85 us, as
   the simulator reached the 10 ns edge of the step at 275 us. The edge was a ramp inside a B source of the
   bench fixture, which gives the simulator no breakpoint. It now comes from a PWL source, and the bench runs to
   its end. The step bench at tt without mismatch gave 72.3 nA with the new fixture against 75.4 nA before it.

Supply tone grew with the signal (schematic).
   At mid code the N steering switches took their gates from inverters on vdd in clavik_bias and the P switches
   from the shifter, so seven N switches and one P switch carried the supply on their gates, and bits 0 to 3
   reached the halves through one more PMOS mirror than the rest. The tone on clavik_bias's supply alone gave
   30.35 nA at 20 uA peak. The quiet rail and a fine line copied directly from the trimmed sum make the two
   halves' paths the same, and the same run gives 1.71 nA.

Start bench stopped as vddd crossed 0.64 V (schematic).
   The vddd detector released the latches at 0.643 V (tt), below the 0.674 V at which the set NMOS of a high
   input overcomes its keeper. Every latch with a high input then crept with vddd, and en_h, th and bh rose
   through the bias's switching levels together while the bias started. The detector now releases at 0.86, 0.91
   and 0.77 V, at least 140 mV above the latch set points, and in a deck of clavik_shift alone on a 100 us vddd
   ramp en_h flips within 1 mV of vddd of the detector's release at every corner.

Floating midpoint in the detector pull-up (schematic).
   The pull-up was two 150 um PMOS in series. During a 1 us vdd ramp with vddd at 0 V their midpoint reached
   -16 V in a deck of clavik_shift alone, because nothing but the two long channels' charge set it. One 300 um
   device replaces them.

Stall at the detector's own switching point (schematic).
   The detector had a regenerative keeper with a time constant of a few hundred nanoseconds. With en held low, a
   45 us deck of the whole channel that ramps vddd at the rate of the 100 us case stopped with a time step too
   small as the detector switched. Without the keeper the same deck passes.

Start bench still stopped after the shifter was mended (schematic).
   With the three faults above removed, the start bench still stopped in three to five of its eight cases at
   every corner, at the shifters' release during a slow vddd ramp and at rising edges of en_h, nearly always
   in Q1 or Q2 of the PTAT core. A 45 us deck of the whole channel reproduced it in 30 s. Filtering en_h,
   clamping the PTAT core's collector nodes, wire loads on the control lines, a PMOS hold in the latches and a
   Schmitt detector each moved the stop without removing it. The start bench alone kept a time-step control of
   its own (trtol 7) that an earlier shifter had needed. With the sign-off's own options (trtol 1), as in every
   other bench, the same deck runs through. The start bench then ran every case to its end at slow and fast (failures 0, vce_max_v 1.049 and
   0.915 V, `signoff sim signoff/clavik.toml start --corner CORNER`, extracted core), and at tt every case but the
   1 ms ramp with vdd first, which stopped at 655 us in Q1 of the PTAT core, with vddd at 0.67 V and vdd at
   2.1 V. A ceiling of 200 ns stopped that case at 652.6 us. A ceiling of 500 ns ran it through but stopped the
   1 ms ramp with vddd first at 486 us, in a unit of the core, so the ceiling stays at 100 ns and the cause of
   the last stall is still open. The runs took 17.1, 19.4 and 18.3 minutes at tt, slow and fast.

Start bench at a coarser time step (schematic).
   With a 100 ns ceiling the start bench took 46000 time points over its 4.7 ms. With 1 us the 1 ms ramp with vdd
   first stopped at tt at 652.6 us with a time step too small in Q2 of the PTAT core, vddd at 0.663 V and vdd at
   2.12 V. A run that saved every node shows nothing moving in the bias at that instant: en_h is still at 0 V and
   the PTAT core is clamped off, while the shifter's ok line rises through 0.47 V, so the set paths of the five
   latches with a high input (en, three trim legs and the balance code's top bit) start to conduct together. In a
   deck of clavik_shift alone, with vdd held at 2.0, 2.4, 3.0, 3.3 and 3.6 V and vddd ramped over 200 us, the
   detector releases 98 to 180 mV above the level at which a set input overcomes its keeper at every corner (at tt
   and 2.0 V, 0.716 against 0.608 V); in the 1 ms ramp its output began to rise at 0.663 V, about 50 mV above the
   set point at that vdd, so the latches do not creep as in the fault mended before. The same case stopped within 1
   us of that instant with Q1 to Q9 given no quasi-saturation (rci = 0), with the trapezoidal method, with trtol 7,
   with abstol 1e-10 and with 100 iterations a time point. Without rshunt that case ran through, but one of the
   eight cases stopped at each corner elsewhere. With reltol 1e-4 and trtol 1 every case ran at every corner with
   ceilings of 1 and 5 us, and with reltol 1e-4 and trtol 10 the start at tt and fast stopped again, so the stop
   follows the size of the time step as the latches release, not a node without a DC path. The start bench now runs
   at a 1 us ceiling with reltol 1e-4: failures 0 and vce_max_v 0.995, 1.044 and 0.915 V at tt, slow and fast,
   against 1.000, 1.053 and 0.915 V at 100 ns (`signoff sim signoff/clavik.toml start --corner CORNER`). The pace
   source stays in it: without it, at a 5 us ceiling, the start at tt stopped at 470.6 us. The cause in the circuit
   is still not found.

Q2 and Q3 columns of each half off X (layout, LVS).
   The X track that feeds the capacitors ended at the first column of the array, and the array's own X track
   began at the first column that holds an X unit, so the units in between formed a net of their own. The
   capacitor feed now runs the whole width of the array.

Metal2 and Metal4 areas under 0.144 um\ :sup:`2` (layout, DRC).
   The via pads of 0.29 by 0.29 um were too small where a via stack stands alone (gate contacts, substrate ties,
   capacitor and rail feeds), with 32 Metal2 and 14 Metal4 errors. Every pad is now 0.52 by 0.29 um.

93 fF on X, 0.59 % of C (extracted).
   With four units per half 2 um apart, the top plates of the two halves coupled by 32 fF, which counts twice
   for a differential signal. Gaps of 8 um cut the coupling to 2.9 fF, and two units of 102.6 by 51.3 um per
   half in place of four squares shortened the top-plate perimeter, which brought X to 62 fF.

Collector probes of the core missing in the thd bench (extracted).
   The extracted core is flat (xhalfp.c2 becomes xhalfp_c2), so the probes named no vector. They now save both
   spellings and the measurement takes the one that the run holds.

Half input probes missing with the drawn core (extracted).
   The probes of the Q1 units named the schematic's devices (xhalfp.xq11), which the extracted core renumbers,
   so the channel bench stopped with "no such vector". `make probes` now finds the Q1 units of each half in
   signoff's extraction by their nets (collector and base on ap or an) and writes their names, which the
   measurement reads back from the probe file.

Follower loop of the core out of reach of the loop bench (extracted).
   The loop bench cut the follower inside clavik_half, which the flat extracted core no longer holds. The bench
   now finds the follower's fingers and MP by the nets of their terminals when the core is extracted.

Time step too small in a core unit at slow (extracted).
   signoff's extraction gives every npn13G2 the kit's default selft=1, so with the drawn core the thd bench at
   slow stopped at 12.2 us, as en rose, in a unit of the core. The extracted netlist that the channel simulates
   now has selft=0 in every npn13G2, as the schematic has, and the same run gives -55.26 dB and 1.042 V.

Time step too small as the bias starts, with the whole channel (extracted core).
   In a first sign-off run of the merged channel the channel bench at slow stopped at 12.2 us in a unit of the
   core, and two of the five step samples at tt and three at slow stopped at 11.3 to 12.6 us in Q1 of the PTAT
   core, each 1.2 to 2.6 us after en rose, while the bias started from zero current. The cause in the circuit
   is not found. The bench fixture now includes a PWL source whose corners give the simulator a time point every
   10 ns for 5 us after the rising edge of en (benches/pace.inc), which works as a local ceiling on the time
   step there, and the channel bench at slow then ran to its end (-0.083 dB).

Untrimmed cutoff of 120.08 kHz at fast (extracted core).
   The same run gave 80.73, 97.74 and 120.08 kHz at slow, tt and fast, after the bias's unit groups were merged.
   The trimmed sum diode is now 0.5 % wider than its copies, which lowers I3 and I2 together, and the ac bench
   gives 80.38 and 119.45 kHz at slow and fast. The margins are under 0.5 % at both ends.

Cutoff under 80 kHz at slow once a signal raises the envelope (extracted core).
   The ac bench ran at the envelope floor only, and the channel and trim benches take the gain at 10 kHz, so no
   bench saw the cutoff with a signal present. With steady inputs of 2 uA and +-16 uA the cutoff at slow was
   77.05, 76.15 and 74.53 kHz against 80.35 kHz at the floor, and it fell by 4 to 8 % at every corner. At the
   floor the splitter's output pair idled near 0.2 uA, so the pin's closed-loop impedance was inductive (about
   29 + j21 kohm at 100 kHz at tt) and, with the bench's 2 pF, lifted the current into the halves by 4.83, 3.87
   and 3.14 % at 100 kHz (slow, tt, fast). A signal raised the pair's current and removed the lift, and the
   channel fell back to the core's own cutoff, which itself fell by about 2 % when the halves were unequal. The
   cutoff was centred on the floor alone, with the core 6 % lower (core_cutoff missed at 75.96 kHz at slow).
   Earlier tries at the core_cutoff row had raised the pair's idle current four times (noise 1.126 nA at tt,
   regulator loop 37.7 degrees), changed the main amplifier's tail and the Miller capacitor (the lift stayed at
   3.5 % or more) and centred the core through the trimmed sum diode (the channel then left the window at
   fast). The ac bench now prints the cutoff with steady inputs of 2 uA, +16 uA and -16 uA, held to 80 to
   120 kHz by the row cutoff_signal. Three attempts followed, each measured with the extracted core:

   1. A matched pole at the halves' inputs: 2.5 pF of cap_cmim from each splitter output to vss, where the
      half's input diode puts a pole at I_half/(VT·C) that droops the floor and moves away with a signal. At tt
      the floor came within 0.5 % of the signal cases, but the lift falls from slow to fast while VT rises, so
      slow stayed 2.1 % under-corrected and fast 2.5 % over-corrected (77.61 to 74.66 kHz at slow, 114.84 to
      109.93 kHz at fast, a span of 1.54). The step error without mismatch rose from 89 to 100 nA to 153 to
      179 nA and THD at 0.5 uA peak from -57.7 to -54.9 dB at tt. Not kept.
   2. The core's own spread. Extraction put about 30 fF between the Q3 collector of one half and the collectors
      of the other, and charge coupled into c3 passes through Q3 into X, scaled by the ratio of the half
      currents. Q2's current in both halves returns through vc, whose follower ran at about 0.6 uA, so unequal
      capacitor currents left a ripple on vc that reached X. The trunk order now keeps each c3 between its own
      half's c2 and c4 with vdd between the halves, XK returns to the rail that Y follows, and a 1 uA bleed
      holds vc. The core bench's spread over the floor and three unequal levels fell from 1.8, 2.0 and 2.3 % to
      0.31, 0.32 and 0.52 % (slow, tt, fast), and the channel rose by 0.4 to 0.6 % at every level. Capacitor
      bottom plates on vss gave 0.1 to 0.5 % on the core bench, but in the channel the rail carries common-mode
      current and the cutoff fell to 40.5 kHz with -16 uA at slow, so the plates stay on the rail. Kept.
   3. The splitter at a higher floor gm: the class-AB idle current 2.84 times (0.56 uA), the Miller capacitor
      from 0.73 to 0.39 pF, the main amplifier's tail to 0.5 uA and the regulator's to 0.3 uA, and the PMOS
      devices on gp 1 um long and the NMOS mirror on gnm 2 um long against flicker noise. The floor lift at
      100 kHz fell to 0.72, 0.52 and 0.39 % and the +16 uA lift from 1.88, 1.54 and 1.18 % to 1.00, 0.69 and
      0.45 %. Noise rose to 0.673, 0.777 and 0.922 nA (slow, tt, fast), the splitter's main loop fell to
      47.2 degrees at fast and the idle current rose by 3.4 uA. Kept.

   With 2 and 3 the channel spanned 74.77 to 112.74 kHz (1.508) before centring. The rest was traced to the
   detector's common-mode current (Cutoff with a signal present). Larger or longer excess copies, a larger hold
   capacitor and a slower attack mirror were tried on it. The best, the attack mirror at 1/32, gave a span of
   1.503 but slows the attack, so the step was not run on it and it was not kept. Narrowing the trimmed sum diode
   to 18.84 um, which scales I2 and I3 together, moved slow by 5.2 % and fast by 6.2 % and widened the span to
   1.52, so it was not kept. Each capacitor unit is now 102.6 by 48.2 um in place of 51.3 um, which moves every
   cutoff by 6.3 %: 79.35 to 81.43 kHz at slow and 117.40 to 119.84 kHz at fast, so cutoff_signal still misses
   at slow by 0.8 %. The core bench now gives 81.06 and 118.41 kHz at slow and fast, so core_cutoff is met. The
   hold margin of the next entry brought slow to 80.42 kHz, and cutoff_signal is met.

Cutoff over 120 kHz at fast with a small input (extracted core).
   The ac bench stepped 2 uA and +-16 uA only, and the cutoff at fast peaks between -2 and +2 uA. With -1 uA,
   -0.5 uA and +1 uA steady the fast corner gave 120.36, 120.25 and 120.06 kHz against 118.69 kHz at the floor.
   The capacitor units that centred the slow corner raised every cutoff by 6.3 % and left the fast floor 1.1 %
   under 120 kHz, and a small input still raises the channel's pole at fast by up to 1.4 % through the
   detector's common-mode current into halves at unequal levels (Cutoff with a signal present). The ac bench now
   steps -1, -0.5 and +1 uA as well, under the row cutoff_signal. Three attempts followed, each measured with the
   ac bench on the extracted core:

   1. A hold margin: each clamp's current returned through an NMOS diode, a quarter of it against a threshold of
      3.3 release-diode currents, with a 1/40 attack copy into the hold. Fast gave 119.19 to 119.94 kHz and slow
      80.92 to 81.65 kHz, but at fast the threshold beat the n-side comparison node's deficit at the floor (about
      45 nA, because the pin's 50 mV offset across the bench's 1 Mohm feeds that node), so the floor bias rose
      from 0.25 to 0.32 uA and the floor cutoff from 118.69 to 119.19 kHz. Not kept.
   2. The balance DACs centred at code 128: one fine unit always to the n side of each, which nulls the 0.4 % by
      which I2P stands above I2N and, on the core bench, the common-mode leak at unequal levels. Fast then gave
      120.10 kHz with -1 uA and 120.09 kHz with 2 uA, and slow 79.20 kHz with -16 uA, worse than 79.35 kHz by more
      than a tenth of that miss. Not kept.
   3. The hold margin made safe at the floor: half of each clamp's current against a threshold from the release
      line, with a 1/64 attack copy of a 32/8 um diode. Threshold widths of 13, 15, 16 and 18 um gave 120.08,
      119.80, 119.73 and 119.70 kHz at fast, and from 18 um on the fast floor lifted (118.72, 118.76 and
      118.91 kHz at 18, 20 and 22 um). At 16 um the sign-off run gives 118.70 to 119.73 kHz at fast and 80.42 to
      81.93 kHz at slow, so cutoff_signal was met on the bench of then (six inputs, read under the gain at
      1 kHz; see the next entry). The step error over five samples a corner is 1282 to 2313 nA
      (was 1186 to 2955 nA), the supply tone 45.3 to 93.4 nA (was 47.2 to 91.7 nA), the crest step 1454.1 nA
      (was 1453.8 nA), the idle current 36.88 uA (was 36.84 uA), the noise and the floor cutoff are unchanged,
      and the least phase margin is 47.19 degrees. The new margin loop has 91 to 95 degrees at +-20 uA, or stays
      under a gain of 1, and stays under -32 dB at the floor. Kept.

   Also tried and not kept: a faster attack copy (1/16 or 1/32) gave 120.07 to 120.19 kHz at fast; half the
   comparison nodes' class-AB bias gave 119.42 kHz at fast but 79.71 kHz at slow and a fast floor of 118.09 kHz;
   5 or 20 uA more through the rail raised both ends and left the span at 1.506; a threshold taken from the hold
   itself gave a second operating point with the hold at its maximum.

Cutoff over 120 kHz at fast with -1 to -3 uA (extracted core).
   The ac bench stepped -1, -0.5 and +1 uA, and read each cutoff 3 dB under the gain at 1 kHz, where a
   negative input leaves a bump of up to 0.03 dB from the hold loop. The cutoff at fast peaks between -1.5 and
   -2 uA. The bench now starts every sweep at 10 Hz and steps -1.5, -2 and -3 uA as well. On 29cd015 fast then
   gives 120.27, 120.37, 120.36 and 120.23 kHz with -1, -1.5, -2 and -3 uA, against 118.69 kHz at the floor
   (`signoff sim signoff/clavik.toml ac --corner fast`), and row cutoff_signal misses. The cause is the
   detector's AC at a steady input (Cutoff with a signal present). Five attempts followed, each run with the
   ac bench at fast and slow on the extracted core, the nine inputs and the floor, in copies of the top cell
   that are not kept:

   1. A slower hold-margin copy, 1/128 and 1/256 (0.5/16 and 0.5/32 um): fast 120.29 and 120.32 kHz at most,
      and slow with -16 uA 79.71 and 79.45 kHz, under 80 kHz. Not kept.
   2. Half the comparison nodes' class-AB bias (xmq0 0.75 um): fast 120.44 kHz at most. Not kept.
   3. One fine unit always to the n side of each balance DAC, so that code 128 gives both halves the same I2
      and I3 (I2P stood 0.35 % above I2N): fast 118.59 to 120.07 kHz, slow 80.21 to 81.73 kHz. The rise with
      a negative input and the rise with a positive one become alike, and fast misses by 0.07 kHz in place of
      0.37 kHz. But the crossing with wcs passives and HBTs, ff MOS, 105 C and 3.3 V (`signoff sim
      benches/crossings.toml ac`) gave 78.51 kHz at the floor and 78.37 kHz with -16 uA, against 78.53 and
      78.63 kHz on 29cd015 with the same bench, so its miss with a signal grew from 1.37 to 1.64 kHz, by more
      than a tenth. Not kept.
   4. Attempt 3 with the splitter's main tail doubled to 1 uA, which halves the pin's inductance and with it
      the lift against the 2 pF source: fast 118.18 to 119.66 kHz and slow 80.17 to 81.47 kHz, but the main
      loop's phase margin at the fast floor fell from 47.2 to 28.7 degrees. Three and four times the tail gave
      119.49 and 119.40 kHz at fast and 80.16 and 80.15 kHz at slow. Not kept.
   5. Attempt 4 with 120 kohm of rppd in series with a Miller capacitor of 0.46 pF: fast 118.52 to 119.83 kHz,
      slow 80.20 to 81.60 kHz, tt 96.85 to 98.23 kHz, least phase margin 51.5 degrees (split_main at the fast
      floor), noise 0.926 nA at fast (0.920 before), idle current 37.39 uA (36.88). A settled sine at fast read
      120.06, 120.18 and 120.18 kHz at 1, 2 and 3 uA peak, so the trimmed sum diode was widened to 0.7 % over
      its copies, which lowers every cutoff by 0.2 %: fast 118.17 to 119.61 kHz, slow 80.07 to 81.47 kHz, tt
      96.69 to 98.06 kHz, and the sine 119.85, 119.97 and 119.97 kHz. But the crossing with wcs passives and
      HBTs, ff MOS, 105 C and 3.3 V then gave 78.25 kHz at the floor and 78.20 kHz with -16 uA against 78.53 and
      78.63 kHz on 29cd015 with the same bench, so its miss grew from 1.47 to 1.80 kHz, by more than a tenth.
      Not kept.

   The crossing shares the fast corner's MOS devices and temperature and differs in its passives, so each of
   these changes lowered it by about as much as it lowered the fast corner, and the fast corner's cutoff with a
   signal cannot come under 120 kHz without that crossing's miss growing by more than a tenth. Row
   cutoff_signal therefore stays unmet at 120.37 kHz (fast, -1.5 uA), the figure of the circuit as it is.

   The settled sine was run once, outside CI, on the whole channel at fast with the extracted core: the
   fixture's source at 1, 2 and 3 uA peak and at 10 and 120 kHz, 600 us at a 20 ns ceiling, the gain of the
   differential output over the input fitted at the signal frequency over 0.4 to 0.6 ms, and the cutoff of the
   first-order response that gives the same drop from 10 to 120 kHz. On 29cd015 it reads 120.35, 120.47 and
   120.47 kHz, with attempt 3 120.34, 120.46 and 120.46 kHz, and with attempt 5 the figures given there. The
   steady-input mechanism above, which centring the DACs removes, is absent with a sine, whose hold does not
   move; the splitter's lift remains.

Open points
-----------

- The excess stage follows a step from rest within about 0.3 us, not 30 ns, so for a few hundred nanoseconds
  after a step the least share of a half's input in I_b falls to 0.024 to 0.071 over the corners, against
  (k - 1)/k = 0.2. At the crossing the comparison node (about 68 fF) is biased only by the class-AB current,
  which gives a time constant near 100 ns. A faster stage needs gain ahead of the excess diode, as in the
  splitter's input. The crest step (row envelope_step_crest) misses for this reason: at tt half N is starved
  for about 0.1 us and the output differs from the held run by up to 1346 nA between 0.2 and 0.5 us after the
  edge.
- The balance calibration is not built, so the step and supply rows with mismatch carry the halves' raw
  mismatch.
- The cutoff with a steady input misses 80 kHz at slow by 0.8 % (79.35 kHz with -16 uA). The detector's
  common-mode current into both halves holds it there, and a fix needs that current kept out of the halves
  without slowing the excess copies, or the rail and the subtractor's inputs held actively.
- The supply tone still reaches the signal through clavik_sub and clavik_bias (Sidebands of the supply tone on
  the signal), and the time step stop that the pace source works round is not found (Simulation cost).

Simulation cost
---------------

CI must leave room for the balance calibration, which every transient run will carry, and the finished project
must finish `.ci/run` within 100 minutes on a 2-core machine of the slower kind. The benches were therefore cut
to what each figure needs, with the corners and samples that the limits name left as they were.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (landed commit b5f98a2)
     - Now
   * - supply
     - two runs of 200 us at a 50 ns ceiling, the 1 MHz line over 100 to 200 us of each
     - one run of 320 us at a 50 ns ceiling, the floor measured over 70 to 170 us, 20 uA peak from 170 us and
       measured over 220 to 320 us, the tone from 60 us
   * - step, step_crest
     - two runs of 425 and 450 us, step at 250 and 275 us
     - two runs of 210 and 235 us, step at 150 and 175 us, error windows from 80 us before to 60 us after it
   * - channel, trim
     - runs of 500 us, gain over 300 to 500 us
     - runs of 300 us, gain over 200 to 300 us (one signal period)
   * - thd
     - 800 us, five periods from 300 us
     - 650 us, five periods from 150 us, the signal from 50 us
   * - loops
     - 42 decks, each finding the channel's operating point from cold
     - the operating point found once for each input and handed to 21 decks as .nodeset lines, each deck
       running both injections
   * - start
     - the whole channel
     - the bias generator, the shifters and the standard-cell logic, with the core and the subtractor whole and
       the bias inputs of the splitter and the detector as loads, at a 1 us time-step ceiling with reltol 1e-4
       in place of 100 ns with the sign-off's 1e-3
   * - every transient
     - a time point forced every 10 ns for 5 us after en rises (benches/pace.inc)
     - every 50 ns for 3 us, and in the channel benches also every 50 ns over the first 4 us
       (benches/ramp_pace.inc)

The splitter and the detector take no part in the start-up of the bias, so the start bench leaves them out
except for the devices that load the bias lines. The core stays whole, since its collectors are held by
collector_startup, and so does the subtractor, whose reference draws the common-mode current.

Each changed bench was run at tt without mismatch before and after, with the same measure (`signoff sim
signoff/clavik.toml BENCH --corner tt --samples 0` on b5f98a2 and on the change).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - channel gain_db, gain_held_db, gain_floor_db
     - -0.0139, -0.0945, 0.0834 dB
     - -0.0143, -0.0945, 0.0834 dB
   * - thd thd_db, vce_max_v
     - -56.706 dB, 0.9814 V
     - -56.705 dB, 0.9814 V
   * - trim gain_db at -4 and +3
     - 0.0025, -0.0385 dB
     - 0.0022, -0.0391 dB
   * - step error_before_na, error_after_na
     - 53.06, 85.99 nA
     - 52.97, 87.75 nA
   * - step_crest error_na
     - 1341.2 nA
     - 1354.2 nA
   * - supply floor and full-scale band (three signal frequencies around 1 MHz)
     - 0.956, 158.9 nA
     - 0.985, 158.9 nA
   * - loops phase_margin_deg, and every loop's own margin
     - 51.68 deg
     - 51.68 deg, each loop within 0.02 deg
   * - start failures, vce_max_v
     - stops at 655 us in the 1 ms ramp with vdd first
     - 0, 1.002 V

The step error after the step moves by 2 %, which is the spacing of the time points at the peak of a spike
about 0.3 us wide. The window after the step was checked against the run's own data: 50, 60 and 100 us give the
same largest difference. With a 100 ns ceiling the supply bench gave 0.797 nA at the floor against 0.985 nA
(160.5 against 158.9 nA at full scale), and with 200 ns 0.764 nA, so the 50 ns ceiling stays for the whole run.
The pace source at 50 ns gave the same supply figures as at 10 ns within 0.01 %.

Two cuts followed the sign-off run of c88639e. The start bench runs at a 1 us ceiling with reltol 1e-4 (Design
failures, Start bench at a coarser time step): failures 0 at every corner, and vce_max_v 0.995, 1.044 and
0.915 V at tt, slow and fast against 1.000, 1.053 and 0.915 V at 100 ns, the ramps' peak sampled more coarsely.
The pace source after en covers 3 us in place of 5 us. With it every bench that carries it ran at its sign-off
corners and samples (`signoff sim signoff/clavik.toml step`, then supply, channel, thd, idle, trim, step_crest
and start) and gave the figures of c88639e: step 655.6 to 3476.8 nA at tt and 617.7 to 3575.7 nA over all
samples (656 to 3477 and 618 to 3576), supply 67.3 to 78.9 nA at tt and 47.5 to 95.2 nA in all (67 to 79 and 47
to 95), channel -0.0153, -0.0863 and 0.0547 dB, thd -56.64, -55.20 and -58.07 dB, idle 32.463 uA and 0.101,
0.088 and 0.458 uA after en falls, trim 0.0013 and -0.0402 dB, step_crest 1513.5 nA (1511 nA) and start as
above.

Cuts tried in the same work and not kept, each at tt without mismatch (`signoff sim ... --samples 0`):

1. Supplies at their level from the operating point on, with no ramp and no ramp pace: the step run had 1791
   time points in place of 2205, but its operating point with the full supplies and en low needs gmin stepping
   (2283 iterations, against 238 from zero supplies), and the run took 54.3 against 52.7 CPU seconds.
2. The operating point with en high, so that no run starts the bias: half the step run's time points, but the
   operating point alone takes 10.3 s in gmin stepping (1.1 s with .nodeset lines of the same corner, none at
   another corner), so the run took 17 % less at tt and 26 % less at fast. Every transient is to calibrate after
   the rising edge of en, which this start leaves out, so it was not taken.
3. The windows moved earlier: the supply floor window from 30 us gave 1.387 against 1.168 nA at the floor, and
   the step 30 us earlier gave 107.7 against 53.0 nA before the step, the floor not yet settled.
4. reltol 1e-4 in the channel benches with no pace source: the step run took 60.0 against 54.3 s, and with trtol
   10 as well 56.1 s.

CPU time of the benches
~~~~~~~~~~~~~~~~~~~~~~~

Each figure is the time from a run's deck to its last output in the sign-off run of `.ci/run` in a fresh clone on
8 cores, in minutes. Every run of the configuration shares the cores, so these are upper bounds on each run's CPU
time. The landed commit's run shared the machine with other simulations.

.. list-table::
   :header-rows: 1

   * - Bench
     - b5f98a2 tt, slow, fast
     - ddf8106 tt, slow, fast
     - 676534e tt, slow, fast
     - 7bcad95 tt, slow, fast
     - ce49a7e tt, slow, fast
     - 897a7a2 tt, slow, fast
   * - channel
     - 4.0, 4.5, 4.5
     - 1.6, 1.6, 1.6
     - 1.7, 1.9, 1.7
     - 2.0, 2.0, 1.9
     - 1.4, 1.4, 1.4
     - 2.3, 2.5, 2.4
   * - ac
     - 0.5, 0.5, 0.5
     - 0.5, 0.4, 0.5
     - 0.5, 0.5, 0.3
     - 2.0, 2.2, 2.0 (four operating points and sweeps)
     - 3.1, 3.0, 2.4 (seven)
     - 6.0, 5.8, 4.8 (ten from 10 Hz)
   * - thd
     - 2.2, 2.2, 2.3
     - 0.9, 0.9, 1.0
     - 1.0, 1.1, 1.1
     - 0.9, 1.0, 1.1
     - 0.9, 1.0, 0.8
     - 1.4, 1.2, 1.3
   * - step (five samples)
     - 14.0, 12.8, 13.9
     - 5.0, 5.2, 5.2
     - 5.1, 5.2, 4.5
     - 4.6, 5.5, 6.7
     - 4.6, 4.9, 4.5
     - 6.0, 5.9, 4.8
   * - step_crest
     - 3.2 (tt only)
     - 1.0
     - 1.1
     - 1.1
     - 0.9
     - 1.6
   * - noise
     - 0.8, 0.8, 0.8
     - 0.6, 0.6, 0.5
     - 0.5, 0.6, 0.4
     - 1.0, 0.9, 0.5
     - 0.6, 0.6, 0.5
     - 0.8, 0.6, 0.4
   * - supply (five samples)
     - 26.4, 28.5, 21.4
     - 7.5, 7.2, 6.5
     - 6.0, 6.3, 5.8
     - 5.2, 6.6, 8.3
     - 5.4, 5.2, 5.2
     - 5.1, 5.9, 6.1
   * - idle
     - 1.7 (tt only)
     - 0.6
     - 0.5, 0.6, 0.5 (every corner)
     - 0.9, 1.0, 0.9
     - 0.5, 0.6, 0.7
     - 0.6, 0.8, 0.7
   * - trim
     - 2.9 (tt only)
     - 1.0
     - 1.2
     - 1.1
     - 1.0
     - 1.7
   * - loops
     - 7.2, 7.0, 6.4
     - 1.9, 2.0, 12.4
     - 1.6, 1.5, 4.7
     - 1.7, 1.7, 4.2
     - 1.6, 1.6, 5.0 (24 decks)
     - 2.3, 2.3, 5.2
   * - start
     - 7.4, 5.5, 5.4
     - 3.3, 3.1, 3.1
     - 2.9, 3.3, 2.8
     - 3.2, 3.4, 3.0
     - 2.8, 3.0, 2.4
     - 3.5, 3.7, 3.6
   * - sum of the spec runs
     - 187 min
     - 76 min
     - 65 min
     - 77 min
     - 67 min
     - 89 min

At fast the loop decks that started from the operating point still fell back to gmin stepping and took 2.6
times as long as a cold start (45 against 17 s for one deck). The first deck at a corner therefore decides:
where it steps, every other deck at that corner starts from cold, and at tt and slow the start from the
operating point converges at once (3 to 4 s a deck). The other decks run two at a time, each in its own
single-threaded ngspice process, so the bench's wall time at fast is about half its CPU time.

The whole of `.ci/run` on b5f98a2 took 8871 CPU seconds (147.9 minutes) and 36 minutes of wall time on 8
cores, and on ddf8106 5003 CPU seconds (83.4 minutes) and 20 minutes, 56 % of the landed commit's CPU time. On
16ae461, which starts the loop decks at fast from cold, it took 5038 CPU seconds (84.0 minutes) and 19 minutes,
with other simulations sharing the machine; the loop bench at fast took 9.0 minutes there, over the 8 allowed
for one deck, and the start bench 7.7 to 7.9 minutes against 3.1 to 3.3 in the run of ddf8106. A third of the
landed commit's CPU time, about 49 minutes, is not reached (ci_time in signoff/pending). On c88639e, with the
power-down switches, the core's drain supply, the idle bench at every corner and the loop decks two at a time,
`.ci/run` took 5338 CPU seconds (89.0 minutes) and 15 minutes with the machine to itself. There the loop bench
took 1.5, 1.7 and 4.8 minutes at tt, slow and fast, and the start bench 6.8, 7.0 and 6.7 minutes with every
core busy, the longest decks of the run. What remains is mostly the supply
bench's 50 ns ceiling over 320 us (7100 time points a run, of which the two windows hold 4000) and the start
of every transient: the first 20 us, as the supplies ramp and the bias starts after en, take about 1000 time
points of each run's 2000 in the step bench. Three further cuts were tried:

1. A time-step ceiling of 500 ns or 1 us in the start bench, which would take its 4.6 ms of ramps from about
   46000 time points to a fraction of that: with 1 us the slow corner stopped at 640 us in the 1 ms ramp with vdd
   first, with 500 ns slow stopped at 173 us and tt at 476 us, each with a time step too small in Q1 of the
   PTAT core. The start bench keeps 100 ns.
2. No pace source at all: of 18 start-ups (the step bench's dynamic and held runs over 40 us, five samples at
   each corner, and the channel at each corner) four at slow stopped 2.0 to 2.2 us after en with a time step
   too small, naming Q1 of the PTAT core, a core unit or enb. A pace of 50 ns passed all 18. Raising the
   capacitance on vb from 10 to 200 fF let the channel at slow run through but not the three step samples,
   whose stops moved to other devices, and reltol = 1e-4 passed the channel at 1.75 times the CPU time.
3. A ceiling of 100 ns in the supply bench, which changed the floor figure (above).

Cut 1 was taken up again with reltol 1e-4 and cut 2 in part, as the pace over 3 us (above); the figures of the
third column come from the sign-off run of 676534e in a fresh clone with the machine to itself. This machine is
of the same kind as before (8 cores, AMD EPYC), but its CPU times drift with load from outside: 63aebc0, which
carries the benches of c88639e, took 3903 CPU seconds (65.0 minutes) and 11.6 minutes alone, and 6640 CPU
seconds (110.7 minutes) and 20.2 minutes alone two hours later. The landed b5f98a2, run just after the first of
those with other simulations sharing the machine, took 6725 CPU seconds (112.1 minutes) and 20.2 minutes, so
63aebc0 takes about 58 % of its CPU time. CPU times are therefore compared between runs side by side: in two
fresh clones run together, 676534e took 5070 CPU seconds against 5918 for 63aebc0 (86 %), which puts it at about
half of the landed commit's CPU time. Alone, 676534e took 4227 CPU seconds (70.4 minutes) and 12.7 minutes. A
third is not reached (ci_time in signoff/pending). The longest deck of that run was the loop bench at fast
(4.7 minutes, two decks at a time), and the start bench took 2.8 to 3.3 minutes a corner, against 5.5 to 5.7
for 63aebc0 alone.


The fourth column comes from the sign-off run of the netlists of 7bcad95 in a fresh clone, which took 3572 CPU
seconds (59.5 minutes) and 12.6 minutes on 8 cores, with other simulations sharing the machine. The ac
bench now solves four operating points with a sweep each, about 95 s of CPU time a corner alone, and the
longest deck was the supply bench's slowest sample at fast (1.7 minutes) or the loop bench at fast (4.2
minutes, two decks at a time). The same clone of d414d4f, with the old splitter and core, had taken 4243 CPU
seconds an hour earlier with the machine under heavier load, so the two are not compared.

The landing's own `.ci/run` of 79482b9 in a fresh clone, with the machine to itself, took 3966 CPU seconds
(66.1 minutes) and 11.7 minutes on 8 cores and gave the same table. Its longest deck was the loop bench at fast
(4.7 minutes, two decks at a time), then the start bench at slow (3.4 minutes). On 2 cores of the slower kind,
at 2.2 times this machine's CPU time (200 against 90 CPU minutes for the same budget), the run would take about
73 minutes of wall time against the 100 allowed. Two later runs of the same netlists in fresh clones (bbd3832, the
landed commit) took 5009 and 5452 CPU seconds, the second with no other simulation running and a longest deck of
5.4 minutes (the loop bench at fast). At 5452 seconds the same estimate reaches 100 minutes, so the budget is not
held with margin on this machine's drifting CPU times (ci_time in signoff/pending).

The fifth column comes from the landing's own `.ci/run` of ce49a7e in a fresh clone, with the machine to
itself, which took 4335 CPU seconds (72.2 minutes) and 13.0 minutes on 8 cores. The ac bench now solves seven
operating points with a sweep each, and the loop bench takes the hold margin's loop as well (24 decks). The
longest deck was the loop bench at fast (5.0 minutes, two decks at a time), then the ac bench at tt
(3.1 minutes). At 2.2 times this machine's CPU time the run would take about 79 minutes on 2 cores of the slower
kind against the 100 allowed.

The sixth column comes from the landing's own `.ci/run` of 897a7a2 in a fresh clone, which shared the machine
with two to six single-threaded ngspice runs of other work, so its times are upper bounds: 4581 CPU seconds
(76.4 minutes) and 15.0 minutes on 8 cores. The ac bench now solves ten operating points with a sweep from
10 Hz each, and it was the longest deck (6.0 minutes at tt), then the loop bench at fast (5.2 minutes). At
2.2 times this machine's CPU time the run would take about 84 minutes on 2 cores of the slower kind against the
100 allowed.

The `.ci/run` of e7307eb (the same netlists and benches as 897a7a2) in a fresh clone, with the machine to
itself, took 4667 CPU seconds (77.8 minutes) and 13.1 minutes on 8 cores. The longest deck was the ac bench at
tt (4.9 minutes), then the ac bench at slow (4.8) and the loop bench at fast (4.5). At 2.2 times this machine's
CPU time the run would take about 86 minutes on 2 cores of the slower kind against the 100 allowed.
