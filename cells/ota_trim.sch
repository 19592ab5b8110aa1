v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -1300 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -1300 -1260 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -1300 -1220 0 0 {name=p_vbt lab=VBT}
C {devices/ipin.sym} -1300 -1180 0 0 {name=p_vbl lab=VBL}
C {devices/ipin.sym} -1300 -1140 0 0 {name=p_ina lab=INA}
C {devices/ipin.sym} -1300 -1100 0 0 {name=p_inb lab=INB}
C {devices/ipin.sym} -1300 -1060 0 0 {name=p_inc lab=INC}
C {devices/opin.sym} -1300 -1020 0 0 {name=p_out lab=OUT}
C {devices/ipin.sym} -1300 -980 0 0 {name=p_cal lab=CAL}
C {devices/ipin.sym} -1300 -540 0 0 {name=p_short lab=SHORT}
C {devices/ipin.sym} -1300 -940 0 0 {name=p_search lab=SEARCH}
C {devices/ipin.sym} -1300 -900 0 0 {name=p_eq lab=EQ}
C {devices/ipin.sym} -1300 -860 0 0 {name=p_t0 lab=T0}
C {devices/ipin.sym} -1300 -820 0 0 {name=p_t1 lab=T1}
C {devices/ipin.sym} -1300 -780 0 0 {name=p_t2 lab=T2}
C {devices/ipin.sym} -1300 -740 0 0 {name=p_t3 lab=T3}
C {devices/ipin.sym} -1300 -700 0 0 {name=p_t4 lab=T4}
C {devices/ipin.sym} -1300 -660 0 0 {name=p_t5 lab=T5}
C {devices/opin.sym} -1300 -620 0 0 {name=p_nx lab=NX}
C {devices/opin.sym} -1300 -580 0 0 {name=p_ny lab=NY}
T {PTAT-loop OTA with 6-bit offset trim and calibration switches} -1300 -1800 0 0 0.4 0.4 {}
T {INA (node A) drives the output side. The inverting input comes from INB, or from INC while CAL is high,
or from INA itself while CAL and SHORT are both high (the test select).
The output drives the PTAT transconductor, which inverts, so node B sits on the diode side.} -1300 -1740 0 0 0.2 0.2 {}

T {Control inverters} -950 -1640 0 0 0.3 0.3 {}
T {minimum size, 1u/0.4u over 0.5u/0.45u} -950 -1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -1500 0 0 {name=MICP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -1530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -1500 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} -880 -1470 0 1 {name=l3 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} -880 -1500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -1350 0 0 {name=MICN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -1380 0 1 {name=l5 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} -920 -1350 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} -880 -1320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 -1350 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -1500 0 0 {name=MISP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 -1530 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 -1500 0 0 {name=l10 sig_type=std_logic lab=SEARCH}
C {devices/lab_pin.sym} -680 -1470 0 1 {name=l11 sig_type=std_logic lab=searchb}
C {devices/lab_pin.sym} -680 -1500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -1350 0 0 {name=MISN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 -1380 0 1 {name=l13 sig_type=std_logic lab=searchb}
C {devices/lab_pin.sym} -720 -1350 0 0 {name=l14 sig_type=std_logic lab=SEARCH}
C {devices/lab_pin.sym} -680 -1320 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -1350 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -1500 0 0 {name=MI0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -480 -1530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -1500 0 0 {name=l18 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -480 -1470 0 1 {name=l19 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -480 -1500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -1350 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -480 -1380 0 1 {name=l21 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -520 -1350 0 0 {name=l22 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -480 -1320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -1350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1500 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 -1530 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -1500 0 0 {name=l26 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -280 -1470 0 1 {name=l27 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -280 -1500 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -1350 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 -1380 0 1 {name=l29 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -320 -1350 0 0 {name=l30 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -280 -1320 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -1350 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -1500 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -1530 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -1500 0 0 {name=l34 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -80 -1470 0 1 {name=l35 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -80 -1500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -1350 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -1380 0 1 {name=l37 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -120 -1350 0 0 {name=l38 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -80 -1320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -1350 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1500 0 0 {name=MI3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -1530 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -1500 0 0 {name=l42 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 120 -1470 0 1 {name=l43 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 120 -1500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1350 0 0 {name=MI3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -1380 0 1 {name=l45 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 80 -1350 0 0 {name=l46 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 120 -1320 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -1350 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1500 0 0 {name=MI4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1530 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -1500 0 0 {name=l50 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 320 -1470 0 1 {name=l51 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 320 -1500 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -1350 0 0 {name=MI4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1380 0 1 {name=l53 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 280 -1350 0 0 {name=l54 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 320 -1320 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -1500 0 0 {name=MI5P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -1530 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1500 0 0 {name=l58 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 520 -1470 0 1 {name=l59 sig_type=std_logic lab=t5b}
C {devices/lab_pin.sym} 520 -1500 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -1350 0 0 {name=MI5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -1380 0 1 {name=l61 sig_type=std_logic lab=t5b}
C {devices/lab_pin.sym} 480 -1350 0 0 {name=l62 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 520 -1320 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -1350 0 1 {name=l64 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1500 0 0 {name=MISHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -1530 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -1500 0 0 {name=l305 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} 720 -1470 0 1 {name=l306 sig_type=std_logic lab=shortb}
C {devices/lab_pin.sym} 720 -1500 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -1350 0 0 {name=MISHN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -1380 0 1 {name=l308 sig_type=std_logic lab=shortb}
C {devices/lab_pin.sym} 680 -1350 0 0 {name=l309 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} 720 -1320 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -1350 0 1 {name=l311 sig_type=std_logic lab=VSS}

T {Input select} -950 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -850 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -880 0 1 {name=l65 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -920 -850 0 0 {name=l66 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} -880 -820 0 1 {name=l67 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -880 -850 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -850 0 0 {name=MSC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 -880 0 1 {name=l69 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -720 -850 0 0 {name=l70 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} -680 -820 0 1 {name=l71 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} -680 -850 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -700 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -730 0 1 {name=l312 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} -920 -700 0 0 {name=l313 sig_type=std_logic lab=shortb}
C {devices/lab_pin.sym} -880 -670 0 1 {name=l314 sig_type=std_logic lab=INC}
C {devices/lab_pin.sym} -880 -700 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -700 0 0 {name=MSS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l316 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} -720 -700 0 0 {name=l317 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} -680 -670 0 1 {name=l318 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} -680 -700 0 1 {name=l319 sig_type=std_logic lab=VSS}
T {NMOS pass gates, inputs near 0.64 V.
SHORT alone never joins
node A to B or C} -950 -640 0 0 0.2 0.2 {}

T {First stage} -500 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1050 0 0 {name=MT l=20u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 -1080 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -1050 0 0 {name=l74 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -280 -1020 0 1 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -1050 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {tail 3 uA, twelve units of the amplifier bias line} -220 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -850 0 0 {name=M1 l=6u w=128u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=43.52p ad=43.52p ps=256.7u pd=256.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -430 -880 0 1 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -470 -850 0 0 {name=l78 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -430 -820 0 1 {name=l79 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -430 -850 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -850 0 0 {name=M2 l=6u w=128u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=43.52p ad=43.52p ps=256.7u pd=256.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -880 0 1 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -170 -850 0 0 {name=l82 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} -130 -820 0 1 {name=l83 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} -130 -850 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {input pair 128u/6u: 4.5 mV um / sqrt(768 um2) = 0.16 mV a device, 0.23 mV for the pair,
and a large area for low 1/f noise. W/L of 21 keeps it in weak inversion (gm1 near 25 uS),
so the DAC unit of 6.2 nA gives 0.49 mV a code} -500 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -650 0 0 {name=M3 l=100u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -430 -680 0 1 {name=l85 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -470 -650 0 0 {name=l86 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -430 -620 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -430 -650 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -650 0 0 {name=M4 l=100u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -680 0 1 {name=l89 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} -170 -650 0 0 {name=l90 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -130 -620 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 -650 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {mirror load 8u/100u at a gm/ID near 6 against near 25 for the pair:
7 mV um / sqrt(800 um2) = 0.25 mV a device, 0.35 mV for the pair, 0.12 mV at the input.
About 0.26 mV sigma of MOS offset with the pair} -500 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -750 0 0 {name=MEQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l93 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 80 -750 0 0 {name=l94 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 120 -720 0 1 {name=l95 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {EQ shorts NX to NY} 50 -690 0 0 0.2 0.2 {}

T {Second stage} 350 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1000 0 0 {name=M6 l=20u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l98 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l99 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {load 2 uA, eight units of the bias line} 350 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=M5 l=100u w=9.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=3.21p ad=3.21p ps=19.56u pd=19.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l101 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l102 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l103 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -650 0 0 {name=M5S l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l105 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l106 sig_type=std_logic lab=searchb}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {M5 runs at the load's 2 uA against the 1.69 uA of M3,
which carries half the tail and the DAC's share at code 0,
so the second stage balances. M5S turns the stage off
while SEARCH is high.} 350 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1000 0 0 {name=MOUT l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l109 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l110 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {output switch, a transmission gate, open while CAL is high} 650 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -1200 0 0 {name=MOUTN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -1230 0 1 {name=l300 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l301 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 720 -1170 0 1 {name=l302 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 -1200 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 -1000 0 0 {name=CHO w=58u l=58u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 950 -1030 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 950 -970 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {hold cap 5 pF, 58 x 58 um, on the PTAT transconductor's
gate, to VSS like the transconductor's source} 1010 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -800 0 0 {name=MMC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l115 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l116 sig_type=std_logic lab=SEARCH}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l117 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {detaches the Miller cap while SEARCH is high} 650 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -800 0 0 {name=CC w=75u l=75u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 950 -830 0 1 {name=l119 sig_type=std_logic lab=xz}
C {devices/lab_pin.sym} 950 -770 0 1 {name=l120 sig_type=std_logic lab=mc}
T {Miller cap 8.4 pF, 75 x 75 um, the largest single cap_cmim: PTAT crossover near 32 kHz,
phase margin 66 to 69 deg at typical, -40 and 85 C, on the extraction} 1010 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -600 0 0 {name=RZ w=1u l=1540u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -630 0 1 {name=l121 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 950 -570 0 1 {name=l122 sig_type=std_logic lab=xz}
T {nulling resistor 400 kohm, above 1/gm5 (about 100 kohm),
which puts its zero in the left half plane near 55 kHz} 1010 -610 0 0 0.2 0.2 {}

T {Trim DAC} -950 -600 0 0 0.3 0.3 {}
T {Every bit copies the tail line through long PMOS and steers it into NX or NY. 1u/0.4u switches.} -950 -560 0 0 0.2 0.2 {}
T {T0, LSB 6 nA, four 1u/200u in series} -950 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -350 0 0 {name=MD0S1 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -380 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -350 0 0 {name=l128 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -880 -320 0 1 {name=l129 sig_type=std_logic lab=d0s1}
C {devices/lab_pin.sym} -880 -350 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -250 0 0 {name=MD0S2 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -280 0 1 {name=l131 sig_type=std_logic lab=d0s1}
C {devices/lab_pin.sym} -920 -250 0 0 {name=l132 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -880 -220 0 1 {name=l133 sig_type=std_logic lab=d0s2}
C {devices/lab_pin.sym} -880 -250 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -150 0 0 {name=MD0S3 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -180 0 1 {name=l135 sig_type=std_logic lab=d0s2}
C {devices/lab_pin.sym} -920 -150 0 0 {name=l136 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -880 -120 0 1 {name=l137 sig_type=std_logic lab=d0s3}
C {devices/lab_pin.sym} -880 -150 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -50 0 0 {name=MD0S4 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 -80 0 1 {name=l139 sig_type=std_logic lab=d0s3}
C {devices/lab_pin.sym} -920 -50 0 0 {name=l140 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -880 -20 0 1 {name=l141 sig_type=std_logic lab=d0s}
C {devices/lab_pin.sym} -880 -50 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 100 0 0 {name=MD0ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -880 70 0 1 {name=l143 sig_type=std_logic lab=d0s}
C {devices/lab_pin.sym} -920 100 0 0 {name=l144 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -880 130 0 1 {name=l145 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} -880 100 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 100 0 0 {name=MD0OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 70 0 1 {name=l147 sig_type=std_logic lab=d0s}
C {devices/lab_pin.sym} -720 100 0 0 {name=l148 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -680 130 0 1 {name=l149 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -680 100 0 1 {name=l150 sig_type=std_logic lab=VDD}

T {T1, 2 LSB, two 1u/200u in series} -500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -350 0 0 {name=MD1S1 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -430 -380 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -470 -350 0 0 {name=l152 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -430 -320 0 1 {name=l153 sig_type=std_logic lab=d1s1}
C {devices/lab_pin.sym} -430 -350 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -250 0 0 {name=MD1S2 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -430 -280 0 1 {name=l155 sig_type=std_logic lab=d1s1}
C {devices/lab_pin.sym} -470 -250 0 0 {name=l156 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -430 -220 0 1 {name=l157 sig_type=std_logic lab=d1s}
C {devices/lab_pin.sym} -430 -250 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 100 0 0 {name=MD1ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -430 70 0 1 {name=l159 sig_type=std_logic lab=d1s}
C {devices/lab_pin.sym} -470 100 0 0 {name=l160 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -430 130 0 1 {name=l161 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} -430 100 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 100 0 0 {name=MD1OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 70 0 1 {name=l163 sig_type=std_logic lab=d1s}
C {devices/lab_pin.sym} -270 100 0 0 {name=l164 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -230 130 0 1 {name=l165 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} -230 100 0 1 {name=l166 sig_type=std_logic lab=VDD}

T {T2, 4 LSB, 1u/200u} -50 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MD2S l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l168 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l169 sig_type=std_logic lab=d2s}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MD2ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l171 sig_type=std_logic lab=d2s}
C {devices/lab_pin.sym} -20 100 0 0 {name=l172 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l173 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 20 100 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MD2OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l175 sig_type=std_logic lab=d2s}
C {devices/lab_pin.sym} 180 100 0 0 {name=l176 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 220 130 0 1 {name=l177 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 220 100 0 1 {name=l178 sig_type=std_logic lab=VDD}

T {T3, 8 LSB, 1u/100u} 400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -350 0 0 {name=MD3S l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -350 0 0 {name=l180 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 470 -320 0 1 {name=l181 sig_type=std_logic lab=d3s}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 100 0 0 {name=MD3ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 70 0 1 {name=l183 sig_type=std_logic lab=d3s}
C {devices/lab_pin.sym} 430 100 0 0 {name=l184 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 470 130 0 1 {name=l185 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 470 100 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 100 0 0 {name=MD3OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 670 70 0 1 {name=l187 sig_type=std_logic lab=d3s}
C {devices/lab_pin.sym} 630 100 0 0 {name=l188 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 670 130 0 1 {name=l189 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 670 100 0 1 {name=l190 sig_type=std_logic lab=VDD}

T {T4, 16 LSB, 1u/50u} 850 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -350 0 0 {name=MD4S l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l192 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l193 sig_type=std_logic lab=d4s}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MD4ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=l195 sig_type=std_logic lab=d4s}
C {devices/lab_pin.sym} 880 100 0 0 {name=l196 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 920 130 0 1 {name=l197 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 920 100 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MD4OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l199 sig_type=std_logic lab=d4s}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l200 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l201 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l202 sig_type=std_logic lab=VDD}

T {T5, 32 LSB, two 1u/50u in parallel, each a copy of T4,
so that the MSB tracks the lower bits. Steered the other way
so that all bits low is zero trim.} 1300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -350 0 0 {name=MD5S1 l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1370 -380 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1330 -350 0 0 {name=l204 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1370 -320 0 1 {name=l205 sig_type=std_logic lab=d5s}
C {devices/lab_pin.sym} 1370 -350 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -250 0 0 {name=MD5S2 l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1370 -280 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1330 -250 0 0 {name=l321 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1370 -220 0 1 {name=l322 sig_type=std_logic lab=d5s}
C {devices/lab_pin.sym} 1370 -250 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 100 0 0 {name=MD5ON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l207 sig_type=std_logic lab=d5s}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l208 sig_type=std_logic lab=t5b}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l209 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 100 0 0 {name=MD5OF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1570 70 0 1 {name=l211 sig_type=std_logic lab=d5s}
C {devices/lab_pin.sym} 1530 100 0 0 {name=l212 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1570 130 0 1 {name=l213 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1570 100 0 1 {name=l214 sig_type=std_logic lab=VDD}

T {One LSB, half a trim step, into NY while SEARCH
is high and into VSS otherwise. It centers the
residual error once the search is released.} 1750 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -350 0 0 {name=MDHS1 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l216 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 -320 0 1 {name=l217 sig_type=std_logic lab=dhs1}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MDHS2 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l219 sig_type=std_logic lab=dhs1}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l220 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l221 sig_type=std_logic lab=dhs2}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=MDHS3 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l223 sig_type=std_logic lab=dhs2}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l224 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l225 sig_type=std_logic lab=dhs3}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -50 0 0 {name=MDHS4 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l227 sig_type=std_logic lab=dhs3}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l228 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l229 sig_type=std_logic lab=dhs}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MDHON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l231 sig_type=std_logic lab=dhs}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l232 sig_type=std_logic lab=searchb}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l233 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=MDHOF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l235 sig_type=std_logic lab=dhs}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l236 sig_type=std_logic lab=SEARCH}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l238 sig_type=std_logic lab=VDD}

T {Fixed unit, one LSB into NY at every code, four 1u/200u
in series as T0: the bits give 2B - 63 units, so with it the
differential is 2(B - 32) and code 0 is zero trim. No switch:
at 6 nA a switch would drop well under a millivolt against
the 200u devices' output resistance.} 2200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -350 0 0 {name=MDFS1 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 -380 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2230 -350 0 0 {name=l325 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2270 -320 0 1 {name=l326 sig_type=std_logic lab=dfs1}
C {devices/lab_pin.sym} 2270 -350 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -250 0 0 {name=MDFS2 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 -280 0 1 {name=l328 sig_type=std_logic lab=dfs1}
C {devices/lab_pin.sym} 2230 -250 0 0 {name=l329 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2270 -220 0 1 {name=l330 sig_type=std_logic lab=dfs2}
C {devices/lab_pin.sym} 2270 -250 0 1 {name=l331 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -150 0 0 {name=MDFS3 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 -180 0 1 {name=l332 sig_type=std_logic lab=dfs2}
C {devices/lab_pin.sym} 2230 -150 0 0 {name=l333 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2270 -120 0 1 {name=l334 sig_type=std_logic lab=dfs3}
C {devices/lab_pin.sym} 2270 -150 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -50 0 0 {name=MDFS4 l=200u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 -80 0 1 {name=l336 sig_type=std_logic lab=dfs3}
C {devices/lab_pin.sym} 2230 -50 0 0 {name=l337 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2270 -20 0 1 {name=l338 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 2270 -50 0 1 {name=l339 sig_type=std_logic lab=VDD}
