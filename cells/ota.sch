v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -900 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -700 -860 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -700 -820 0 0 {name=p_vbt lab=VBT}
C {devices/ipin.sym} -700 -780 0 0 {name=p_vbl lab=VBL}
C {devices/ipin.sym} -700 -740 0 0 {name=p_inp lab=INP}
C {devices/ipin.sym} -700 -700 0 0 {name=p_inm lab=INM}
C {devices/opin.sym} -700 -660 0 0 {name=p_out lab=OUT}
T {Two-stage OTA, PMOS input, Miller compensated} -700 -1040 0 0 0.4 0.4 {}
T {INM drives the diode side of the load, INP the output side} -700 -980 0 0 0.2 0.2 {}

T {First stage} -250 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -750 0 0 {name=MT l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l2 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail 0.5 uA, two units of the amplifier bias line} 80 -790 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -150 -550 0 0 {name=M1 l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -580 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -170 -550 0 0 {name=l6 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} -130 -520 0 1 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -130 -550 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -550 0 0 {name=M2 l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 -580 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 -550 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 170 -520 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 170 -550 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {input pair 20u/20u in weak inversion at 0.25 uA each:
4.5 mV um / sqrt(400 um2) = 0.23 mV a device, 0.32 mV for the pair} -250 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -150 -350 0 0 {name=M3 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -380 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -170 -350 0 0 {name=l14 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -130 -320 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 -350 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -350 0 0 {name=M4 l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 -380 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 130 -350 0 0 {name=l18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 170 -320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {mirror load 2u/80u at a gm/ID near 6 against near 25 for the pair:
7 mV um / sqrt(160 um2) = 0.55 mV a device, 0.78 mV for the pair, 0.2 mV at the input.
About 0.38 mV sigma with the pair; kept long rather than wide, so its gate capacitance
puts the mirror pole near 200 kHz, above the CTAT crossover} -250 -280 0 0 0.2 0.2 {}

T {Second stage} 400 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -550 0 0 {name=M6 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l22 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {load 1 uA, four units of the bias line, twice the tail,
so the second stage balances at zero input} 580 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -350 0 0 {name=M5 l=80u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M5 is four times M3, at 1 uA against 0.25 uA,
which nulls the systematic offset} 580 -300 0 0 0.2 0.2 {}

T {Compensation} 900 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 950 -550 0 0 {name=RZ w=1u l=1540u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -580 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 950 -520 0 1 {name=l30 sig_type=std_logic lab=xz}
T {nulling resistor 400 kohm, above 1/gm5 (about 170 kohm),
so its zero sits in the left half plane near 110 kHz} 1010 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -350 0 0 {name=CC w=63u l=63u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 950 -380 0 1 {name=l31 sig_type=std_logic lab=xz}
C {devices/lab_pin.sym} 950 -320 0 1 {name=l32 sig_type=std_logic lab=OUT}
T {Miller cap 6 pF, 63 x 63 um: CTAT crossover 54 to 82 kHz,
phase margin 65 to 76 deg over corners and temperature} 1010 -360 0 0 0.2 0.2 {}

T {Wire loads} 1400 -880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1450 -550 0 0 {name=CWX m=1 value=10f}
C {devices/lab_pin.sym} 1450 -580 0 1 {name=l33 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1450 -520 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {estimated wire load} 1510 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 -350 0 0 {name=CWY m=1 value=10f}
C {devices/lab_pin.sym} 1450 -380 0 1 {name=l35 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1450 -320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {estimated wire load} 1510 -360 0 0 0.2 0.2 {}
