* Made-up core with the shape of bgr, for the tests of tools/subckt_copy.tcl

.subckt other b bb
r1 b bb 1k
.ends

.subckt core VDD VSS OUT
xnpn a c p k VSS npn_array
xres b c d e k OUT VSS res_array
xptat VDD VSS bias bias a b
+ bx gate amp_trim
* the CTAT amplifier
xctat VDD VSS bias bias d a
+ gate_c ota w=1
xspare VDD VSS b bx d b gate ota
.ends core
