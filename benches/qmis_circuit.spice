* KRIQ whole macro for the Q-over-mismatch bench

* supply and PTAT reference
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15

* untrimmed code 8
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* 20 MHz clock, reset released at 20 ns, enable at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 100

* inputs on VCM through 500 ohm a side, AC drive for the gain run
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the logic's co-simulation model
* The bench script defines the model kriq_ctrl_vvp with the project's path.

xdut inp inn outp outn vcm iref trim3 trim2 trim1 trim0 clk rst_n en ready vdd 0 kriq_top

* holds for the small-signal runs, open during the transient
* The logic has no state in an operating point, so its outputs are held at the values that the
* search left: the Q loop released (PD_N and QEN high, KICK and AZ low) and the code found.
rhold xdut.vq vqh 1e15
vhold vqh 0 dc 0
rhold_pd xdut.pd_n pdh 1e15
vhold_pd pdh 0 dc {vdd}
rhold_qen xdut.qen qenh 1e15
vhold_qen qenh 0 dc {vdd}
rhold_kick xdut.kick kickh 1e15
vhold_kick kickh 0 dc 0
rhold_az xdut.az azh 1e15
vhold_az azh 0 dc 0
rhold5 xdut.otrim5 oh5 1e15
vhold5 oh5 0 dc 0
rhold4 xdut.otrim4 oh4 1e15
vhold4 oh4 0 dc 0
rhold3 xdut.otrim3 oh3 1e15
vhold3 oh3 0 dc 0
rhold2 xdut.otrim2 oh2 1e15
vhold2 oh2 0 dc 0
rhold1 xdut.otrim1 oh1 1e15
vhold1 oh1 0 dc 0
rhold0 xdut.otrim0 oh0 1e15
vhold0 oh0 0 dc 0

* master outputs forced equal for the residue, open until then
rforce xdut.xanalog.mp mpf 1e15
vforce mpf xdut.xanalog.mn dc 0

