* KRIQ output noise with VQ held
.include benches/analog_fixture.spice

vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(vq) v(xdut.mp) v(xdut.mn)
tran 2n 16u

* hold VQ and the master at the settled values
meas tran vq_lock avg v(vq) from=15u to=16u
let vc1q = v(xdut.mp)-v(xdut.mn)
meas tran v0_signed avg vc1q from=15u to=16u
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock
alter rforce = 1
alter vforce dc = $&v0_signed

* integrated from 1 kHz to 20 MHz; ngspice gives onoise_total in V rms
save all
noise v(outp,outn) vinp dec 50 1k 20meg
wrdata noise_spectrum.txt noise1.onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
