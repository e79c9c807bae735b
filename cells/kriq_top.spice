* KRIQ macro
.subckt kriq_top INP INN OUTP OUTN VCM IREF TRIM3 TRIM2 TRIM1 TRIM0 CLK RST_N EN READY VDD VSS
xanalog INP INN OUTP OUTN VCM IREF TRIM3 TRIM2 TRIM1 TRIM0 PD_N KICK CMP VQ VDD VSS kriq_analog
xctrl CLK RST_N EN CMP PD_N KICK READY VDD VSS kriq_ctrl

* wire loads
cw_pd_n PD_N VSS 15f
cw_kick KICK VSS 10f
cw_cmp CMP VSS 10f
.ends kriq_top
