* KRIQ analog section
.subckt kriq_analog INP INN OUTP OUTN VCM IREF TRIM3 TRIM2 TRIM1 TRIM0 PD_N AZ QEN KICK OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 CMP VQ VDD VSS
xfilter INP INN OUTP OUTN MP MN VCM VFREQ VQ IREF PD_N QEN VDD VSS kriq_filter
xqloop MP MN VCM IBC IBGA IBGB IREF KICK PD_N QEN AZ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 CMP VQ VDD VSS kriq_qloop
xbias IREF TRIM0 TRIM1 TRIM2 TRIM3 PD_N VFREQ IBC IBGA IBGB VQ VDD VSS kriq_bias

* wire loads
* VFREQ and VQ from their blocks to the core's edge; the runs inside the core are extracted
cw_vfreq VFREQ VSS 10f
cw_vq VQ VSS 10f
cw_mp MP VSS 10f
cw_mn MN VSS 10f
cw_vcm VCM VSS 20f
* IREF also runs to the offset trim in the loop
cw_iref IREF VSS 10f
cw_ibc IBC VSS 10f
cw_ibga IBGA VSS 10f
cw_ibgb IBGB VSS 10f
.ends kriq_analog
