Level-up block bench: rest state without VDDD, delay and idle current
.include build/cells/level_up.spice
.csparam supply={vdd}
.csparam logic_supply={vddd}

* VDD comes up first with VDDD absent, then VDDD ramps in from 20 us
VDD vdd_src 0 PWL(0 0 10u {vdd})
RVDD vdd_src vdd 10
VDDD vddd_src 0 PWL(0 0 20u 0 30u {vddd})
RVDDD vddd_src vddd 10

* IN from a logic gate on VDDD through 1 kohm with 2 ns edges, low until VDDD is up
VBIT bit 0 PWL(0 0 35u 0 35.002u 1 40u 1 40.002u 0)
BIN in_src 0 V = v(vddd) * v(bit)
RIN in_src in 1k

XDUT vdd vddd 0 in out level_up

* next stage: a switch pair and an inverter on VDD
XL1 0 out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 0 out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 vdd out vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
option method=gear reltol=1e-4 trtol=1
save v(in) v(out) v(vdd) v(vddd) i(VDD) i(VDDD)
tran 1n 45u
let t_end = 0
let t_end = time[length(time) - 1]
if t_end lt 44.99u
  echo "tran stopped at $&t_end"
  quit 1
end
let half_vdd = supply / 2
let half_vddd = logic_supply / 2

* OUT while VDD rises and VDDD is absent, then while VDDD ramps with IN low
let rest_low = 1e3
meas tran rest_low max v(out) from=0 to=34.9u > /dev/null

let rise = 1
let fall = 1
meas tran rise trig v(in) val=$&half_vddd rise=1 td=34u targ v(out) val=$&half_vdd rise=1 td=34u > /dev/null
meas tran fall trig v(in) val=$&half_vddd fall=1 td=39u targ v(out) val=$&half_vdd fall=1 td=39u > /dev/null
let delay = rise
if fall gt delay
  let delay = fall
end

* idle current of both supplies with IN high, then low
let vdd_high = 1
let vddd_high = 1
let vdd_low = 1
let vddd_low = 1
meas tran vdd_high avg i(VDD) from=38u to=39u > /dev/null
meas tran vddd_high avg i(VDDD) from=38u to=39u > /dev/null
meas tran vdd_low avg i(VDD) from=43u to=44u > /dev/null
meas tran vddd_low avg i(VDDD) from=43u to=44u > /dev/null
let iq = abs(vdd_high) + abs(vddd_high)
if abs(vdd_low) + abs(vddd_low) gt iq
  let iq = abs(vdd_low) + abs(vddd_low)
end

let out_high = -1
let out_low = 1e3
meas tran out_high find v(out) at=39u > /dev/null
meas tran out_low find v(out) at=44u > /dev/null

let delay_ns = delay * 1e9
let iq_na = iq * 1e9
let rest_low_v = rest_low
let out_high_v = out_high
let out_low_v = out_low
echo "rest_low_v = $&rest_low_v"
echo "delay_ns = $&delay_ns"
echo "iq_na = $&iq_na"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
.endc
.end
