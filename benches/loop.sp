* loop: open-loop gain of each of the three loops, measured with the other two closed
* The core is wired here as in bgr.spice, with a break at each amplifier's input: the input
* takes its DC level through a large inductor and its AC drive through a large capacitor.
.include spice/hanvex.spice

.param inject_ptat=0 inject_ctat=0 inject_tlnt=0

.subckt bgr_loop VDD VSS VREF IBN0 IBN1 IBN2 IBN3 IBP0 IBP1 PD CAL SEARCH EQ STROBE
+ T0 T1 T2 T3 T4 T5 BGOK DEC
xnpn a c p k VSS npn_array
xres b c d e k VREF VSS res_array
xmir VDD VSS vgp vgc vgt CAL a b d e p k VREF iref vcp mirror
xptat VDD VSS vgp vgc a_in b_in c vgp CAL SEARCH EQ T0 T1 T2 T3 T4 T5 nx ny ota_trim
xctat VDD VSS vgp vgp d_in a vgc ota
xtlnt VDD VSS vgp vgp e_in p vgt ota
xstart VDD VSS vgp vgc vgt PD BGOK vcp startup
xbias VDD VSS iref PD IBN0 IBN1 IBN2 IBN3 IBP0 IBP1 bias
xlatch VDD VSS nx ny STROBE DEC latch

* breaks
la a a_in 1g
ca a_in VSS 1
lb b b_in 1g
cb b_in drive_ptat 1
ld d d_in 1g
cd d_in drive_ctat 1
le e e_in 1g
ce e_in drive_tlnt 1
vptat drive_ptat VSS dc 0 ac {inject_ptat}
vctat drive_ctat VSS dc 0 ac {inject_ctat}
vtlnt drive_tlnt VSS dc 0 ac {inject_tlnt}
.ends

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
xdut vdd 0 vref ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 0 0 0 0 0 0 0 0 0 0 0 bgok dec bgr_loop
cvref vref 0 2p
xln0 ibn0 ibn0 vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln1 ibn1 ibn1 vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln2 ibn2 ibn2 vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln3 ibn3 ibn3 vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp0 ibp0 ibp0 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1 ibp1 ibp1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save all
alterparam inject_ptat=1
reset
ac dec 20 1 100meg
let gain = -(v(xdut.b) - v(xdut.a))/v(xdut.drive_ptat)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ptat_dc_db find gain_db at=1
meas ac ptat_1k_db find gain_db at=1k
meas ac ptat_fu when gain_db=0 fall=last
meas ac ptat_phase find phase at=ptat_fu
let pm_ptat_deg = 180 + ptat_phase
echo "pm_ptat_deg = $&pm_ptat_deg"

alterparam inject_ptat=0
alterparam inject_ctat=1
reset
ac dec 20 1 100meg
let gain = -(v(xdut.d) - v(xdut.a))/v(xdut.drive_ctat)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ctat_dc_db find gain_db at=1
meas ac ctat_1k_db find gain_db at=1k
meas ac ctat_fu when gain_db=0 fall=last
meas ac ctat_phase find phase at=ctat_fu
let pm_ctat_deg = 180 + ctat_phase
echo "pm_ctat_deg = $&pm_ctat_deg"

* below its crossover the TlnT loop is clamped off and has no unity-gain point
alterparam inject_ctat=0
alterparam inject_tlnt=1
reset
ac dec 20 1 100meg
let gain = -(v(xdut.e) - v(xdut.p))/v(xdut.drive_tlnt)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac tlnt_dc_db find gain_db at=1
if tlnt_dc_db gt 0
  meas ac tlnt_fu when gain_db=0 fall=last
  meas ac tlnt_phase find phase at=tlnt_fu
  let pm_tlnt_deg = 180 + tlnt_phase
  echo "pm_tlnt_deg = $&pm_tlnt_deg"
end
.endc
.end
