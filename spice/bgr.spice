* Hanvex core: bipolar and resistor core, three loops, start-up, bias and latch

.subckt bgr VDD VSS VREF IBN0 IBN1 IBN2 IBN3 IBP0 IBP1 PD CAL SHORT SEARCH EQ STROBE
+ T0 T1 T2 T3 T4 T5 BGOK DEC

* bipolar and resistor core
xnpn a c p k VSS npn_array
xres b c d e k VREF VSS res_array

* PMOS cascode bank, gate-line diodes with their transconductors, amplifier bias line
xmir VDD VSS gp gc gt CAL vgp vgc vgt vba a b c d e p k VREF iref vcp mirror

* PTAT loop holds node b at node a, and reads node c at equal density while CAL is high,
* or node a against itself with SHORT high too
xptat VDD VSS vba vba a b c gp CAL SHORT SEARCH EQ T0 T1 T2 T3 T4 T5 nx ny ota_trim

* CTAT loop holds the top of R2 at node a
xctat VDD VSS vba vba a d gc ota

* TlnT loop holds the top of R3 at node p, and can only source
xtlnt VDD VSS vba vba p e gt ota

xstart VDD VSS vgp vgc vgt PD BGOK vcp vba gp gc gt nx ny startup
xbias VDD VSS iref PD IBN0 IBN1 IBN2 IBN3 IBP0 IBP1 bias
xlatch VDD VSS nx ny STROBE DEC latch
.ends
