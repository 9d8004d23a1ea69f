Layout of clavik_core
=====================

clavik_core is drawn by layout/clavik_core.py, a KLayout script that `make gds` runs to write
build/gds/clavik_core.gds. The npn13G2 units are instances of the kit's fixed cell from sg13g2_pr.gds, the MOS
devices and the capacitors come from the kit's PCells (nmosHV, cmim, ptap1), and all wiring is drawn as straight
segments. `make png` draws doc/core_layout.png from the GDS.

.. image:: core_layout.png

Floorplan
---------

The cell measures 334.8 by 225.6 um (75,541 um\ :sup:`2`, the figure clavik_core.area_um2). From left to right
it contains:

- the capacitor quad, two rows of two cap_cmim units with a 12 um channel between the rows that carries the X
  buses of both halves,
- the HBT array of 40 unit npn13G2 in four rows of ten, at the height of that channel,
- 18 vertical Metal4 trunks, one for each net that leaves the array or joins the MOS devices,
- one column of MOS devices, half P above the level of the array and half N with the shared follower bias MB
  below it, each device with its own substrate tie and each half's damping capacitor XK at the end of its column.

The trunks and the collector tracks in the channels follow one order, in which the Q3 collector (c3) of each
half lies between the Q2 and Q4 collectors of the same half and vdd separates the two halves. Charge coupled
into c3 passes through Q3 into X, and from the other half it arrives scaled by the ratio of the half currents.
With c3p and c3n side by side and next to c2n and c4p, about 30 fF of such coupling lowered the core's cutoff
by up to 1.7 % when the halves were unequal. The order leaves under 2 fF.

Every connection from the array and from the MOS column is a horizontal Metal3 wire to its trunk. The array's
collector, base and emitter pins are taken to Metal2 stubs, which run vertically into the routing channel
above or below their row and land on one Metal3 track for each net. The X tracks run on into the capacitor
channel and take the top plates through their TopMetal1 tabs, so X has no trunk. The bottom plates of each
capacitor row are joined into one Metal5 strip on the rail, which is fed from the rail trunk.

Ports are labelled in the top cell on Metal4 pins at the top of their trunks (ap, an, op, on, i2p, i2n, ibc, vdd,
vss) and on Metal3 pins at the left end of the X tracks (i3p, i3n).

Array pattern
-------------

The units of each transistor position and the eight rail diodes share one centroid, the centre of the array.
Rows 1 and 3 are rotated by 180 degrees, so that the collectors of rows 0 and 1 (and of rows 2 and 3) face
each other across one channel and the bases and emitters of rows 1 and 2 share the central channel, which also
holds the X tracks.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns 0 to 9
   * - 3 (rotated)
     - R, Q1P, Q4N, Q1N, Q4P, Q4P, Q1N, Q4N, Q1P, R
   * - 2
     - R, Q2P, Q3N, Q2N, Q3P, Q3P, Q2N, Q3N, Q2P, R
   * - 1 (rotated)
     - R, Q2P, Q3N, Q2N, Q3P, Q3P, Q2N, Q3N, Q2P, R
   * - 0
     - R, Q1P, Q4N, Q1N, Q4P, Q4P, Q1N, Q4N, Q1P, R

R is a rail diode and QkP, QkN a unit of Qk in half P or N. The capacitor units form a cross-coupled quad:
half P takes the lower left and upper right units, half N the other two.

Netlist changes for the layout
------------------------------

The estimated wire loads (cparasitic) were removed from clavik_core.spice and clavik_half.spice, because the
extracted netlist replaces them. The kit's DRC deck limits one MIM to 5,625 um\ :sup:`2`, so each half's
14.8 pF is drawn as two units of 102.6 by 48.2 um (XC1, XC2). Two units rather than four keep the top-plate
perimeter short, and the extracted fringe on X falls with it. The damping capacitor XK returns to the
rail rather than to vss, because Y follows the rail. No other size or connection was changed. The MOS devices
are drawn with fingers (MS and MF eight of 10 um, MC4 six of 10 um), which netgen merges back into the
schematic's single devices.

Extracted capacitance
---------------------

From `signoff extract signoff/core.toml clavik_core` (Magic, capacitance only), summed over every coupling
capacitor of the net:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To vss
     - To the rail
     - To the other X
     - To signal nets
   * - X of half P (i3p)
     - 62.9 fF
     - 38.6 fF
     - 16.5 fF
     - 2.1 fF
     - 5.8 fF
   * - X of half N (i3n)
     - 62.1 fF
     - 36.0 fF
     - 18.1 fF
     - 2.1 fF
     - 5.9 fF
   * - Y of half P (i2p)
     - 42.6 fF
     - 20.4 fF
     - 0.9 fF
     -
     - 21.3 fF
   * - Y of half N (i2n)
     - 41.4 fF
     - 20.4 fF
     - 0.9 fF
     -
     - 20.2 fF

X carries 0.42 % of its 14.84 pF. Most of it is the fringe of the top plates and the X bus in the capacitor
channel. Note that capacitance on Y lowers the cutoff as much as capacitance on X, because the I2 loop holds Q3
at I2 and Y follows X, so the charge for Y is taken from X. With 100 fF added on each X the core bench at tt
fell by 0.61 %, and with 100 fF on each Y by 0.76 %.

Verification
------------

`signoff run signoff/core.toml` (drc, lvs, pex, the core bench at three corners and the planted fault) gave zero
DRC errors in the kit's KLayout deck (density and antenna rules are not run on this cell) and an LVS match. It
took 25 s of wall-clock time and 72 s of CPU time (68.4 s user, 3.4 s system).

The core bench (benches/core.sp) drives the extracted core from the schematic of clavik_bias with en_h at vdd,
trim legs th0 to th2 on (trim 000) and the balance code at 128. Each input takes 200 nA from a bench source,
the signal is a small current into ap and its inverse into an, and op and on feed a node 0.6 V below vdd, the
level of the subtractor's input diodes.

.. list-table::
   :header-rows: 1

   * - core_cutoff
     - slow
     - tt
     - fast
   * - extracted (`signoff run signoff/core.toml`)
     - 81.06 kHz
     - 97.42 kHz
     - 118.41 kHz
   * - schematic (`signoff sim signoff/core.toml core --schematic`)
     - 81.09 kHz
     - 97.51 kHz
     - 118.59 kHz

The extracted figures come from the sign-off run of the netlists of 7bcad95, and the row is met.

The channel with the extracted core, without mismatch, in the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - ac.f3db_khz
     - 81.43
     - 97.77
     - 118.69
   * - noise.input_rms_na
     - 0.669 nA
     - 0.774 nA
     - 0.920 nA
   * - thd.thd_db
     - -62.85 dB
     - -63.51 dB
     - -61.93 dB
   * - thd.vce_max_v
     - 1.044 V
     - 0.982 V
     - 0.876 V
   * - loops.phase_margin_deg
     - 50.51 deg
     - 49.53 deg
     - 47.18 deg

Traps of the kit
----------------

- The npn13G2 generator's GDS fails DRC, so the fixed cell of sg13g2_pr.gds is used. Magic finds one
  unconnected emitter in it and swaps le and we; signoff mends both, and LVS matches.
- The nmosHV PCell draws each finger's gate on its own. The script joins them with a poly bar above the active
  area, contacts it to a Metal1 bar and extends ThickGateOx over the bar.
- cap_cmim is drawn with no guard ring, so Magic extracts a cap_cmim and not a cap_rfcmim.
