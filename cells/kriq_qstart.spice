* KRIQ Q-loop start switches
.subckt kriq_qstart KICK PD_N QEN AZ MP MN VQ VQC VDD VSS

* preset drive
* NAND of PD_N and QEN holds the presets while the offset search runs, minimum size for four switch gates
xm0 PDB PD_N NS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* series half of the NAND pull-down, twice the width for the same edge as an inverter
xm1 NS QEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* either input low pulls PDB high
xm8 PDB PD_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* matched to xm8
xm9 PDB QEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* VQ and integrator presets
* two minimum-length devices in series, the halo keeps their Vt near 0.36 V and the stack holds leakage to 0.12 nA at ff_hot
* where a single L 1u device leaks 6 nA
xm2 VQ PDB VQS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* lower half of the VQ switch
xm3 VQS PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* matched to xm2
xm6 VQC PDB VQCS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* matched to xm3
xm7 VQCS PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* kick
* sinks about 70 uA at 0.3 V, far above the 11 uA that holds a latched master output high, so KICK wins either way
xm4 MN KICK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* off copy of xm4 balances the junction and overlap load on the master's outputs
xm5 MP VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* offset search short
* about 1.3 kohm at 0.3 V, so C1q settles in about 1.3 ns against the master's -60 uS and a latched
* output is gone within one 20 ns cycle of AZ at 50 MHz. Its 1 fC of channel charge splits
* evenly between MP and MN, and the differential share that reaches C1q is below 0.1 mV.
xm10 MP AZ MN VSS sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
cw_pdb PDB VSS 2f
cw_ns NS VSS 0.5f
cw_vqs VQS VSS 0.5f
cw_vqcs VQCS VSS 0.5f
.ends kriq_qstart
