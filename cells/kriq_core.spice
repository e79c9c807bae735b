* KRIQ transconductor core
.subckt kriq_core INP INN N1P N1N OUTP OUTN MP MN VCM VFREQ VQ VCN1 VCOUT VDD VSS

* input integrator S1
xs1 INP INN N1P N1N VFREQ VQ VCN1 VDD VSS kriq_ota
* feedback S2, inputs crossed for -OUT
xs2 OUTN OUTP N1P N1N VFREQ VQ VCN1 VDD VSS kriq_ota
* damping S3, inputs crossed for -N1
xs3 N1N N1P N1P N1N VFREQ VQ VCN1 VDD VSS kriq_ota
* output integrator S4
xs4 N1P N1N OUTP OUTN VFREQ VQ VCOUT VDD VSS kriq_ota

* Q-loop master, zero input
* its correction sources sit on VFREQ, the slaves' centre current
xmaster VCM VCM MP MN VFREQ VQ VFREQ VDD VSS kriq_ota
* replica, inputs and outputs tied, sets VCM
* correction sources on VFREQ too, so it carries the full side current
xreplica VCM VCM VCM VCM VFREQ VQ VFREQ VDD VSS kriq_ota

* end dummies
* one NMOS and one PMOS column at each end of the row, shorted off
xdmy_n0 VSS VSS VSS VSS sg13_lv_nmos w=12u l=2u ng=2
xdmy_p0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xdmy_n1 VSS VSS VSS VSS sg13_lv_nmos w=12u l=2u ng=2
xdmy_p1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=4
.ends kriq_core
