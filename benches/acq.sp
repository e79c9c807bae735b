* KRIQ Q at f0 with VQ from the settled loop
.include benches/analog_fixture.spice

* source on VCM, input common mode stepped by 10 mV at 16 us
vcmstep cmx vcm pwl(0 0 16u 0 16.001u 10m)
vcmoff cmy cmx dc 0
vinp sp cmy dc 0 ac 0.5
vinn sn cmy dc 0 ac -0.5

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(vq) v(outp) v(outn) v(xdut.xfilter.n1p) v(xdut.xfilter.n1n) v(vcm) v(xdut.mp) v(xdut.mn)
tran 2n 20u
let vc1q = v(xdut.mp)-v(xdut.mn)
meas tran v0_signed avg vc1q from=15u to=16u

* settled loop
meas tran vq_lock avg v(vq) from=15u to=16u
meas tran vq_min min v(vq) from=15u to=16u
meas tran vq_max max v(vq) from=15u to=16u
let vq_ripple_mv = (vq_max - vq_min)*1e3
let n1cm = (v(xdut.xfilter.n1p)+v(xdut.xfilter.n1n))/2 - v(vcm)
let outcm = (v(outp)+v(outn))/2 - v(vcm)
meas tran n1_before avg n1cm from=15u to=16u
meas tran n1_after avg n1cm from=19u to=20u
meas tran n1_late avg n1cm from=19.5u to=20u
meas tran out_before avg outcm from=15u to=16u
meas tran out_after avg outcm from=19u to=20u
meas tran out_late avg outcm from=19.5u to=20u
let n1_step_mv = (n1_after - n1_before)*1e3
let out_step_mv = (out_after - out_before)*1e3
let cm_settle_err_mv = abs(out_late - out_after)*2e3
echo "vq_lock_v = $&vq_lock"
echo "vq_ripple_mv = $&vq_ripple_mv"
echo "n1_cm_step_mv = $&n1_step_mv"
echo "out_cm_step_mv = $&out_step_mv"
echo "cm_settle_err_mv = $&cm_settle_err_mv"

* hold VQ and the master at their settled values, AC at the nominal input common mode
* PD_N's pulse starts low, so the AC operating point gets it from a series source
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock
alter rforce = 1
alter vforce dc = $&v0_signed
ac dec 100 100k 100meg
let h = v(outp)-v(outn)
let hdb = vdb(h)
let ph = cph(h)
meas ac g_pass find hdb at=100k
meas ac f90 when ph=-1.5707963
meas ac g90 find hdb at=f90
let g3 = g_pass - 3
meas ac f3 when hdb=g3
let q_gain_db = g90 - g_pass
let fc_mhz = f3/1e6
echo "q_gain_db = $&q_gain_db"
echo "fc_mhz = $&fc_mhz"

* input common mode 10 mV off VCM, both ways
alter vcmoff dc = 10m
ac dec 100 100k 100meg
let hp = v(outp)-v(outn)
let hpdb = vdb(hp)
let php = cph(hp)
meas ac gp_pass find hpdb at=100k
meas ac f90p when php=-1.5707963
meas ac g90p find hpdb at=f90p
let q_gain_cm_plus_db = g90p - gp_pass
echo "q_gain_cm_plus_db = $&q_gain_cm_plus_db"
alter vcmoff dc = -10m
ac dec 100 100k 100meg
let hm = v(outp)-v(outn)
let hmdb = vdb(hm)
let phm = cph(hm)
meas ac gm_pass find hmdb at=100k
meas ac f90m when phm=-1.5707963
meas ac g90m find hmdb at=f90m
let q_gain_cm_minus_db = g90m - gm_pass
echo "q_gain_cm_minus_db = $&q_gain_cm_minus_db"
.endc
.end
