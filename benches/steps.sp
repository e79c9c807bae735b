* KRIQ step settling against time after enable
.include cells/kriq_top.spice
.include cells/kriq_analog.spice
.include cells/kriq_filter.spice
.include cells/kriq_qloop.spice

* supply and PTAT reference
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15

* trim code pins, untrimmed centre
.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vtrim3 trim3_src 0 dc {vdd*bit3}
vtrim2 trim2_src 0 dc {vdd*bit2}
vtrim1 trim1_src 0 dc {vdd*bit1}
vtrim0 trim0_src 0 dc {vdd*bit0}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* 20 MHz clock, reset released at 20 ns, enable at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 100

* 20 mV differential steps with 1 ns edges, up at 12 us and every 8 us after, down 4 us after each
* READY rises about 85 us after EN, so the last steps at 88 us to 96 us come after it
vstp sp vcm pulse(-5m 5m 12u 1n 1n 3.999u 8u)
vstn sn vcm pulse(5m -5m 12u 1n 1n 3.999u 8u)
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the logic's co-simulation model, kriq_ctrl in Icarus
.model kriq_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kriq_ctrl_cosim.vvp"]

xdut inp inn outp outn vcm iref trim3 trim2 trim1 trim0 clk rst_n en ready vdd 0 kriq_top

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(ready)
tran 1n 100u 0 1n

* READY from the logic
meas tran ready_at when v(ready)=0.6 rise=1
let ready_us = ready_at*1e6
echo "ready_us = $&ready_us"

* vectors for the measurement script
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata steps.txt vin vout outcm v(vcm) v(ready)
.endc
.end
