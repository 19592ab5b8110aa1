v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One bit from the VDD domain to VDDD} -240 -380 0 0 0.3 0.3 {}
T {HV input stage on VDDD, since IN swings to VDD} 20 -330 0 0 0.2 0.2 {}
T {VDD is a port for the common shifter footprint, no device uses it} -240 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -200 -170 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide: only VDDD (1.08 V) of gate drive at the slow corner} 140 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -190 0 1 {name=p6 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 80 -220 0 0 {name=p7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 -220 0 1 {name=p9 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {small: full VDD of gate drive} 140 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -110 0 1 {name=p10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 80 -80 0 0 {name=p11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -50 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -80 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter on VDDD, twice the NMOS width} 460 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -190 0 1 {name=p14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -220 0 0 {name=p15 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 440 -250 0 1 {name=p16 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 -220 0 1 {name=p17 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives one logic input} 460 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -110 0 1 {name=p18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p19 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 440 -50 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -140 0 0 {name=C1 m=1 value=5f}
T {estimated wire load} 720 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -170 0 0 {name=p22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 -110 0 0 {name=p23 sig_type=std_logic lab=VSS}
