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
102.6 um square capacitor is split into two units of 102.6 by 51.3 um (XC1, XC2), which keep the total area
exactly. Two units rather than four keep the top-plate perimeter short: the model's perimeter term grows from
16.4 to 24.6 fF per half, and the extracted fringe on X falls with it. No other size or connection was changed.
The MOS devices are drawn with fingers (MS and MF eight of 10 um, MC4 six of 10 um), which netgen merges back
into the schematic's single devices.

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
     - 62.3 fF
     - 38.9 fF
     - 15.5 fF
     - 2.1 fF
     - 5.8 fF
   * - X of half N (i3n)
     - 61.5 fF
     - 36.3 fF
     - 17.2 fF
     - 2.1 fF
     - 5.9 fF
   * - Y of half P (i2p)
     - 42.1 fF
     - 21.9 fF
     -
     -
     - 20.3 fF
   * - Y of half N (i2n)
     - 41.3 fF
     - 21.2 fF
     -
     -
     - 20.1 fF

X carries 0.39 % of its 15.79 pF. Most of it is the fringe of the top plates and the X bus in the capacitor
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
     - 76.28 kHz
     - 91.69 kHz
     - 111.44 kHz
   * - schematic (`signoff sim signoff/core.toml core --schematic`)
     - 76.64 kHz
     - 92.20 kHz
     - 112.19 kHz

The row misses 80 kHz at slow. The cause is in the circuit, not in the layout (see Cutoff of the core alone in
the design notes).

The channel with the extracted core, without mismatch (`signoff sim signoff/clavik.toml BENCH --corner C
--samples 0`):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - ac.f3db_khz
     - 80.60
     - 97.35
     - 118.33
   * - noise.input_rms_na
     -
     - 0.548 nA
     -
   * - thd.thd_db
     -
     - -57.05 dB
     -
   * - thd.vce_max_v
     -
     - 0.985 V
     -
   * - loops.phase_margin_deg
     -
     - 50.17 deg
     -

The schematic with wire loads gave 80.8, 97.7 and 119.0 kHz and 0.548 nA before the layout, so the drawn core
costs 0.2 to 0.6 % of the channel's cutoff and nothing measurable in noise (the core's share is 0.116 nA). Each ac
run took about 70 s of CPU time, the noise run 121 s and the thd run 208 s.

Traps of the kit
----------------

- The npn13G2 generator's GDS fails DRC, so the fixed cell of sg13g2_pr.gds is used. Magic finds one
  unconnected emitter in it and swaps le and we; signoff mends both, and LVS matches.
- The nmosHV PCell draws each finger's gate on its own. The script joins them with a poly bar above the active
  area, contacts it to a Metal1 bar and extends ThickGateOx over the bar.
- cap_cmim is drawn with no guard ring, so Magic extracts a cap_cmim and not a cap_rfcmim.
