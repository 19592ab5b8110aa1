v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input clocked comparator: DEC goes high if INP > INM at the rising edge of STROBE} -340 -1140 0 0 0.3 0.3 {}
T {INP and INM are sampled onto C1 and C2 before the tail turns on, so the tail step lands on the hold nodes
and not on the high-impedance inputs. The switches close again only after the tail node has come down.} -340 -1100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -930 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -900 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -300 -870 0 0 {name=p5 lab=STROBE}
C {devices/opin.sym} -300 -830 0 0 {name=p6 lab=DEC}
T {strobe timing} 60 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -900 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -870 0 1 {name=p7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 80 -900 0 0 {name=p8 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 120 -930 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -900 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -760 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small first inverter
to load STROBE lightly} 60 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -790 0 1 {name=p11 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 80 -760 0 0 {name=p12 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 120 -730 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -760 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -900 0 0 {name=MI2P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -870 0 1 {name=p15 sig_type=std_logic lab=strobe_d}
C {devices/lab_pin.sym} 320 -900 0 0 {name=p16 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 360 -930 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -900 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -760 0 0 {name=MI2N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {slow pair: the tail turns on
a few ns after the switches open} 300 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -790 0 1 {name=p19 sig_type=std_logic lab=strobe_d}
C {devices/lab_pin.sym} 320 -760 0 0 {name=p20 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 360 -730 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -760 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -900 0 0 {name=MI3P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -870 0 1 {name=p23 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 560 -900 0 0 {name=p24 sig_type=std_logic lab=strobe_d}
C {devices/lab_pin.sym} 600 -930 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -900 0 1 {name=p26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -760 0 0 {name=MI3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second slow stage, drives
the tail switch and resets} 540 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -790 0 1 {name=p27 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 560 -760 0 0 {name=p28 sig_type=std_logic lab=strobe_d}
C {devices/lab_pin.sym} 600 -730 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -760 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -900 0 0 {name=MI4P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small, only times the switches} 860 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -870 0 1 {name=p31 sig_type=std_logic lab=strobe_r}
C {devices/lab_pin.sym} 800 -900 0 0 {name=p32 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 840 -930 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -900 0 1 {name=p34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -760 0 0 {name=MI4N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long: strobe_r falls late after
the reset, which delays the
closing of the switches} 780 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -790 0 1 {name=p35 sig_type=std_logic lab=strobe_r}
C {devices/lab_pin.sym} 800 -760 0 0 {name=p36 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 840 -730 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -760 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {sample = NOR(STROBE, strobe_r): opens
the switches at once on the rising edge} 1100 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -960 0 0 {name=MG1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, for a slow close} 1100 -970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -930 0 1 {name=p39 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1040 -960 0 0 {name=p40 sig_type=std_logic lab=strobe_r}
C {devices/lab_pin.sym} 1080 -990 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -960 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -840 0 0 {name=MG2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small, next to the output} 1100 -850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -810 0 1 {name=p43 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1040 -840 0 0 {name=p44 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1080 -870 0 1 {name=p45 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1080 -840 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -700 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {fast opening} 1100 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -730 0 1 {name=p47 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1040 -700 0 0 {name=p48 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1080 -670 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -700 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds sample low
until strobe_r falls} 1340 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=p51 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=p52 sig_type=std_logic lab=strobe_r}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {input sampling} 60 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -500 0 0 {name=MSW1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum switch, for little
charge injection on INP, INM} 60 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -530 0 1 {name=p55 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 80 -500 0 0 {name=p56 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 120 -470 0 1 {name=p57 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 -500 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF hold, kT/C noise
0.28 mV per side} 320 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -530 0 0 {name=p59 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 300 -470 0 0 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -500 0 0 {name=MSW2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same as MSW1 and C1} 540 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -530 0 1 {name=p61 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 560 -500 0 0 {name=p62 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 600 -470 0 1 {name=p63 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 600 -500 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -500 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -530 0 0 {name=p65 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 780 -470 0 0 {name=p66 sig_type=std_logic lab=VSS}
T {comparator} 60 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MT1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail switch} -40 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -270 0 1 {name=p67 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 80 -300 0 0 {name=p68 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 120 -330 0 1 {name=p69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -160 0 0 {name=MT2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gate at VSS, limits the tail to a few uA.
The slow integration gives the input pair
gain over the offset of the latch pairs.} -300 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=p71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -160 0 0 {name=p72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -190 0 1 {name=p73 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 120 -160 0 1 {name=p74 sig_type=std_logic lab=VDD}
T {16 um2 each, 1.6 mV sigma across the pair} 380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=p75 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 360 -160 0 0 {name=p76 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 -190 0 1 {name=p77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -160 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -160 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 -130 0 1 {name=p79 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 600 -160 0 0 {name=p80 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 640 -190 0 1 {name=p81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -160 0 1 {name=p82 sig_type=std_logic lab=VDD}
T {latch pairs, 2 um2 each} 680 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -20 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 400 10 0 1 {name=p83 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 360 -20 0 0 {name=p84 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 400 -50 0 1 {name=p85 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -20 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 10 0 1 {name=p87 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 600 -20 0 0 {name=p88 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 640 -50 0 1 {name=p89 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 640 -20 0 1 {name=p90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 120 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 400 90 0 1 {name=p91 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 360 120 0 0 {name=p92 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 400 150 0 1 {name=p93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 120 0 1 {name=p94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 120 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 90 0 1 {name=p95 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 600 120 0 0 {name=p96 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 640 150 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 120 0 1 {name=p98 sig_type=std_logic lab=VSS}
T {reset switches, small to limit their
injection onto xp, xm, op and om} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 0 {name=MR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -170 0 1 {name=p99 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 880 -140 0 0 {name=p100 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 920 -110 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -140 0 1 {name=p102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -140 0 0 {name=MR2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=p103 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=p104 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1160 -110 0 1 {name=p105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -140 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 20 0 0 {name=MR3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -10 0 1 {name=p107 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 880 20 0 0 {name=p108 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 920 50 0 1 {name=p109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 20 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 20 0 0 {name=MR4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=p111 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1120 20 0 0 {name=p112 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1160 50 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 20 0 1 {name=p114 sig_type=std_logic lab=VSS}
T {output} 1340 -380 0 0 0.3 0.3 {}
T {op and om go through equal inverters because a NAND input
loads its node differently in each stored state, which made
the comparator favour its last decision.} 1340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -160 0 0 {name=MOP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=p115 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=p116 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1400 -190 0 1 {name=p117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=p118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -20 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=p119 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=p120 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1400 10 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -160 0 0 {name=MMP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1640 -130 0 1 {name=p123 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=p124 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1640 -190 0 1 {name=p125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=p126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -20 0 0 {name=MMN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1640 -50 0 1 {name=p127 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=p128 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1640 10 0 1 {name=p129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -20 0 1 {name=p130 sig_type=std_logic lab=VSS}
T {NAND latch holds DEC through the reset until the next decision.
Minimum-length devices, since DEC drives only a level_down.} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=MA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 350 0 1 {name=p131 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 80 320 0 0 {name=p132 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 120 290 0 1 {name=p133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 320 0 1 {name=p134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 320 0 0 {name=MA2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 350 0 1 {name=p135 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 320 320 0 0 {name=p136 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 360 290 0 1 {name=p137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 320 0 1 {name=p138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 0 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 430 0 1 {name=p139 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 80 460 0 0 {name=p140 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 120 490 0 1 {name=p141 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 120 460 0 1 {name=p142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 570 0 1 {name=p143 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 80 600 0 0 {name=p144 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 120 630 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 600 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 320 0 0 {name=MB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 350 0 1 {name=p147 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 600 320 0 0 {name=p148 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 640 290 0 1 {name=p149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 320 0 1 {name=p150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 320 0 0 {name=MB2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 880 350 0 1 {name=p151 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 840 320 0 0 {name=p152 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 880 290 0 1 {name=p153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 320 0 1 {name=p154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 460 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 430 0 1 {name=p155 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 600 460 0 0 {name=p156 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 640 490 0 1 {name=p157 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 460 0 1 {name=p158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 570 0 1 {name=p159 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 600 0 0 {name=p160 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 640 630 0 1 {name=p161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 600 0 1 {name=p162 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 420 0 0 {name=C3 m=1 value=10f}
T {estimated wire load to the level_down} 1120 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 390 0 0 {name=p163 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 1100 450 0 0 {name=p164 sig_type=std_logic lab=VSS}
