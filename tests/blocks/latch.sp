Latch block bench: 1 mV decisions, delay, kickback and idle current
.include build/cells/latch.spice
.include build/cells/level_down.spice
.csparam supply={vdd}

* supplies through source resistance, one per latch to split its current
* The supplies ramp up in the first microsecond because the operating point of the NAND latch can fail to converge.
VDDA vdda_src 0 PWL(0 0 1u {vdd})
RVDDA vdda_src vdda 10
VDDB vddb_src 0 PWL(0 0 1u {vdd})
RVDDB vddb_src vddb 10
VDDD vddd_src 0 PWL(0 0 1u {vddd})
RVDDD vddd_src vddd 10

* strobe high for 0.5 us every 2.5 us, 5 ns edges through 1 kohm
VSTR strobe_src 0 PULSE(0 {vdd} 2u 5n 5n 495n 2.5u)
RSTR strobe_src strobe 1k

* inputs change 0.1 us into each reset
* cases (common mode V, INP - INM in mV): 0.4 +1, 0.4 -1, 0.7 +1, 0.7 -1, 1.0 +1, 1.0 -1,
* 0.7 +300, 0.7 -1, 0.7 -300, 0.7 +1
* A 1 mV case after a 300 mV one of the other sign shows any memory of the last decision.
* h1 to h10 are half of each difference.
.param h1=0.5m h2=-0.5m h3=0.5m h4=-0.5m h5=0.5m h6=-0.5m h7=150m h8=-0.5m h9=-150m h10=0.5m
VCM cm 0 PWL(0 0.4 2.6u 0.4 2.62u 0.4 5.1u 0.4 5.12u 0.7 7.6u 0.7 7.62u 0.7 10.1u 0.7 10.12u 1.0 12.6u 1.0 12.62u 1.0 15.1u 1.0 15.12u 0.7 17.6u 0.7 17.62u 0.7 20.1u 0.7 20.12u 0.7 22.6u 0.7 22.62u 0.7)
VHALF half 0 PWL(0 {h1} 2.6u {h1} 2.62u {h2} 5.1u {h2} 5.12u {h3} 7.6u {h3} 7.62u {h4} 10.1u {h4} 10.12u {h5} 12.6u {h5} 12.62u {h6} 15.1u {h6} 15.12u {h7} 17.6u {h7} 17.62u {h8} 20.1u {h8} 20.12u {h9} 22.6u {h9} 22.62u {h10})
BP inp_src 0 V = v(cm) + v(half)
BM inm_src 0 V = v(cm) - v(half)

* latch A sees INP through 1 Mohm (amplifier output) and INM through 50 kohm (mirror diode node)
RPA inp_src inp_a 1Meg
CPA inp_a 0 100f
RMA inm_src inm_a 50k
CMA inm_a 0 100f
XA vdda 0 inp_a inm_a strobe dec_a latch
XLA vdda vddd 0 dec_a low_a level_down
CLA low_a 0 5f

* latch B has the impedances swapped
RPB inp_src inp_b 50k
CPB inp_b 0 100f
RMB inm_src inm_b 1Meg
CMB inm_b 0 100f
XB vddb 0 inp_b inm_b strobe dec_b latch
XLB vddb vddd 0 dec_b low_b level_down
CLB low_b 0 5f

.control
* trtol=1 keeps the time step short through each decision, so that the integration error
* stays well below the 1 mV input.
option method=gear reltol=1e-4 trtol=1
save v(strobe) v(dec_a) v(dec_b) v(inp_a) v(inm_a) v(inp_b) v(inm_b) i(VDDA) i(VDDB)
tran 1n 27u
let half_vdd = supply / 2
let t_end = 0
let t_end = time[length(time) - 1]
if t_end lt 26.99u
  echo "tran stopped at $&t_end"
  quit 1
end

* decisions 200 ns after each edge and again just before strobe falls
let expect = vector(10)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0
let expect[8] = 0
let expect[9] = 1
let wrong_pos = 0
let wrong_neg = 0
let kick_max = 0
let kick_reset_max = 0
let k = 0
while k lt 10
  let wanted = expect[k]
  let edge = 2u + 2.5u * k
  let t_valid = edge + 200n
  let t_hold = edge + 480n
  let t_before = edge - 20n
  let t_fall = edge + 500n
  let t_after = edge + 590n
  foreach side a b
    let early = -1
    let late = -1
    meas tran early find v(dec_$side) at=$&t_valid > /dev/null
    meas tran late find v(dec_$side) at=$&t_hold > /dev/null
    let decision = early gt half_vdd
    let held = late gt half_vdd
    if early lt -0.5 or late lt -0.5 or decision ne wanted or held ne wanted
      let number = k + 1
      echo "case $&number latch $side decided $&decision held $&held expected $&wanted"
      if wanted eq 1
        let wrong_pos = wrong_pos + 1
      else
        let wrong_neg = wrong_neg + 1
      end
    end

    * kick on the inputs from the rising edge to 200 ns after it, then in the 90 ns after strobe falls
    foreach node inp inm
      let before = 1e3
      let top = 1e3
      let bottom = -1e3
      meas tran before find v({$node}_$side) at=$&t_before > /dev/null
      meas tran top max v({$node}_$side) from=$&edge to=$&t_valid > /dev/null
      meas tran bottom min v({$node}_$side) from=$&edge to=$&t_valid > /dev/null
      let kick = abs(top - before)
      if abs(bottom - before) gt kick
        let kick = abs(bottom - before)
      end
      if kick gt kick_max
        let kick_max = kick
      end
      let top = 1e3
      let bottom = -1e3
      meas tran top max v({$node}_$side) from=$&t_fall to=$&t_after > /dev/null
      meas tran bottom min v({$node}_$side) from=$&t_fall to=$&t_after > /dev/null
      let kick = abs(top - before)
      if abs(bottom - before) gt kick
        let kick = abs(bottom - before)
      end
      if kick gt kick_reset_max
        let kick_reset_max = kick
      end
    end
  end
  let k = k + 1
end
let dec_pos = wrong_pos eq 0
let dec_neg = wrong_neg ne 0

* delay on the 1 mV cases that toggle DEC, leaving out the first, which starts from the power-up state
let delay_max = 0
foreach index 1 2 3 4 5 7 9
  let t_from = 2u + 2.5u * $index - 50n
  foreach side a b
    let delay = 1
    meas tran delay trig v(strobe) val=$&half_vdd rise=1 td=$&t_from targ v(dec_$side) val=$&half_vdd cross=1 td=$&t_from > /dev/null
    if delay gt delay_max
      let delay_max = delay
    end
  end
end

* idle current 1 us into reset, per latch
let idle_a = 1
let idle_b = 1
meas tran idle_a avg i(VDDA) from=26u to=27u > /dev/null
meas tran idle_b avg i(VDDB) from=26u to=27u > /dev/null
let iq = abs(idle_a)
if abs(idle_b) gt iq
  let iq = abs(idle_b)
end

let delay_ns = delay_max * 1e9
let kick_mv = kick_max * 1e3
let kick_reset_mv = kick_reset_max * 1e3
let iq_na = iq * 1e9
echo "dec_pos = $&dec_pos"
echo "dec_neg = $&dec_neg"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "kick_reset_mv = $&kick_reset_mv"
echo "iq_na = $&iq_na"
.endc
.end
