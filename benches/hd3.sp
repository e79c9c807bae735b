* KRIQ third harmonic at 1 MHz, 100 mV peak differential
.include benches/analog_fixture.spice

* 1 MHz from 26 us, after the Q loop and the correction loops have settled from start-up
vinp sp vcm sin(0 50m 1meg 26u)
vinn sn vcm sin(0 -50m 1meg 26u)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(vq)
tran 2n 30u 0 2n

* output common-mode shift that the signal itself causes
let outcm = (v(outp)+v(outn))/2 - v(vcm)
meas tran out_quiet avg outcm from=25u to=26u
meas tran out_signal avg outcm from=28u to=30u
let out_cm_signal_mv = (out_signal - out_quiet)*1e3
echo "out_cm_signal_mv = $&out_cm_signal_mv"
meas tran vq_signal_v avg v(vq) from=28u to=30u
echo "vq_signal_v = $&vq_signal_v"

* vectors for the measurement script
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout vin
.endc
.end
