* KRIQ input-referred offset, one mismatch sample
.include benches/analog_fixture.spice

* inputs on VCM, then a 10 mV differential step at 14 us for the DC gain
vinp sp vcm pwl(0 0 14u 0 14.01u 5m)
vinn sn vcm pwl(0 0 14u 0 14.01u -5m)

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(outp) v(outn) v(vq)
tran 5n 17u

let vout = v(outp)-v(outn)
meas tran out_zero avg vout from=13u to=14u
meas tran out_step avg vout from=16u to=17u
let gain_dc = (out_step - out_zero)/10m
let vos_mv = out_zero/gain_dc*1e3
echo "vos_mv = $&vos_mv"
echo "gain_dc = $&gain_dc"
.endc
.end
