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

* 500 ohm a side; the bench drives sp and sn against VCM
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

xdut inp inn outp outn vcm iref trim3 trim2 trim1 trim0 pd_n kick cmp vq vdd 0 kriq_analog

* VQ hold for small-signal runs, open during transients
rhold vq vqh 1e15
vhold vqh 0 dc 0
