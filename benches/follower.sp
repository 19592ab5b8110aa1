* follower: ota_trim alone as a follower, its input offset at both ends and the middle of the trim range
* OUT feeds the inverting input through INB (CAL low), so OUT - INA is the offset at the input.
vsup vdd 0 {vdd}

* bias lines from one mirror unit each, 0.25 uA, as in the core
ibt vbt 0 0.25u
xbt vbt vbt vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibl vbl 0 0.25u
xbl vbl vbl vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inputs near VBE, controls low
vina ina 0 0.64
vinc inc 0 0.64
vcal cal 0 0
vshort short 0 0
vsearch search 0 0
veq eq 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

xdut vdd 0 vbt vbl ina out inc out cal short search eq t0 t1 t2 t3 t4 t5 nx ny ota_trim

.control
* code 0 is every trim input low, since the MSB is wired inverted; each op opens a new plot,
* so the results are kept in variables
op
let offset = 1000 * (v(out) - v(ina))
set offset_code0 = "$&offset"
let level = v(vdd)
set level = "$&level"

* code -32: MSB high, the rest low
alter vt5 dc = $level
op
let offset = 1000 * (v(out) - v(ina))
set low_end = "$&offset"

* code +31: MSB low, the rest high
alter vt5 dc = 0
alter vt0 dc = $level
alter vt1 dc = $level
alter vt2 dc = $level
alter vt3 dc = $level
alter vt4 dc = $level
op
let offset = 1000 * (v(out) - v(ina))
set high_end = "$&offset"

let dac_range_mv = $high_end - $low_end
let dac_step_mv = dac_range_mv / 63
echo "offset_code0_mv = $offset_code0"
echo "dac_step_mv = $&dac_step_mv"
echo "dac_range_mv = $&dac_range_mv"
.endc
.end
