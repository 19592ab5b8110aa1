* model: npn_array's four groups on bench currents, VBE from -40 to 85 C
* Per unit the currents run from 47 nA (QB) to 1.5 uA (QA at four times), which brackets the
* core's operating points at every corner.
.param scale=1
xdut a c p k 0 npn_array
ia 0 a {1.5u*scale}
ic 0 c {1.5u*scale}
ip 0 p {1.25u*scale}
ik 0 k {1.3u*scale}

.control
set num_threads=1
dc temp -40 85 5
wrdata npn_1.dat v(a) v(c) v(p) v(k)
alterparam scale=4
reset
dc temp -40 85 5
wrdata npn_4.dat v(a) v(c) v(p) v(k)
.endc
.end
