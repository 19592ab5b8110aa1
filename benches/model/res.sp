* model: res_array's four strings on 1 uA each, from -40 to 85 C
xdut b c d e k vref 0 res_array
vc c 0 0
vk k 0 0
ib 0 b 1u
id 0 d 1u
ie 0 e 1u
ivref 0 vref 1u

.control
set num_threads=1
dc temp -40 85 5
wrdata res.dat v(b) v(d) v(e) v(vref)
.endc
.end
