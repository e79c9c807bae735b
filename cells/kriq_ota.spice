* KRIQ balanced transconductor
.subckt kriq_ota INP INN OUTP OUTN VFREQ VQ VC VDD VSS

* input pair
* 15.5 uA a side and gm1 208 uS at tt, in moderate inversion at every corner: gm/Id is 13.4 at tt,
* 20 at ss_cold with 64 mV of overdrive and 9.8 at ff_hot with 170 mV (acq bench, core extracted)
* 24 um2 for 1.0 mV sigma of pair offset (100 pairs at tt)
xm1 OUTN INP VSS VSS sg13_lv_nmos w=12u l=2u ng=2
xm2 OUTP INN VSS VSS sg13_lv_nmos w=12u l=2u ng=2

* current sources
* 3x the VFREQ diode (2u/2u); with M8 the four 2u fingers keep the first cut's 16 um2 and offset share
xm3 OUTN VFREQ VDD VDD sg13_lv_pmos w=6u l=2u ng=3
xm4 OUTP VFREQ VDD VDD sg13_lv_pmos w=6u l=2u ng=3

* common-mode correction sources
* the fourth finger of each side on VC: a quarter of the side current at VC = VFREQ,
* so the correction can both add and remove current around the centre
xm8 OUTN VC VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xm9 OUTP VC VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* cross-coupled pair
* 0.73 of M1's width at the same L. The narrower fingers' higher threshold and N1's 3 mV below VCM
* give g5/gm1 = 0.67 at tt (0.63 at ss_cold, 0.69 at ff_hot), which holds the common-mode loop gain
* near 0.41 at tt (loop bench)
xm5 OUTN OUTP VSS VSS sg13_lv_nmos w=8.8u l=2u ng=2
xm6 OUTP OUTN VSS VSS sg13_lv_nmos w=8.8u l=2u ng=2

* triode conductance
* W/L 1.5 cancels -gm5/2 near VQ 0.66 V at tt, 0.71 V at ss_cold and 0.62 V at ff_hot (acq bench,
* core extracted). The 54 um2 of gate let VQ, behind R2, follow N1's 2 MHz common-mode ripple,
* which cancels most of HD3
xm7 OUTP VQ OUTN VSS sg13_lv_nmos w=9u l=6u ng=1
.ends kriq_ota
