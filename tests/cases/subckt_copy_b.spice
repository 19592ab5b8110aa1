.subckt core_loop VDD VSS OUT
xnpn a c p k VSS npn_array
xres b c d e k OUT VSS res_array
xptat VDD VSS bias bias a b_in
+ bx gate amp_trim
* the CTAT amplifier
xctat VDD VSS bias bias d a
+ gate_c ota w=1
xspare VDD VSS b bx d b gate ota
.ends core_loop
