* KRIQ whole macro from enable
.include cells/kriq_top.spice
.include cells/kriq_analog.spice
.include cells/kriq_filter.spice
.include cells/kriq_qloop.spice

* supply, and the PTAT reference with its +10% step at 46 us
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15*(1+0.1*min(max((time-46u)/10n,0),1))

* trim code pins, untrimmed centre unless a run sets code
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

* 10 MHz clock, the lowest that the logic is specified for, which gives the longest start-up;
* reset released at 20 ns, enable at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 100

* 1 MHz and 40 MHz at 50 mV peak differential each, on from 40 us to 45 us, after the settle window
* the second source of each pair starts a whole number of periods later and cancels the first
vp1a sp p1 sin(0 25m 1meg 40u)
vp1b p1 p2 sin(0 -25m 1meg 45u)
vp2a p2 p3 sin(0 25m 40meg 40u)
vp2b p3 vcm sin(0 -25m 40meg 45u)
vn1a sn n1 sin(0 -25m 1meg 40u)
vn1b n1 n2 sin(0 25m 1meg 45u)
vn2a n2 n3 sin(0 -25m 40meg 40u)
vn2b n3 vcm sin(0 25m 40meg 45u)
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the logic's co-simulation model, used when kriq_ctrl runs in Icarus
.model kriq_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kriq_ctrl_cosim.vvp"]

xdut inp inn outp outn vcm iref trim3 trim2 trim1 trim0 clk rst_n en ready vdd 0 kriq_top

.control
set num_threads=1
save v(xdut.vq) v(inp) v(inn) v(outp) v(outn) i(vdd) v(xdut.kick) v(xdut.pd_n) v(xdut.otrim5) v(xdut.otrim4) v(xdut.otrim3) v(xdut.otrim2) v(xdut.otrim1) v(xdut.otrim0)
tran 1n 56u 0 1n

* KICK from the logic, as a check that it acted
meas tran kick_rise_us when v(xdut.kick)=0.6 rise=1
meas tran kick_fall_us when v(xdut.kick)=0.6 fall=1
let kick_us = kick_rise_us*1e6
let kick_width_ns = (kick_fall_us - kick_rise_us)*1e9
echo "kick_at_us = $&kick_us"
echo "kick_width_ns = $&kick_width_ns"

* offset code that the search left, read once KICK is up
let t_code = kick_rise_us + 100e-9
meas tran otrim5_v find v(xdut.otrim5) at=$&t_code
meas tran otrim4_v find v(xdut.otrim4) at=$&t_code
meas tran otrim3_v find v(xdut.otrim3) at=$&t_code
meas tran otrim2_v find v(xdut.otrim2) at=$&t_code
meas tran otrim1_v find v(xdut.otrim1) at=$&t_code
meas tran otrim0_v find v(xdut.otrim0) at=$&t_code
let otrim_code = 32*(otrim5_v gt 0.6) + 16*(otrim4_v gt 0.6) + 8*(otrim3_v gt 0.6) + 4*(otrim2_v gt 0.6) + 2*(otrim1_v gt 0.6) + (otrim0_v gt 0.6)
echo "otrim_code = $&otrim_code"

* vectors for the measurement script
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata system.txt v(xdut.vq) vin vout i(vdd)
.endc
.end
