* The IP as the chip sees it: hanvex with VREF on 2 pF and every bias output on the next
* stage's diode-connected device, through an ammeter, from the load supply vload so that iq
* can tell delivered bias from the IP's own current.
xdut vdd vddd 0 vref ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 pd cal short search eq strobe
+ t0 t1 t2 t3 t4 t5 bg_ok dec hanvex
cvref vref 0 2p
vmn0 ibn0 ln0 0
vmn1 ibn1 ln1 0
vmn2 ibn2 ln2 0
vmn3 ibn3 ln3 0
vmp0 ibp0 lp0 0
vmp1 ibp1 lp1 0
xln0 ln0 ln0 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln1 ln1 ln1 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln2 ln2 ln2 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln3 ln3 ln3 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp0 lp0 lp0 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1 lp1 lp1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
