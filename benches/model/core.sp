* model: the IP on transistors with its trim code held, VREF from -40 to 85 C
* Supplies are ideal here, as in the DC analyses after a search, because the DC solver finds no
* operating point through the 20 ohm supply resistors. Each sweep starts at 25 C from the
* nodeset, and reset keeps one sweep's end from seeding the next.
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vload vload 0 {vdd}
vpd pd 0 0
vcal cal 0 0
vshort short 0 0
vsearch search 0 0
veq eq 0 0
vstrobe strobe 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

.control
set num_threads=1

* code 0, every trim pin low
dc temp 25 -40 -5
let level = v(vddd)[0]
set level = "$&level"
wrdata core_0_cold.dat v(vref)
reset
dc temp 25 85 5
wrdata core_0_hot.dat v(vref)

* code +4, TRIM2
reset
alter vt2 dc = $level
dc temp 25 -40 -5
wrdata core_4_cold.dat v(vref)
reset
alter vt2 dc = $level
dc temp 25 85 5
wrdata core_4_hot.dat v(vref)

* code -4, TRIM5 to TRIM2
reset
alter vt2 dc = $level
alter vt3 dc = $level
alter vt4 dc = $level
alter vt5 dc = $level
dc temp 25 -40 -5
wrdata core_m4_cold.dat v(vref)
reset
alter vt2 dc = $level
alter vt3 dc = $level
alter vt4 dc = $level
alter vt5 dc = $level
dc temp 25 85 5
wrdata core_m4_hot.dat v(vref)
.endc
.end
