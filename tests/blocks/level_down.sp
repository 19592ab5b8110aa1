Level-down block bench: delay, output levels and idle current
.include build/cells/level_down.spice
.csparam supply={vdd}
.csparam logic_supply={vddd}

VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 10
VDDD vddd_src 0 {vddd}
RVDDD vddd_src vddd 10
VLOAD vload 0 {vddd}

* IN from a gate on VDD through 1 kohm with 2 ns edges
VIN in_src 0 PULSE(0 {vdd} 2u 2n 2n 3u 6u)
RIN in_src in 1k

XDUT vdd vddd 0 in out level_down

* next stage: a logic input on its own VDDD source
XL1 load out vload vload sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XL2 load out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u

.control
option method=gear reltol=1e-4 trtol=1
save v(in) v(out) i(VDD) i(VDDD)
tran 1n 10u
let t_end = 0
let t_end = time[length(time) - 1]
if t_end lt 9.99u
  echo "tran stopped at $&t_end"
  quit 1
end
let half_vdd = supply / 2
let half_vddd = logic_supply / 2

let rise = 1
let fall = 1
meas tran rise trig v(in) val=$&half_vdd rise=1 targ v(out) val=$&half_vddd rise=1 > /dev/null
meas tran fall trig v(in) val=$&half_vdd fall=1 targ v(out) val=$&half_vddd fall=1 > /dev/null
let delay = rise
if fall gt delay
  let delay = fall
end

* idle current of the cell's supplies with IN low, then high
let vdd_low = 1
let vddd_low = 1
let vdd_high = 1
let vddd_high = 1
meas tran vdd_low avg i(VDD) from=1u to=2u > /dev/null
meas tran vddd_low avg i(VDDD) from=1u to=2u > /dev/null
meas tran vdd_high avg i(VDD) from=4u to=5u > /dev/null
meas tran vddd_high avg i(VDDD) from=4u to=5u > /dev/null
let iq = abs(vdd_low) + abs(vddd_low)
if abs(vdd_high) + abs(vddd_high) gt iq
  let iq = abs(vdd_high) + abs(vddd_high)
end

let out_low = 1e3
let out_high = -1
meas tran out_low find v(out) at=1.9u > /dev/null
meas tran out_high find v(out) at=4.9u > /dev/null

let delay_ns = delay * 1e9
let iq_na = iq * 1e9
let out_low_v = out_low
let out_high_v = out_high
echo "delay_ns = $&delay_ns"
echo "iq_na = $&iq_na"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
