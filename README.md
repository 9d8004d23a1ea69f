# Clavik

Clavik is a companding current-input anti-alias filter for the power telemetry of an accelerator die, on IHP
SG13G2. It low-pass filters a sense-replica load current of 20 nA to 20 uA peak with a first-order cutoff at
100 kHz and hands a differential current pair to a telemetry ADC. The filter uses distortionless dynamic biasing.
An envelope detector sets a bias I_b that stays above the instantaneous input, two identical log-domain halves
filter I_b + i and I_b - i, and a cascoded subtractor takes their difference, in which I_b cancels.

```
            vddd (1.2 V)                         vdd (3.0 to 3.6 V)
 en ──────►┌─────────────┐  en_h, th[6:0], bh[7:0] ┌─────────────┐
 trim[2:0]►│ clavik_ctrl │──►clavik_shift────────►│ clavik_bias │──► I3, I2P, I2N, I_cm, block biases
           └─────────────┘                         └─────────────┘
                            +i  ┌──────────────┐  I_b+i   i4p  ┌────────────┐
 iin ───►┌──────────────┐──────►│ half P       │──────────────►│            │──► outp
         │ clavik_split │ −i    │  clavik_core │  I_b−i   i4n  │ clavik_sub │
         │              │──────►│ half N       │──────────────►│            │──► outn
         └──────────────┘       └──────▲───────┘               └────────────┘
                │ ±i/2                 │ I_b = max(I_hold, 1.25·|i|), two matched copies
                └─────────►┌────────────┐
 iref ────────────────────►│ clavik_env │  floor = iref / 5
                           └────────────┘
```

The transfer is I(outp) - I(outn) = i_in / (1 + s/wc). Each output carries I_cm = 12.1 uA plus or minus half
the filtered input, into 10 kohm and 2 pF. The cutoff fc = wc/2pi holds 80 to 120 kHz at the envelope floor.
With a signal present it fails the 120 kHz limit at the fast corner: steady inputs of -1 to -3 uA raise it by
up to 1.4 %, to 120.37 kHz with -1.5 uA (row cutoff_signal, in signoff/pending). Of the ac bench's nine steady
inputs, 2 uA, +-16 uA, -0.5 uA and +1 uA stay under 120 kHz at fast, and slow and tt hold 80 to 120 kHz with all
nine, down to 80.40 kHz at slow with -16 uA. A settled sine of 1 to 3 uA peak at fast reads 120.35 to
120.47 kHz (one run outside CI, design notes). The changes that bring fast under 120 kHz widen the miss of the
hot crossing (signoff/pending), and are not taken.

## Results

The table is the spec/table.md of the sign-off run (`signoff run signoff/clavik.toml`, from `.ci/run`) of
commit 897a7a2 in a fresh clone. clavik_core is drawn and simulated from its extracted netlist in every
row, and the other blocks are schematics with estimated wire loads. signoff's own status column reads "on the
schematic" for every row. Rows that are not measured have no bench yet, and signoff/pending gives the reason for
each. The supply row counts every component within 30 kHz of the 1 MHz tone, the sidebands on the signal
included. The THD rows are taken without mismatch. With five mismatch samples a corner the THD is -29.5 to
-57.3 dB and fails -40 dB in some samples at tt, slow and fast, because the balance calibration is not built
(thd_mismatch in signoff/pending). The cutoff row is at the envelope floor, and cutoff_signal gives the cutoff
with steady inputs of 2 uA, +-16 uA, -0.5 uA, +-1 uA, -1.5 uA, -2 uA and -3 uA, each read 3 dB under the gain
at 10 Hz, and it misses at fast. The drawn core's own cutoff (`signoff run signoff/core.toml` in the same
run, extracted) is 81.06 kHz at slow and 118.41 kHz at fast, within 80 to 120 kHz, and the core passes DRC and
LVS. The whole of `.ci/run` of e7307eb, whose table is the same, took 13.1 minutes on 8 cores and 78 CPU
minutes (design notes, Simulation cost).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel gain at 10 kHz, 2 uA peak, typical | at least -1, at most 1 | -0.011994 | dB | tt | -0.011994 | -0.011994 | met on the schematic |
| channel gain at 10 kHz, 2 uA peak | at least -1, at most 1 | -0.079263 | dB | slow | -0.079263 | 0.055535 | met on the schematic |
| -3 dB frequency, untrimmed, core extracted | at least 80, at most 120 | 118.69 | kHz | fast | 81.415 | 118.69 | met on the schematic |
| THD at 10 kHz, 20 uA peak | at most -40 | -61.945 | dB | fast | -63.508 | -61.945 | met on the schematic |
| output error for a 200 nA to 20 uA step against a held 20 uA bias, with mismatch | at most 200 | 2313.5 | nA | slow sample 2 | 1282 | 2313.5 | missed on the schematic |
| input-referred noise over 100 kHz, envelope at its floor, core extracted | at most 1 | 0.92025 | nA | fast | 0.66842 | 0.92025 | met on the schematic |
| differential output for 10 mV rms at 1 MHz on the supply, with mismatch | at most 10 | 93.391 | nA | slow sample 4 | 45.292 | 93.391 | missed on the schematic |
| idle supply current | at most 40 | 36.882 | uA | tt | 36.882 | 36.882 | met on the schematic |
| 20 uA peak sine over the noise at the envelope floor, on the model | at least 80 |  | dB |  |  |  | not measured |
| cutoff error after trim, on the model | at most 5 |  | % |  |  |  | not measured (stretch) |
| model against transistors, gain at 10 kHz | at most 0.5 |  | dB |  |  |  | not measured |
| largest npn13G2 collector-emitter voltage over supply ramps and enable | at most 1.2 | 1.0443 | V | slow | 0.91538 | 1.0443 | met on the schematic |
| largest npn13G2 collector-emitter voltage at full-scale input | at most 1.2 | 1.0435 | V | slow | 0.876 | 1.0435 | met on the schematic |
| supply ramps and enable edges after which the bias did not start | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least phase margin of every feedback loop, at the floor and at full scale | at least 45 | 47.19 | deg | fast | 47.19 | 50.51 | met on the schematic |
| self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| channel gain at 10 kHz, 2 uA peak, at the trim codes -4 and +3 | at least -1, at most 1 | -0.033647 | dB | tt | -0.033647 | 0.0023799 | met on the schematic |
| output error for a 200 nA to 20 uA step at the crest against a held 20 uA bias | at most 200 | 1454.1 | nA | tt | 1454.1 | 1454.1 | missed on the schematic |
| -3 dB frequency, untrimmed, core extracted, with steady inputs of 2 uA, +16 uA, -16 uA, -1 uA, -0.5 uA, +1 uA, -1.5 uA, -2 uA and -3 uA | at least 80, at most 120 | 120.37 | kHz | fast | 80.404 | 120.37 | missed on the schematic |
| supply current of vdd and vddd 20 us after en falls | at most 1 | 0.53613 | uA | fast | 0.12386 | 0.53613 | met on the schematic |

![Channel response at the envelope floor](doc/response.png)

![Input and outputs at 20 uA peak](doc/full_scale.png)


## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iin | input | analog | Sense current, positive into the pin, +-20 uA. The pin is held near 50 mV. |
| iref | input | analog | Reference current into the pin, 1 uA. It sets the envelope floor (iref/5). |
| en | input | vddd | Enable, active high. Low powers every analog block down. |
| trim[2:0] | input | vddd | Cutoff trim, two's complement c. The time-constant current is (16 - c)/16 of nominal. |
| outp, outn | output | analog | Output currents sourced into the ADC, 10 kohm and 2 pF per side to vss. |
| vdd | supply | 3.0 to 3.6 V | Analog supply. |
| vddd | supply | 1.2 V +-10 % | Core-logic supply for the control pins and clavik_ctrl. |
| vss | ground | | |

## Set-up and use

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, KLayout, Magic, netgen and signoff, two
commands do all the set-up. The first synthesises the control logic, draws and extracts the core and runs the
whole channel at the typical corner, the second runs the tests.

```
make channel
make test
```

`signoff` is a tool the project needs. It is installed on the machine, not with the project (`signoff help`).
`signoff run signoff/clavik.toml` runs every bench at every corner and mismatch sample that the limits name and
holds each figure to the specification. `signoff run signoff/core.toml` checks the drawn core (DRC, LVS,
extraction) and its own cutoff. Only a last line of `SIGNOFF PASS` means signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI
prints. One bench at one corner runs with `signoff sim signoff/clavik.toml BENCH --corner tt`.

Longer records run outside CI: `make crossings` (the ac, noise, idle and thd benches at four crossings of the
supply, temperature and process ranges) and `make supply-shares` (the output tone with the 1 MHz supply tone on
one block's supply at a time). `make png` draws the layout picture.

## Contents

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and clavik_top.spice, which wires them. clavik_ctrl.spice is generated by `make ctrl` from rtl/ and committed. |
| rtl/ | clavik_ctrl in SystemVerilog |
| layout/ | The KLayout script that draws clavik_core (`make gds`), and the script that draws its picture |
| benches/ | ngspice decks, one per bench, around the shared fixture.sp, and the crossings configuration. start_top.inc is the start bench's view of the channel without the signal path. npn_probes.inc and half_probes.inc are generated by `make probes`, and pace.inc and ramp_pace.inc by `make pace`. |
| scripts/ | The measurements that the benches' post steps run, the loop-gain bench, and the generators |
| signoff/ | The sign-off configurations of the channel (clavik.toml) and of the drawn core (core.toml), their locked limits and the open items |
| tests/ | Tests of the measurements and generators, and the planted faults |
| doc/ | Design notes, the design review, the layout of clavik_core and the datasheet curves |
