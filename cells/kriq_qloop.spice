* KRIQ Q loop
.subckt kriq_qloop MP MN VCM IBC IBGA IBGB IREF KICK PD_N QEN AZ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 CMP VQ VDD VSS

* master charge capacitor
* 1 pF at 1.5 fF/um2, the C1q of the loop equation
xc1q MP MN cap_cmim w=25.8u l=25.8u

* sign of the master output
xcmp MP MN IBC PD_N CMP CMPB VDD VSS kriq_cmp

* rectifying transconductors
xgma MP MN CMP IBGA VQ VDD VSS kriq_gmq
xgmb MN MP CMPB IBGB VQ VDD VSS kriq_gmq

* presets, kick and the offset search short
xstart KICK PD_N QEN AZ MP MN VQ VQC VDD VSS kriq_qstart

* master offset trim
xodac OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 QEN MP MN IREF VDD VSS kriq_odac

* integrator
* about 34 kohm; with the master's conductance at lock the loop bench gives a loop Q of 0.33 at tt and below 1/2 at
* every corner. R2 also lets VQ follow N1's 2 MHz common-mode ripple through the M7 gates, which
* HD3 relies on, so keep it when the loop is retuned
xr2 VQ VQC VSS rppd w=1u l=26u b=4
* two 5 pF units, 57.6 um a side, for C2q = 10 pF
xc2qa VQC VSS cap_cmim w=57.6u l=57.6u
* second unit of C2q
xc2qb VQC VSS cap_cmim w=57.6u l=57.6u

* wire load
cw_mp MP VSS 5f
cw_mn MN VSS 5f
cw_vq VQ VSS 5f
cw_vqc VQC VSS 5f
cw_cmp CMP VSS 3f
cw_cmpb CMPB VSS 3f
.ends kriq_qloop
