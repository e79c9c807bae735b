* KRIQ Q-loop comparator
.subckt kriq_cmp INP INN IBC PD_N CMP CMPB VDD VSS

* tail bias
* 2u fingers at L 2u, W/L 4 keeps the tail's saturation voltage near 0.13 V for ss_cold headroom
xm0 IBC IBC VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* same unit as the diode, 2 uA tail
xm5 TAIL IBC VDD VDD sg13_lv_pmos w=8u l=2u ng=4

* input pair
* W/L 8 puts 1 uA a side near weak inversion, 8 um2 a device gives 1.1 mV of pair offset, bulk on the tail for headroom
xm1 DA INP TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2
* matched to xm1
xm2 OUT1 INN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2

* mirror load
* 8 um2 at L 4u, its 1.4 mV of threshold mismatch refers to the input at about half
xm3 DA DA VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* matched to xm3
xm4 OUT1 DA VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* gain stage
* copy of xm3 against half the tail current trips exactly at balance, so the stage adds no systematic offset
xm6 OUT2 OUT1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* two of the diode's 2u fingers, 1 uA
xm10 OUT2 IBC VDD VDD sg13_lv_pmos w=4u l=2u ng=2

* power-down default
* holds OUT2 high and CMP low while the tail is off, so the logic's input never floats at mid-supply
xm12 OUT2 PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* output inverters
* minimum length, drives the synchroniser and the Gm cell A enable
xm7 CMP OUT2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* twice the NMOS width for equal edges
xm8 CMP OUT2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* minimum length, drives the Gm cell B enable
xm9 CMPB CMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* twice the NMOS width for equal edges
xm11 CMPB CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* wire loads
* TAIL joins the tail and both pair sources and bulks
cw_tail TAIL VSS 4f
* DA crosses to the second mirror gate
cw_da DA VSS 3f
cw_out1 OUT1 VSS 3f
cw_out2 OUT2 VSS 3f
.ends kriq_cmp
