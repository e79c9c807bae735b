* KRIQ output noise with VQ held
.include benches/analog_fixture.spice

vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0

.control
set num_threads=1
save v(vq)
tran 2n 16u

* hold VQ at the settled value
meas tran vq_lock avg v(vq) from=15u to=16u
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock

* integrated from 1 kHz to 20 MHz; ngspice gives onoise_total in V rms
save all
noise v(outp,outn) vinp dec 50 1k 20meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
