clavik cutoff at the envelope floor and with a steady input, trim 000
.include fixture.sp
.param ipk=0 ipk2=0 fsig=10k tsig=100u tstep=1 iref_dc=1u ten=5u toff=1 ton2=2 en_dc={vddd} tone=0 ttone=0 trim_c=0 load_noisy=1 iac=1 step_phase=0
.param vdd_start={vdd} tvdd=1n vddd_start={vddd} tvddd=1n ramp=1u

* steady input, which raises the envelope above its floor
isteady 0 source dc 0

.control
set wr_singlescale
set wr_vecnames
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac.dat re_out im_out

* every operating point starts with no vectors left, so an op or ac that fails without an ngspice error leaves
* nothing for wrdata, and its table is missing rather than a copy of the previous input's
* 2 uA, +16 and -16 uA into the pin, then the small inputs -1, -0.5, +1, -1.5, -2 and -3 uA, where the cutoff
* at the fast corner peaks; every sweep starts at 10 Hz, under the hold loop's bump at 1 to 5 kHz, so that each
* cutoff is read against the flat low-frequency gain
alter isteady dc = 2u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_2u.dat re_out im_out
alter isteady dc = 16u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_16u.dat re_out im_out
alter isteady dc = -16u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-16u.dat re_out im_out
alter isteady dc = -1u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-1u.dat re_out im_out
alter isteady dc = -0.5u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-0.5u.dat re_out im_out
alter isteady dc = 1u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_1u.dat re_out im_out
alter isteady dc = -1.5u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-1.5u.dat re_out im_out
alter isteady dc = -2u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-2u.dat re_out im_out
alter isteady dc = -3u
destroy all
op
ac dec 40 10 10Meg
let re_out = real(i(vsense_p) - i(vsense_n))
let im_out = imag(i(vsense_p) - i(vsense_n))
wrdata ac_-3u.dat re_out im_out
.endc
