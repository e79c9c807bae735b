* KRIQ recovery from a 600 mV overload at 1 MHz
.include benches/analog_fixture.spice

* 600 mV peak differential from 24 us to 27 us, then 100 mV peak in phase to the end
* The correction loops recover from start-up only by about 22 us at ss_cold, so the overload
* starts at 24 us. It can move earlier once the loops recover faster.
* the second source of each pair starts three periods later and cancels the first
vop1 sp p1 sin(0 300m 1meg 24u)
vop2 p1 p2 sin(0 -300m 1meg 27u)
vtp p2 vcm sin(0 50m 1meg 27u)
von1 sn n1 sin(0 -300m 1meg 24u)
von2 n1 n2 sin(0 300m 1meg 27u)
vtn n2 vcm sin(0 -50m 1meg 27u)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm)
tran 2n 50u 0 2n

* output common mode before the overload, as a check that the loops had settled
let outcm = (v(outp)+v(outn))/2
let cm_error = outcm - v(vcm)
meas tran cm_before avg cm_error from=23u to=24u
let cm_before_mv = cm_before*1e3
echo "cm_before_mv = $&cm_before_mv"

* vectors for the measurement script
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
set wr_singlescale
set wr_vecnames
wrdata overload.txt vout vin outcm v(vcm)
.endc
.end
