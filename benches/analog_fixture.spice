* KRIQ analog testbench fixture
.include cells/kriq_analog.spice
.include cells/kriq_filter.spice
.include cells/kriq_qloop.spice

* trim code pins, untrimmed centre unless a bench sets code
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

* supply and PTAT reference
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15

* start-up as the logic gives it at 20 MHz
* PD_N's pulse starts low, so an AC operating point takes PD_N from the series source vpd_n_ac
vpd_n pd_n_a 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vpd_n_ac pd_n_src pd_n_a dc 0
rpd_n pd_n_src pd_n 100
vkick kick_src 0 pulse(0 {vdd} 1.7u 1n 1n 400n 1)
rkick kick_src kick 100

* Q loop released with the kick, no offset search
vqen qen_a 0 dc 0 pwl(0 0 1.7u 0 1.701u {vdd})
* QEN also carries PD_N's series source, so a small-signal run's operating point, and the transient
* one that ngspice falls back on when it does not converge, have the loop released
eqen_ac qen_src qen_a pd_n_src pd_n_a 1
rqen qen_src qen 1k
vaz az_src 0 dc 0
raz az_src az 1k

* offset trim code pins, mid-scale unless a bench sets ocode
.param ocode=32
.param obit5={floor(ocode/32)}
.param obit4={floor(ocode/16)-2*floor(ocode/32)}
.param obit3={floor(ocode/8)-2*floor(ocode/16)}
.param obit2={floor(ocode/4)-2*floor(ocode/8)}
.param obit1={floor(ocode/2)-2*floor(ocode/4)}
.param obit0={ocode-2*floor(ocode/2)}
votrim5 otrim5_src 0 dc {vdd*obit5}
votrim4 otrim4_src 0 dc {vdd*obit4}
votrim3 otrim3_src 0 dc {vdd*obit3}
votrim2 otrim2_src 0 dc {vdd*obit2}
votrim1 otrim1_src 0 dc {vdd*obit1}
votrim0 otrim0_src 0 dc {vdd*obit0}
rotrim5 otrim5_src otrim5 1k
rotrim4 otrim4_src otrim4 1k
rotrim3 otrim3_src otrim3 1k
rotrim2 otrim2_src otrim2 1k
rotrim1 otrim1_src otrim1 1k
rotrim0 otrim0_src otrim0 1k

* 500 ohm a side; the bench drives sp and sn against VCM
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

xdut inp inn outp outn vcm iref trim3 trim2 trim1 trim0 pd_n az qen kick otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 cmp vq vdd 0 kriq_analog

* VQ hold for small-signal runs, open during transients
rhold vq vqh 1e15
vhold vqh 0 dc 0

* master forcing for small-signal runs, open during transients
* The correction loops hold N1 and OUT at the master's common mode, which is that of VCM only
* while the master sits at zero. A small-signal run therefore sets rforce = 1 and vforce to the
* settled v0, as it sets rhold and vhold, or it reads the cutoff 13.6% high (acq deck at tt).
rforce xdut.mp mpf 1e15
vforce mpf xdut.mn dc 0 ac 0
