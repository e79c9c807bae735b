* KRIQ third harmonic at 1 MHz, 100 mV peak differential
.include benches/analog_fixture.spice

* 1 MHz from 16 us, once the Q loop and the correction loops have settled from start-up. The tone
* itself moves the common mode of N1 and OUT, and the loops take about 12 us to follow it, so HD3
* is read 20 us after the tone starts.
vinp sp vcm sin(0 50m 1meg 16u)
vinn sn vcm sin(0 -50m 1meg 16u)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(vq)
tran 2n 38u 0 2n

* output common-mode shift that the signal itself causes
let outcm = (v(outp)+v(outn))/2 - v(vcm)
meas tran out_quiet avg outcm from=15u to=16u
meas tran out_signal avg outcm from=36u to=38u
let out_cm_signal_mv = (out_signal - out_quiet)*1e3
echo "out_cm_signal_mv = $&out_cm_signal_mv"
meas tran vq_signal_v avg v(vq) from=36u to=38u
echo "vq_signal_v = $&vq_signal_v"

* vectors for the measurement script
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout vin
.endc
.end
