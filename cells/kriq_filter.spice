* KRIQ biquad with its capacitors
.subckt kriq_filter INP INN OUTP OUTN MP MN VCM VFREQ VQ IREF PD_N QEN VDD VSS
xcore INP INN N1P N1N OUTP OUTN MP MN VCM VFREQ VQ VCN1 VCOUT VDD VSS kriq_core

* common-mode correction of N1 and OUT against the master
xcmfb N1P N1N OUTP OUTN MP MN IREF PD_N QEN VFREQ VCN1 VCOUT VDD VSS kriq_cmfb

* integrating capacitors
* C1 MIM, 0.36 pF: the five cells on N1 add more than this
* C2/C1 is set below 2 so that Q is Butterworth at lock, where each slave's small-signal
* conductance is left near -14 uS at tt (loop bench), as the master nulls its chord conductance over v0
xc1 N1P N1N cap_cmim w=15.5u l=15.5u
* C2 MIM, 1.73 pF, with the ADC's 0.25 pF differential and two cells
xc2 OUTP OUTN cap_cmim w=34u l=34u

* wire loads
cw_n1p N1P VSS 10f
cw_n1n N1N VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
* VCN1 runs along S1 to S3
cw_vcn1 VCN1 VSS 15f
cw_vcout VCOUT VSS 5f
.ends kriq_filter
