* clavik output for 10 mV rms at 1 MHz on one block's vdd pin at a time, then on all of them;
* the including deck sets the corner, ipk for the level, includes the top with one vdd pin for each block
* (make supply-shares) and runs this in its own folder

.param fsig=10k tsig=50u iref_dc=1u ten=10u tone=14.142m
.param on_shift=0 on_bias=0 on_split=0 on_env=0 on_core=0 on_sub=0

* supplies, the tone in series with one block's pin at a time
vsupply vdd 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
vtone_shift vdd_shift vdd dc 0 sin(0 {tone*on_shift} 1Meg 0)
vtone_bias vdd_bias vdd dc 0 sin(0 {tone*on_bias} 1Meg 0)
vtone_split vdd_split vdd dc 0 sin(0 {tone*on_split} 1Meg 0)
vtone_env vdd_env vdd dc 0 sin(0 {tone*on_env} 1Meg 0)
vtone_core vdd_core vdd dc 0 sin(0 {tone*on_core} 1Meg 0)
vtone_sub vdd_sub vdd dc 0 sin(0 {tone*on_sub} 1Meg 0)
vlogic vddd 0 dc {vddd} pwl(0 0 2u 0 3u {vddd})

* enable and trim 000 through the kit's buffers on vddd
ven en_drive 0 dc 0 pwl(0 0 {ten} 0 {ten+2n} {vddd})
xen_buffer en en_drive vddd 0 sg13g2_buf_2
xtrim0_buffer trim0 0 vddd 0 sg13g2_buf_1
xtrim1_buffer trim1 0 vddd 0 sg13g2_buf_1
xtrim2_buffer trim2 0 vddd 0 sg13g2_buf_1

* sense current through its Norton source, and the reference current
isense 0 source dc 0 sin(0 {ipk} {fsig} {tsig})
vinput source iin dc 0
rnorton iin 0 1Meg
cnorton iin 0 2p
ireference 0 iref dc {iref_dc}

* ADC inputs
vsense_p outp load_p dc 0
vsense_n outn load_n dc 0
rload_p load_p 0 10k
cload_p load_p 0 2p
rload_n load_n 0 10k
cload_n load_n 0 2p

xdut iin iref en trim0 trim1 trim2 outp outn vdd_shift vdd_bias vdd_split vdd_env vdd_core vdd_sub vddd 0
+ clavik_top_supplies
.save i(vsense_p) i(vsense_n)

.control
set wr_singlescale
set wr_vecnames
alterparam on_bias=1
reset
tran 10n 200u 0 50n
wrdata shares_bias.dat i(vsense_p) i(vsense_n)
alterparam on_bias=0
alterparam on_shift=1
reset
tran 10n 200u 0 50n
wrdata shares_shift.dat i(vsense_p) i(vsense_n)
alterparam on_shift=0
alterparam on_split=1
reset
tran 10n 200u 0 50n
wrdata shares_split.dat i(vsense_p) i(vsense_n)
alterparam on_split=0
alterparam on_env=1
reset
tran 10n 200u 0 50n
wrdata shares_env.dat i(vsense_p) i(vsense_n)
alterparam on_env=0
alterparam on_core=1
reset
tran 10n 200u 0 50n
wrdata shares_core.dat i(vsense_p) i(vsense_n)
alterparam on_core=0
alterparam on_sub=1
reset
tran 10n 200u 0 50n
wrdata shares_sub.dat i(vsense_p) i(vsense_n)
alterparam on_shift=1
alterparam on_bias=1
alterparam on_split=1
alterparam on_env=1
alterparam on_core=1
reset
tran 10n 200u 0 50n
wrdata shares_all.dat i(vsense_p) i(vsense_n)
.endc
