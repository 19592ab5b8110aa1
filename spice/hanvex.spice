* Hanvex top: core on VDD, level shifters to the 1.2 V calibration logic

.subckt hanvex VDD VDDD VSS VREF IBN0 IBN1 IBN2 IBN3 IBP0 IBP1
+ PD CAL SHORT SEARCH EQ STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BG_OK DEC
xcore VDD VSS VREF IBN0 IBN1 IBN2 IBN3 IBP0 IBP1 pd_h cal_h short_h search_h eq_h strobe_h
+ t0_h t1_h t2_h t3_h t4_h t5_h bgok_h dec_h bgr

* logic to VDD
xupd VDD VDDD VSS PD pd_h level_up
xucal VDD VDDD VSS CAL cal_h level_up
xushort VDD VDDD VSS SHORT short_h level_up
xusearch VDD VDDD VSS SEARCH search_h level_up
xueq VDD VDDD VSS EQ eq_h level_up
xustrobe VDD VDDD VSS STROBE strobe_h level_up
xut0 VDD VDDD VSS TRIM0 t0_h level_up
xut1 VDD VDDD VSS TRIM1 t1_h level_up
xut2 VDD VDDD VSS TRIM2 t2_h level_up
xut3 VDD VDDD VSS TRIM3 t3_h level_up
xut4 VDD VDDD VSS TRIM4 t4_h level_up
xut5 VDD VDDD VSS TRIM5 t5_h level_up

* VDD to logic
xdbgok VDD VDDD VSS bgok_h BG_OK level_down
xddec VDD VDDD VSS dec_h DEC level_down
.ends
