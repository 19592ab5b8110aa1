v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One bit from VDDD to the VDD domain} -240 -660 0 0 0.3 0.3 {}
T {The rest node is pulled up from VDD and only IN can pull it down, so OUT stays low while VDDD is absent.} -240 -630 0 0 0.2 0.2 {}
T {If VDDD is lost while OUT is high, nothing drives x up and only leakage returns OUT low.} -240 -605 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -540 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -510 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -200 -480 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -200 -440 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -200 -410 0 0 {name=p5 lab=OUT}
T {input inverter on VDDD} 60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -390 0 1 {name=p6 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 80 -420 0 0 {name=p7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -450 0 1 {name=p8 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 -420 0 1 {name=p9 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -310 0 1 {name=p10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 80 -280 0 0 {name=p11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -280 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {weak loads, 3.5 uA at the slow corner,
so a pull-down with 1.08 V of gate
drive wins by about 9 times} 300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -420 0 0 {name=MP1 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -390 0 1 {name=p14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -420 0 0 {name=p15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 360 -450 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -420 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -420 0 0 {name=MP2 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -390 0 1 {name=p18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 560 -420 0 0 {name=p19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 600 -450 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -420 0 1 {name=p21 sig_type=std_logic lab=VDD}
T {set and reset pull-downs, 31 uA with
1.08 V on the gate at the slow corner} 300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -280 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -310 0 1 {name=p22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -280 0 0 {name=p23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 360 -250 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -280 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -280 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -310 0 1 {name=p26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 560 -280 0 0 {name=p27 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 600 -250 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -280 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -140 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds y low from rest while IN
is low, with or without VDDD} 620 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -170 0 1 {name=p30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 560 -140 0 0 {name=p31 sig_type=std_logic lab=rest}
C {devices/lab_pin.sym} 600 -110 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -140 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -500 0 0 {name=MP3 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, so MN4 wins as soon as IN rises} 860 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -470 0 1 {name=p34 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 800 -500 0 0 {name=p35 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 840 -530 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -500 0 1 {name=p37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -380 0 0 {name=MP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {opens the rest path once y is high,
so no current flows with IN high} 860 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -350 0 1 {name=p38 sig_type=std_logic lab=rest}
C {devices/lab_pin.sym} 800 -380 0 0 {name=p39 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 840 -410 0 1 {name=p40 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 840 -380 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -240 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls rest low when IN rises,
about 30 times MP3} 860 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -270 0 1 {name=p42 sig_type=std_logic lab=rest}
C {devices/lab_pin.sym} 800 -240 0 0 {name=p43 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 840 -210 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -240 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {output inverter for the switch gates} 1060 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -420 0 0 {name=MOP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=p46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=p47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -280 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=p50 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=p51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=p53 sig_type=std_logic lab=VSS}
T {MOS capacitors to VDD: while VDD ramps
they lift x and rest, so the latch
settles with OUT low} 1300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -420 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 -390 0 1 {name=p54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=p55 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -420 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -280 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=p59 sig_type=std_logic lab=rest}
C {devices/lab_pin.sym} 1360 -310 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1560 -340 0 0 {name=C1 m=1 value=10f}
T {estimated wire load} 1580 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=p62 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1560 -310 0 0 {name=p63 sig_type=std_logic lab=VSS}
