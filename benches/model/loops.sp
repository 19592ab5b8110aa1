* model: mirror, its three amplifiers and bias, with the bipolar and resistor core replaced
* Every core node is held at its typical voltage against temperature, and each amplifier closes
* its own loop through the real transconductor and gate line: its sensed input is its
* reference input plus 1 Mohm times the sensed branch's error from the bench's target current,
* the sign of the core's feedback. An amplifier's offset is then its input difference with the
* line at its working current.
.param rsense=1meg ptat_scale=1 ctat_scale=1 tlnt_scale=1
vsup vdd 0 {vdd}
vload vload 0 {vdd}
vcal cal 0 0
vshort short 0 0
vsearch search 0 0
veq eq 0 0
vpd pd 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* core nodes, held
ba a 0 v = 0.640 - 1.4m*(temper - 27)
bb b 0 v = 0.640 - 1.4m*(temper - 27)
bc c 0 v = 0.640 - 1.4m*(temper - 27) - 0.0551*(temper + 273.15)/300.15
bd d 0 v = 0.640 - 1.4m*(temper - 27)
be e 0 v = 0.600 - 1.46m*(temper - 27)
bp p 0 v = 0.600 - 1.46m*(temper - 27)
bk k 0 v = 0.600 - 1.46m*(temper - 27)
bref vref 0 v = 1.0

* mirror outputs through ammeters
vsa a_m a 0
vsb b_m b 0
vsc c_m c 0
vsd d_m d 0
vse e_m e 0
vsp p_m p 0
vsk k_m k 0
vsr vref_m vref 0
xmir vdd 0 gate_p gate_c gate_t cal vgp vgc vgt vba a_m b_m c_m d_m e_m p_m k_m vref_m iref vcp mirror

* amplifiers, each closing its loop on its target: PTAT 1.51 uA at 27 C, CTAT V(d)/383 kohm,
* TlnT 20 nA at every temperature
bib b_in 0 v = v(a) + rsense*(i(vsb) - ptat_scale*1.51u*(temper + 273.15)/300.15)
bid d_in 0 v = v(a) + rsense*(i(vsd) - ctat_scale*v(d)/383k)
bie e_in 0 v = v(p) + rsense*(i(vse) - tlnt_scale*20n)
xptat vdd 0 vba vba a b_in c gate_p cal short search eq t0 t1 t2 t3 t4 t5 nx ny ota_trim
xctat vdd 0 vba vba a d_in gate_c ota
xtlnt vdd 0 vba vba p e_in gate_t ota

* bias outputs into the next stage's diodes
xbias vdd 0 iref pd ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 bias
vsn0 ibn0 ln0 0
vsp0 ibp0 lp0 0
xln0 ln0 ln0 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln1 ibn1 ibn1 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln2 ibn2 ibn2 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln3 ibn3 ibn3 vload vload sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp0 lp0 lp0 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1 ibp1 ibp1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.nodeset v(gate_p)=1.55 v(gate_c)=1.51 v(gate_t)=0.4 v(vgp)={vdd-1.27} v(vgc)={vdd-1.3} v(vba)={vdd-1.27}

.control
set num_threads=1

* code 0, every target at its value
reset
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_base.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
let value = v(vdd)[0]
set supply = "$&value"
let value = v(vdd)[0] + 0.1
set supply_up = "$&value"

* each line's target 5% up, for its copies' ratios
alterparam ptat_scale=1.05
reset
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_ptat.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
alterparam ptat_scale=1
alterparam ctat_scale=1.05
reset
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_ctat.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
alterparam ctat_scale=1
alterparam tlnt_scale=2
reset
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_tlnt.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
alterparam tlnt_scale=1

* supply 100 mV up
reset
alter vsup dc = $supply_up
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_supply.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt

* trim codes for the DAC's curve, two's complement on the pins at VDD as the level shifters
* give them; 0 and +-4 are left for the comparison with the whole circuit
reset
alter vt5 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_m32.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt4 dc = $supply
alter vt5 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_m16.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt3 dc = $supply
alter vt4 dc = $supply
alter vt5 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_m8.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
alter vt4 dc = $supply
alter vt5 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_m2.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt1 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_2.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt3 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_8.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt4 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_16.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
reset
alter vt0 dc = $supply
alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
alter vt4 dc = $supply
dc temp -40 85 5
let offset_ptat = v(b_in) - v(a)
let offset_ctat = v(d_in) - v(a)
let offset_tlnt = v(e_in) - v(p)
wrdata loops_code_31.dat i(vsa) i(vsb) i(vsd) i(vse) i(vsp) i(vsk) i(vsr) i(vsn0) i(vsp0) offset_ptat offset_ctat offset_tlnt
.endc
.end
