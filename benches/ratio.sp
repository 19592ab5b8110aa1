* ratio: res_array alone, each string fed 1 uA with its bottom at 0 V
xdut b c d e k vref 0 res_array
vc c 0 0
vk k 0 0
ib 0 b 1u
id 0 d 1u
ie 0 e 1u
ivref 0 vref 1u

.control
op
let r1_kohm = v(b) / 1e-3
let r2_kohm = v(d) / 1e-3
let r3_kohm = v(e) / 1e-3
let r4_kohm = v(vref) / 1e-3
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"
echo "r4_kohm = $&r4_kohm"
.endc
.end
