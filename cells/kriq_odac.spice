* KRIQ master offset trim DAC
.subckt kriq_odac OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 QEN MP MN IREF VDD VSS

* bias for the reference device
* one finger of the IREF diode, 0.12 uA PTAT, parked with IREF during power-down
xbias_n PA IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* diode for the copy into Y
xbias_pd PA PA VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* 0.12 uA into the reference device
xbias_p Y PA VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* unit reference, Vgs over R
* W/L 1/8 puts 0.12 uA deep in weak inversion, where Vgs falls with temperature; Vgs/R then falls 8% from -40 C
* to 85 C, near the master's gm (13%) and offset current, while a PTAT unit would rise 54%
xref_a Y X VSS VSS sg13_lv_nmos w=1u l=8u ng=1
* follower closes the loop that holds X at xref_a's Vgs, wide for a low Vgs at ss_cold
xref_c Z Y X VSS sg13_lv_nmos w=4u l=1u ng=1
* 875 kohm, 0.32 uA at 0.28 V
xref_r X VSS VSS rppd w=0.5u l=56u b=29

* PMOS side
* 32 unit fingers of 1u/4u, 10 nA each in weak inversion, 2.2 mV.um gives 3% a finger; L 4u keeps the gates
* small enough that the DAC settles within 1 us of PD_N
xdiode_p Z Z VDD VDD sg13_lv_pmos w=32u l=4u ng=32
* 16 fingers feed the NMOS reference
xcopy_p PC Z VDD VDD sg13_lv_pmos w=16u l=4u ng=16
* drops the copy's drain by a Vsg, so it sees about the units' 0.7 V of Vsd rather than 1 V
xdrop_p PN PN PC VDD sg13_lv_pmos w=1u l=1u ng=1

* NMOS side
* 18 unit fingers for the copy's 16 units: the diode sits at 0.15 V of Vds against the units' 0.32 V, where
* DIBL gives the units about 12% more current, so the NMOS units then sink what the PMOS units source
xdiode_n PN PN VSS VSS sg13_lv_nmos w=18u l=4u ng=18

* bit 0, 1 unit a side
xinv0_n OB0 OTRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv0_p OB0 OTRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc0 SP0 Z VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xsrc0_mp MP OB0 SP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc0_mn MN OTRIM0 SP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk0 SN0 PN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xsnk0_mn MN OTRIM0 SN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk0_mp MP OB0 SN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 1, 2 units a side
xinv1_n OB1 OTRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv1_p OB1 OTRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc1 SP1 Z VDD VDD sg13_lv_pmos w=2u l=4u ng=2
xsrc1_mp MP OB1 SP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc1_mn MN OTRIM1 SP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk1 SN1 PN VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xsnk1_mn MN OTRIM1 SN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk1_mp MP OB1 SN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 2, 4 units a side
xinv2_n OB2 OTRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2_p OB2 OTRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc2 SP2 Z VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xsrc2_mp MP OB2 SP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc2_mn MN OTRIM2 SP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk2 SN2 PN VSS VSS sg13_lv_nmos w=4u l=4u ng=4
xsnk2_mn MN OTRIM2 SN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk2_mp MP OB2 SN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 3, 8 units a side
xinv3_n OB3 OTRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv3_p OB3 OTRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc3 SP3 Z VDD VDD sg13_lv_pmos w=8u l=4u ng=8
xsrc3_mp MP OB3 SP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc3_mn MN OTRIM3 SP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk3 SN3 PN VSS VSS sg13_lv_nmos w=8u l=4u ng=8
xsnk3_mn MN OTRIM3 SN3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk3_mp MP OB3 SN3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 4, 16 units a side
xinv4_n OB4 OTRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv4_p OB4 OTRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc4 SP4 Z VDD VDD sg13_lv_pmos w=16u l=4u ng=16
xsrc4_mp MP OB4 SP4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc4_mn MN OTRIM4 SP4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk4 SN4 PN VSS VSS sg13_lv_nmos w=16u l=4u ng=16
xsnk4_mn MN OTRIM4 SN4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk4_mp MP OB4 SN4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 5, 32 units a side
xinv5_n OB5 OTRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv5_p OB5 OTRIM5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrc5 SP5 Z VDD VDD sg13_lv_pmos w=32u l=4u ng=32
xsrc5_mp MP OB5 SP5 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrc5_mn MN OTRIM5 SP5 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnk5 SN5 PN VSS VSS sg13_lv_nmos w=32u l=4u ng=32
xsnk5_mn MN OTRIM5 SN5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnk5_mp MP OB5 SN5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* half step during the search
* One unit pushes MN up by half a step while QEN is low, so each decision is taken at code - 0.5
* and the held code ends within half a step of the offset. With QEN high its source and sink
* both land on MP and cancel.
xinvq_n QB QEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvq_p QB QEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xsrcq SPQ Z VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xsrcq_mp MP QB SPQ VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsrcq_mn MN QEN SPQ VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnkq MP PN VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* wire loads
cw_pa PA VSS 2f
cw_y Y VSS 2f
cw_x X VSS 3f
cw_z Z VSS 5f
cw_pc PC VSS 2f
cw_pn PN VSS 4f
cw_qb QB VSS 1f
cw_spq SPQ VSS 1f
cw_ob0 OB0 VSS 1f
cw_ob1 OB1 VSS 1f
cw_ob2 OB2 VSS 1f
cw_ob3 OB3 VSS 1f
cw_ob4 OB4 VSS 1f
cw_ob5 OB5 VSS 1f
cw_sp0 SP0 VSS 1f
cw_sn0 SN0 VSS 1f
cw_sp1 SP1 VSS 1f
cw_sn1 SN1 VSS 1f
cw_sp2 SP2 VSS 1f
cw_sn2 SN2 VSS 1f
cw_sp3 SP3 VSS 1f
cw_sn3 SN3 VSS 1f
cw_sp4 SP4 VSS 1f
cw_sn4 SN4 VSS 1f
cw_sp5 SP5 VSS 1f
cw_sn5 SN5 VSS 1f
.ends kriq_odac
