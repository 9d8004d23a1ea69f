clavik start-up over supply ramps of 1 us, 100 us and 1 ms in both orders, vddd absent for 1 ms, and en edges
.include ../cells/clavik_ctrl.spice
.include ../cells/clavik_shift.spice
.include ../cells/clavik_bias.spice
.include ../cells/clavik_core.spice
.include ../cells/clavik_sub.spice
.include start_top.inc
.include npn_probes.inc
.param vdd_start=0 tvdd=10u vddd_start=0 tvddd=30u ramp=1u ten=50u toff=1 ton2=2 en_dc=0
.save i(vsupply) v(xdut.en_h)

* A Newton tolerance ten times tighter than the sign-off's lets the time step grow to 1 us over the ramps. With the
* sign-off's reltol of 1e-3 a ceiling of 1 us stopped the 1 ms ramp with vdd first at tt and slow with a time step
* too small (in Q2 of the PTAT core at tt, at the bias line ibsp at slow) as the shifter's latches began to release
* the bias, and the bench needed a 100 ns ceiling, 46000 time points over its 4.7 ms; a coarser step samples the
* collectors' peak less finely (design notes, Design failures, Start bench at a coarser time step).
.option reltol=1e-4

* supplies
vsupply vdd 0 dc {vdd} pwl(0 {vdd_start} {tvdd} {vdd_start} {tvdd+ramp} {vdd})
vlogic vddd 0 dc {vddd} pwl(0 {vddd_start} {tvddd} {vddd_start} {tvddd+ramp} {vddd})

* enable and trim 000 through the kit's buffers on vddd
ven en_drive 0 dc {en_dc} pwl(0 0 {ten} 0 {ten+2n} {vddd} {toff} {vddd} {toff+2n} 0 {ton2} 0 {ton2+2n} {vddd})
.include pace.inc
xen_buffer en en_drive vddd 0 sg13g2_buf_2
xtrim0_buffer trim0 0 vddd 0 sg13g2_buf_1
xtrim1_buffer trim1 0 vddd 0 sg13g2_buf_1
xtrim2_buffer trim2 0 vddd 0 sg13g2_buf_1

* ADC inputs
rload_p outp 0 10k
cload_p outp 0 2p
rload_n outn 0 10k
cload_n outn 0 2p

xdut en trim0 trim1 trim2 outp outn vdd vddd 0 clavik_start

.control
set wr_singlescale
set wr_vecnames

* vdd before vddd, 1 us ramps
tran 10n 120u 0 1u
wrdata start_vdd_first_1us.dat all

* vddd before vdd, 1 us ramps
alterparam tvdd=30u
alterparam tvddd=10u
reset
tran 10n 120u 0 1u
wrdata start_vddd_first_1us.dat all

* 100 us ramps, both orders, en rising with vddd
alterparam ramp=100u
alterparam tvdd=10u
alterparam tvddd=150u
alterparam ten=1n
reset
tran 10n 320u 0 1u
wrdata start_vdd_first_100us.dat all
alterparam tvdd=150u
alterparam tvddd=10u
reset
tran 10n 320u 0 1u
wrdata start_vddd_first_100us.dat all

* 1 ms ramps overlapping, both orders, en rising with vddd
alterparam ramp=1m
alterparam tvdd=10u
alterparam tvddd=100u
reset
tran 10n 1.15m 0 1u
wrdata start_vdd_first_1ms.dat all
alterparam tvdd=100u
alterparam tvddd=10u
reset
tran 10n 1.15m 0 1u
wrdata start_vddd_first_1ms.dat all

* vddd absent for 1 ms after vdd, en tied high on the logic side
alterparam ramp=1u
alterparam tvdd=10u
alterparam tvddd=1.01m
reset
tran 10n 1.2m 0 1u
wrdata start_vddd_absent.dat all

* en low for 50 us and high again, supplies up
alterparam tvddd=10u
alterparam ten=50u
alterparam toff=150u
alterparam ton2=200u
reset
tran 10n 300u 0 1u
wrdata start_en_edges.dat all
.endc
