* KRIQ Q-loop start switches
.subckt kriq_qstart KICK PD_N MP MN VQ VQC VDD VSS

* power-down drive
* minimum size, it only drives the four switch gates
xm0 PDB PD_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* twice the NMOS width for equal edges
xm1 PDB PD_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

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
.ends kriq_qstart
