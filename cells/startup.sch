v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hanvex start-up, power-down clamps and bg_ok} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=VGP}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=VGC}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=VGT}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=PD}
C {devices/opin.sym} 0 180 0 0 {name=p7 lab=BGOK}
C {devices/iopin.sym} 0 210 0 0 {name=p8 lab=VCP}
C {devices/iopin.sym} 0 240 0 0 {name=p9 lab=VBA}
C {devices/iopin.sym} 0 270 0 0 {name=p10 lab=GP}
C {devices/iopin.sym} 0 300 0 0 {name=p11 lab=GC}
C {devices/iopin.sym} 0 330 0 0 {name=p12 lab=GT}
C {devices/iopin.sym} 0 360 0 0 {name=p13 lab=NX}
C {devices/iopin.sym} 0 390 0 0 {name=p14 lab=NY}

T {power-down inverter} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPDP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=MPDN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 90 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 220 120 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 260 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 120 0 1 {name=l8 sig_type=std_logic lab=VSS}

T {gate-line clamps, off in operation} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MCL1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MCL2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 30 0 1 {name=l13 sig_type=std_logic lab=VGC}
C {devices/lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=MCL3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 30 0 1 {name=l17 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}

T {bias line and transconductor gate clamps, off in operation} 1300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=MCL4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l413 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l414 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 120 0 0 {name=MCL5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 90 0 1 {name=l416 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l417 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l418 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 120 0 0 {name=MCL6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l420 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l421 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l422 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l423 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 120 0 0 {name=MCL7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l424 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l425 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l426 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l427 sig_type=std_logic lab=VSS}

T {PTAT sense, one mirror unit into an NMOS diode} 200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 300 0 0 {name=MS1 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 330 0 1 {name=l21 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 300 0 0 {name=l22 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 260 270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 420 0 0 {name=MS2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 390 0 1 {name=l25 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 420 0 0 {name=l26 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 260 450 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 420 0 1 {name=l28 sig_type=std_logic lab=VSS}

T {weak pull-up of the kick node, three long narrow PMOS in series, far below one PTAT unit} 400 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 300 0 0 {name=MW1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 330 0 1 {name=l29 sig_type=std_logic lab=weak1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 270 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 420 0 0 {name=MW2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 450 0 1 {name=l33 sig_type=std_logic lab=weak2}
C {devices/lab_pin.sym} 420 420 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 390 0 1 {name=l35 sig_type=std_logic lab=weak1}
C {devices/lab_pin.sym} 460 420 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 540 0 0 {name=MW3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 570 0 1 {name=l37 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 540 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 510 0 1 {name=l39 sig_type=std_logic lab=weak2}
C {devices/lab_pin.sym} 460 540 0 1 {name=l40 sig_type=std_logic lab=VDD}

T {kick released once MS4, at twice the sense current, outruns the weak pull-up: 0.13 to 0.33 uA
over the corners and ranges, so 22 to 79% of the PTAT unit's current} 600 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MS4 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 270 0 1 {name=l41 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 660 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 300 0 0 {name=MS5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 270 0 1 {name=l45 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 740 300 0 0 {name=l46 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 780 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 300 0 1 {name=l48 sig_type=std_logic lab=VSS}

T {PTAT transconductor gate preset high through two long narrow PMOS, a few uA at most} 900 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 300 0 0 {name=MK1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 270 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 300 0 0 {name=l401 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 960 330 0 1 {name=l402 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 960 300 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 420 0 0 {name=MK2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 390 0 1 {name=l404 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 920 420 0 0 {name=l405 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 960 450 0 1 {name=l406 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 960 420 0 1 {name=l407 sig_type=std_logic lab=VDD}

T {kick inverter, and the CTAT transconductor gate preset like the PTAT one} 1100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MK3 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l409 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l410 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 300 0 0 {name=MKBP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l57 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l58 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 420 0 0 {name=MKBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l61 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l62 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l64 sig_type=std_logic lab=VSS}

T {amplifier bias line pulled down while kicking, about 1 uA, so the amplifiers are biased before
the PTAT copy that feeds the line has built up} 1400 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=MK5 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l500 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l501 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l502 sig_type=std_logic lab=kba}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 640 0 0 {name=MK6 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l504 sig_type=std_logic lab=kba}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l505 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l506 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l507 sig_type=std_logic lab=VSS}
T {cascode line held low while kicking, so no branch waits for its cascode} 1100 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 520 0 0 {name=MK4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l97 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l98 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l100 sig_type=std_logic lab=VSS}

T {bg_ok delay, one PTAT unit into 1.9 pF, 13.9 us in the prototype start-up run} 200 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 700 0 0 {name=MDC l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 730 0 1 {name=l69 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 220 700 0 0 {name=l70 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 260 670 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 700 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 820 0 0 {name=MDR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 260 790 0 1 {name=l73 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 220 820 0 0 {name=l74 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 260 850 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 820 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 760 0 0 {name=CDLY model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 730 0 1 {name=l77 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 360 790 0 1 {name=l78 sig_type=std_logic lab=VSS}

T {bg_ok buffer} 500 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 700 0 0 {name=MB1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 560 730 0 1 {name=l79 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 520 700 0 0 {name=l80 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 560 670 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 700 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 820 0 0 {name=MB1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 560 790 0 1 {name=l83 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 520 820 0 0 {name=l84 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 560 850 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 820 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 700 0 0 {name=MB2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 730 0 1 {name=l87 sig_type=std_logic lab=BGOK}
C {devices/lab_pin.sym} 660 700 0 0 {name=l88 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 700 670 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 700 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 820 0 0 {name=MB2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 790 0 1 {name=l91 sig_type=std_logic lab=BGOK}
C {devices/lab_pin.sym} 660 820 0 0 {name=l92 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 700 850 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 820 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 820 760 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 730 0 1 {name=l95 sig_type=std_logic lab=BGOK}
C {devices/lab_pin.sym} 820 790 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {estimated wire load to level_down} 840 750 0 0 0.2 0.2 {}

T {PTAT amplifier's first stage held balanced while kicking, so it does not wind up against
the gp preset and pull gp to zero current once the kick releases; 1u/10u is some 50 kohm when on,
against the first stage's megohms} 1400 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=MEQK l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l619 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l620 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1460 990 0 1 {name=l621 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 1460 960 0 1 {name=l622 sig_type=std_logic lab=VSS}
