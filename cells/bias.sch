v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -900 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -700 -860 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -700 -820 0 0 {name=p_iref lab=IREF}
C {devices/ipin.sym} -700 -780 0 0 {name=p_pd lab=PD}
C {devices/opin.sym} -700 -740 0 0 {name=p_ibn0 lab=IBN0}
C {devices/opin.sym} -700 -700 0 0 {name=p_ibn1 lab=IBN1}
C {devices/opin.sym} -700 -660 0 0 {name=p_ibn2 lab=IBN2}
C {devices/opin.sym} -700 -620 0 0 {name=p_ibn3 lab=IBN3}
C {devices/opin.sym} -700 -580 0 0 {name=p_ibp0 lab=IBP0}
C {devices/opin.sym} -700 -540 0 0 {name=p_ibp1 lab=IBP1}
T {Cascoded bias: 1.25 uA in at IREF, four 5 uA sinks, two 5 uA sources} -700 -1000 0 0 0.4 0.4 {}
T {NMOS reference} -250 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -800 0 0 {name=RN1 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -830 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -200 -770 0 1 {name=l2 sig_type=std_logic lab=rn1}
C {sg13g2_pr/rppd.sym} -200 -690 0 0 {name=RN2 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -720 0 1 {name=l3 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} -200 -660 0 1 {name=l4 sig_type=std_logic lab=rn2}
C {sg13g2_pr/rppd.sym} -200 -580 0 0 {name=RN3 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -610 0 1 {name=l5 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} -200 -550 0 1 {name=l6 sig_type=std_logic lab=rn3}
C {sg13g2_pr/rppd.sym} -200 -470 0 0 {name=RN4 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -500 0 1 {name=l7 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} -200 -440 0 1 {name=l8 sig_type=std_logic lab=VBN}
T {4 x 40 kohm rppd. Its 0.2 V drop plus the VGS step
from mirror to cascode unit holds every NMOS tail
near 0.28 V, inside the 0.5 V compliance floor} -180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MNR2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MNR1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l13 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode unit 8u/2u, wide for low VGS and VDSAT} 40 -340 0 0 0.2 0.2 {}
T {IREF doubles as the NMOS cascode gate line} -250 -40 0 0 0.2 0.2 {}
T {mirror unit 4u/8u, long for matching and ro} 40 -110 0 0 0.2 0.2 {}
T {NMOS copy into PMOS reference} 250 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MNC2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l17 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l19 sig_type=std_logic lab=copy_tail}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MNC1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l21 sig_type=std_logic lab=copy_tail}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1:1 units, 1.25 uA} 340 -200 0 0 0.2 0.2 {}
T {PMOS reference} 550 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -750 0 0 {name=MPR1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l25 sig_type=std_logic lab=pref_tail}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MPR2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l31 sig_type=std_logic lab=pref_tail}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {mirror unit 8u/8u, long for matching and ro} 640 -790 0 0 0.2 0.2 {}
T {cascode unit 16u/2u, wide for low VSG} 640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -800 0 0 {name=RP1 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -830 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 950 -770 0 1 {name=l34 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 950 -690 0 0 {name=RP2 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -720 0 1 {name=l35 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 950 -660 0 1 {name=l36 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 950 -580 0 0 {name=RP3 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -610 0 1 {name=l37 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 950 -550 0 1 {name=l38 sig_type=std_logic lab=rp3}
C {sg13g2_pr/rppd.sym} 950 -470 0 0 {name=RP4 w=0.5e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -500 0 1 {name=l39 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 950 -440 0 1 {name=l40 sig_type=std_logic lab=VCP}
T {4 x 40 kohm rppd, 0.2 V
from VBP down to VCP} 970 -420 0 0 0.2 0.2 {}
T {Sink 0, 5 uA from 4 reference units} 1360 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MS0C1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l41 sig_type=std_logic lab=IBN0}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l43 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=MS0M1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l45 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -300 0 0 {name=MS0C2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l49 sig_type=std_logic lab=IBN0}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l51 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -150 0 0 {name=MS0M2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l53 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1640 -150 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -300 0 0 {name=MS0C3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1940 -330 0 1 {name=l57 sig_type=std_logic lab=IBN0}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l59 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -150 0 0 {name=MS0M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l61 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1940 -120 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -300 0 0 {name=MS0C4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l65 sig_type=std_logic lab=IBN0}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l67 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 2200 -300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -150 0 0 {name=MS0M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2200 -180 0 1 {name=l69 sig_type=std_logic lab=sink0_tail}
C {devices/lab_pin.sym} 2160 -150 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2200 -120 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -150 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Sink 1, 5 uA from 4 reference units} 2560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MS1C1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l73 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l74 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l75 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -150 0 0 {name=MS1M1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l77 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -300 0 0 {name=MS1C2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2880 -330 0 1 {name=l81 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2880 -270 0 1 {name=l83 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -150 0 0 {name=MS1M2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2880 -180 0 1 {name=l85 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 2840 -150 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2880 -120 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -150 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -300 0 0 {name=MS1C3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3140 -330 0 1 {name=l89 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 3100 -300 0 0 {name=l90 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3140 -270 0 1 {name=l91 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 3140 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -150 0 0 {name=MS1M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3140 -180 0 1 {name=l93 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 3100 -150 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3140 -120 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 -150 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 -300 0 0 {name=MS1C4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3400 -330 0 1 {name=l97 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 3360 -300 0 0 {name=l98 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3400 -270 0 1 {name=l99 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 3400 -300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 -150 0 0 {name=MS1M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3400 -180 0 1 {name=l101 sig_type=std_logic lab=sink1_tail}
C {devices/lab_pin.sym} 3360 -150 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3400 -120 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 -150 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Sink 2, 5 uA from 4 reference units} 3760 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -300 0 0 {name=MS2C1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l105 sig_type=std_logic lab=IBN2}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l106 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l107 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -150 0 0 {name=MS2M1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3820 -180 0 1 {name=l109 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3820 -120 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -150 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 -300 0 0 {name=MS2C2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4080 -330 0 1 {name=l113 sig_type=std_logic lab=IBN2}
C {devices/lab_pin.sym} 4040 -300 0 0 {name=l114 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4080 -270 0 1 {name=l115 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4080 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 -150 0 0 {name=MS2M2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4080 -180 0 1 {name=l117 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4080 -120 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4080 -150 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 -300 0 0 {name=MS2C3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4340 -330 0 1 {name=l121 sig_type=std_logic lab=IBN2}
C {devices/lab_pin.sym} 4300 -300 0 0 {name=l122 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4340 -270 0 1 {name=l123 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4340 -300 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 -150 0 0 {name=MS2M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4340 -180 0 1 {name=l125 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4300 -150 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4340 -120 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 -150 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 -300 0 0 {name=MS2C4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4600 -330 0 1 {name=l129 sig_type=std_logic lab=IBN2}
C {devices/lab_pin.sym} 4560 -300 0 0 {name=l130 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4600 -270 0 1 {name=l131 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4600 -300 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 -150 0 0 {name=MS2M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4600 -180 0 1 {name=l133 sig_type=std_logic lab=sink2_tail}
C {devices/lab_pin.sym} 4560 -150 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4600 -120 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4600 -150 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {Sink 3, 5 uA from 4 reference units} 4960 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -300 0 0 {name=MS3C1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5020 -330 0 1 {name=l137 sig_type=std_logic lab=IBN3}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l138 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l139 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -150 0 0 {name=MS3M1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5020 -180 0 1 {name=l141 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 4980 -150 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 5020 -120 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 -150 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 -300 0 0 {name=MS3C2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5280 -330 0 1 {name=l145 sig_type=std_logic lab=IBN3}
C {devices/lab_pin.sym} 5240 -300 0 0 {name=l146 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 5280 -270 0 1 {name=l147 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5280 -300 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 -150 0 0 {name=MS3M2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5280 -180 0 1 {name=l149 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5240 -150 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 5280 -120 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5280 -150 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 -300 0 0 {name=MS3C3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5540 -330 0 1 {name=l153 sig_type=std_logic lab=IBN3}
C {devices/lab_pin.sym} 5500 -300 0 0 {name=l154 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 5540 -270 0 1 {name=l155 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5540 -300 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 -150 0 0 {name=MS3M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5540 -180 0 1 {name=l157 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5500 -150 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 5540 -120 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5540 -150 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5780 -300 0 0 {name=MS3C4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5800 -330 0 1 {name=l161 sig_type=std_logic lab=IBN3}
C {devices/lab_pin.sym} 5760 -300 0 0 {name=l162 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 5800 -270 0 1 {name=l163 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5800 -300 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5780 -150 0 0 {name=MS3M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5800 -180 0 1 {name=l165 sig_type=std_logic lab=sink3_tail}
C {devices/lab_pin.sym} 5760 -150 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 5800 -120 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5800 -150 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {Outputs repeat the reference units instead of using m, so every
device draws its own mismatch and the 1:4 ratio tracks.} 1400 -30 0 0 0.2 0.2 {}
T {Source 0, 5 uA from 4 reference units} 1360 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -750 0 0 {name=MQ0M1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l169 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l170 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=MQ0C1 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l173 sig_type=std_logic lab=IBP0}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l174 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l175 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -750 0 0 {name=MQ0M2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -720 0 1 {name=l177 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1640 -750 0 0 {name=l178 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1680 -780 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -750 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -600 0 0 {name=MQ0C2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l181 sig_type=std_logic lab=IBP0}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l182 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l183 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -750 0 0 {name=MQ0M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1940 -720 0 1 {name=l185 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1900 -750 0 0 {name=l186 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1940 -780 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -750 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -600 0 0 {name=MQ0C3 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1940 -570 0 1 {name=l189 sig_type=std_logic lab=IBP0}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l190 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1940 -630 0 1 {name=l191 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 1940 -600 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -750 0 0 {name=MQ0M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2200 -720 0 1 {name=l193 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 2160 -750 0 0 {name=l194 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2200 -780 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 -750 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -600 0 0 {name=MQ0C4 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l197 sig_type=std_logic lab=IBP0}
C {devices/lab_pin.sym} 2160 -600 0 0 {name=l198 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l199 sig_type=std_logic lab=source0_tail}
C {devices/lab_pin.sym} 2200 -600 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {Source 1, 5 uA from 4 reference units} 2560 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -750 0 0 {name=MQ1M1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -720 0 1 {name=l201 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 2580 -750 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2620 -780 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MQ1C1 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l205 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l206 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l207 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -750 0 0 {name=MQ1M2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2880 -720 0 1 {name=l209 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 2840 -750 0 0 {name=l210 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2880 -780 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -750 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -600 0 0 {name=MQ1C2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2880 -570 0 1 {name=l213 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l214 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2880 -630 0 1 {name=l215 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 2880 -600 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -750 0 0 {name=MQ1M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3140 -720 0 1 {name=l217 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 3100 -750 0 0 {name=l218 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3140 -780 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3140 -750 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -600 0 0 {name=MQ1C3 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3140 -570 0 1 {name=l221 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 3100 -600 0 0 {name=l222 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3140 -630 0 1 {name=l223 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 3140 -600 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -750 0 0 {name=MQ1M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3400 -720 0 1 {name=l225 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 3360 -750 0 0 {name=l226 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3400 -780 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3400 -750 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -600 0 0 {name=MQ1C4 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3400 -570 0 1 {name=l229 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 3360 -600 0 0 {name=l230 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3400 -630 0 1 {name=l231 sig_type=std_logic lab=source1_tail}
C {devices/lab_pin.sym} 3400 -600 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {Power-down clamps} -250 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l233 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 200 0 0 {name=l234 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MNPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 170 0 1 {name=l237 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l238 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPPD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 230 0 1 {name=l241 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l242 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 620 170 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPPD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 230 0 1 {name=l245 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l246 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 920 170 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {switches at minimum length} 40 260 0 0 0.2 0.2 {}
T {MNPD1 also takes whatever current the core
still delivers into IREF during power-down.} -250 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 120 0 0 {name=MPINV l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l249 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l250 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 280 0 0 {name=MNINV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l253 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l254 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {PD inverter, minimum size,
drives the clamp gates only} 1440 200 0 0 0.2 0.2 {}
T {Wire loads} 3000 80 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 200 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l257 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3200 200 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l259 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3400 200 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3400 230 0 1 {name=l262 sig_type=std_logic lab=VBP}
C {devices/capa.sym} 3600 200 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l264 sig_type=std_logic lab=VCP}
T {estimates: 20 fF of routing on each gate line,
until layout replaces them} 3000 260 0 0 0.2 0.2 {}
T {Generated by gen_bias.py. Edit the script and run it with python3, never this file.} -250 -1000 0 0 0.2 0.2 {}
