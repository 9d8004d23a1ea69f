* clavik channel in its application: Norton input, reference, ADC loads, control pins driven from vddd
* the deck sets ipk ipk2 fsig tsig tstep iref_dc ten toff ton2 en_dc tone ttone trim_c load_noisy iac step_phase,
* and for supply ramps vdd_start tvdd ramp vddd_start tvddd
.include ../cells/clavik_top.spice

.param trim2_level={trim_c < 0 ? vddd : 0}
.param trim1_level={(trim_c+4)-4*floor((trim_c+4)/4) >= 2 ? vddd : 0}
.param trim0_level={(trim_c+4)-2*floor((trim_c+4)/2) >= 1 ? vddd : 0}

* supplies
vsupply vdd_ramp 0 dc {vdd} pwl(0 {vdd_start} {tvdd} {vdd_start} {tvdd+ramp} {vdd})
vtone vdd vdd_ramp dc 0 sin(0 {tone} 1Meg {ttone})
vlogic vddd 0 dc {vddd} pwl(0 {vddd_start} {tvddd} {vddd_start} {tvddd+ramp} {vddd})

* enable and trim through the kit's buffers on vddd
ven en_drive 0 dc {en_dc} pwl(0 0 {ten} 0 {ten+2n} {vddd} {toff} {vddd} {toff+2n} 0 {ton2} 0 {ton2+2n} {vddd})
.include pace.inc
.include ramp_pace.inc
xen_buffer en en_drive vddd 0 sg13g2_buf_2
vtrim0 trim0_drive 0 dc {trim0_level}
vtrim1 trim1_drive 0 dc {trim1_level}
vtrim2 trim2_drive 0 dc {trim2_level}
xtrim0_buffer trim0 trim0_drive vddd 0 sg13g2_buf_1
xtrim1_buffer trim1 trim1_drive vddd 0 sg13g2_buf_1
xtrim2_buffer trim2 trim2_drive vddd 0 sg13g2_buf_1

* sense current through its Norton source, and the reference current
isense 0 source dc 0 ac {iac} sin(0 {ipk} {fsig} {tsig})
* the step's own sine starts at tstep, at the phase step_phase, with a 10 ns edge, and is zero before
* the edge comes from a PWL source so that its corners are breakpoints; without them the crest step stopped at
* its edge with a time step too small
vedge edge 0 dc 0 pwl(0 0 {tstep} 0 {tstep+10n} 1)
bstep 0 source i={v(edge)*ipk2*sin(6.283185307*fsig*(time-tstep) + step_phase*3.141592654/180)}
vinput source iin dc 0
rnorton iin 0 1Meg
cnorton iin 0 2p
ireference 0 iref dc {iref_dc}

* ADC inputs, each 10 kohm and 2 pF, with a zero-volt sense source
vsense_p outp load_p dc 0
vsense_n outn load_n dc 0
rload_p load_p 0 10k noisy={load_noisy}
cload_p load_p 0 2p
rload_n load_n 0 10k noisy={load_noisy}
cload_n load_n 0 2p

xdut iin iref en trim0 trim1 trim2 outp outn vdd vddd 0 clavik_top
