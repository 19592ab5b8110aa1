* ota_trim with the latch: trim search on a planted input offset, then the residual in closed loop
* The output drives the PTAT transconductor's gate as in the core. Its drain current flows into
* an 8-unit diode, the PTAT line, and six units of that line flow through R1 onto node C's level
* into INB. INC sits on INA, as node C does on node A at equal density.
.include tests/blocks/search_drive.spice

* amplifier bias line, a 2u/20u diode fed from two PTAT units through an NMOS mirror
xba1 nba vgp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xba2 nba vgp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnba1 nba nba 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnba2 vba nba 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbad vba vba vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up kick
* The bias line and the PTAT line can both rest at zero current, so 1 uA is drawn from the bias
* line from 2 to 20 us, as the core's start-up does, and stops well before the search.
ikick vba 0 pwl(0 0 2u 0 2.1u 1u 20u 1u 20.1u 0)

* PTAT transconductor and gate line, as in the mirror
xgp vgp out sgp 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrgp sgp 0 0 rppd w=1u l=1000u m=1 b=0
xdp vgp vgp vdd vdd sg13_hv_pmos w=8u l=20u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The core's PTAT line holds 78 unit widths with its diode; the diode, the six R1 units and the
* two bias-line units are drawn here, and the other 62 are lumped for their gate load.
xline vss_line vgp vdd vdd sg13_hv_pmos w=62u l=20u ng=1 m=1 as=21.08p ad=21.08p ps=124.68u pd=124.68u
vline vss_line 0 0

* node A near VBE
vina ina_s 0 0.64
rina ina_s ina 20k
cina ina 0 0.5p

* six PTAT units through R1 onto node C's level, which sits delta_vbe below node A
xfb bfb vgp vdd vdd sg13_hv_pmos w=6u l=20u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrfb bfb cfb 0 rppd w=1u l=135u m=1 b=0
vcfb cfb 0 0.586
cfb bfb 0 0.5p

* starting point for the DC analyses after the search, away from the zero-current state
.nodeset v(out)=1.6 v(vgp)={vdd-1.3} v(vba)={vdd-1.3}

xdut vdd 0 vba vba ina bfb ina out cal short search eq t0 t1 t2 t3 t4 t5 nx ny ota_trim
xlatch vdd 0 nx ny strobe dec latch

.control
save v(dec) v(vddd) v(vdd_s) v(vddd_s) v(ina) v(bfb) v(out) v(vgp) v(vba)
let offset_mv = 0
let offset_side = 2
let node_a = 0.64
let delta_vbe = 0.054

* levels and offset
* reset drops altered values, so they are applied again after the search
let node_c = node_a - delta_vbe
alter vina dc = $&node_a
alter vcfb dc = $&node_c
let offset = offset_mv
if offset_side eq 1
  alter @n.xdut.xm1.nsg13_hv_pmos[delvto] = offset*1e-3
else
  alter @n.xdut.xm2.nsg13_hv_pmos[delvto] = offset*1e-3
end

* The truncation error is held tighter than ngspice's default (trtol 7), because with the test
* select's series switch on M1's input the search at +3.1 mV on M1 stopped with a time step too
* small at the strobe of bit 2.
option trtol=1
let t_stop = 160e-6
set logic_node = vddd
source tests/blocks/search.ng
let reached = time[length(time) - 1]
if reached lt 159.9e-6
  echo "tran stopped at $&reached"
  quit 1
end

alter vina dc = $&node_a
alter vcfb dc = $&node_c
if offset_side eq 1
  alter @n.xdut.xm1.nsg13_hv_pmos[delvto] = offset*1e-3
else
  alter @n.xdut.xm2.nsg13_hv_pmos[delvto] = offset*1e-3
end
* largest input error from 142 us, where CAL_DONE would rise, to the end
let difference = v(bfb) - v(ina)
meas tran high max difference from=142u to=159.9u
meas tran low min difference from=142u to=159.9u
let release_mv = 1000*high
if abs(low) gt abs(high)
  let release_mv = 1000*low
end
echo "release_mv = $&release_mv"

* PTAT current held through the search against its value at the end, from the drop across R1
meas tran held_v find v(bfb) at=100u
let final_v = v(bfb)[length(time) - 1]
let held_ratio = (held_v - node_c)/(final_v - node_c)
echo "held_ratio = $&held_ratio"

* closed-loop error at the codes around the one found, from DC, which gives the ideal code, the
* residual at the code found and the trim step; each op opens a new plot, so the loop keeps its
* state in variables
let low = trim_code - 3
let high = trim_code + 3
if low lt -32
  let low = -32
end
if high gt 31
  let high = 31
end
let count = high - low + 1
let level = v(vddd_s)[length(time) - 1]
set trial = "$&low"
set level = "$&level"
set best = 1e9
set ideal = "$&trim_code"
set found = "$&trim_code"
set at_found = 1e9
set first_code = "$&low"
let steps = count - 1
set steps = "$&steps"
set first = 0
set previous = 0
set smallest = 1e9
repeat $&count
  let c = $trial + 32
  let b5 = floor(c/32)
  let r = c - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let drive = $level*(1 - b5)
  alter @vtrim5[pwl] = [ 0 $&drive 1 $&drive ]
  let drive = $level*b4
  alter @vtrim4[pwl] = [ 0 $&drive 1 $&drive ]
  let drive = $level*b3
  alter @vtrim3[pwl] = [ 0 $&drive 1 $&drive ]
  let drive = $level*b2
  alter @vtrim2[pwl] = [ 0 $&drive 1 $&drive ]
  let drive = $level*b1
  alter @vtrim1[pwl] = [ 0 $&drive 1 $&drive ]
  let drive = $level*b0
  alter @vtrim0[pwl] = [ 0 $&drive 1 $&drive ]
  op
  let error = abs(v(bfb) - v(ina))
  let signed = 1000*(v(bfb) - v(ina))
  if $trial eq $found
    set at_found = "$&signed"
  end
  if $trial eq $first_code
    set first = "$&signed"
  else
    let step = $previous - signed
    if step lt $smallest
      set smallest = "$&step"
    end
  end
  set previous = "$&signed"
  if error lt $best
    set best = "$&error"
    set ideal = "$trial"
  end
  let next = $trial + 1
  set trial = "$&next"
end
let step_mv = ($first - $previous)/$steps
echo "ideal_code = $ideal"
echo "dc_residual_mv = $at_found"
echo "step_mv = $&step_mv"
echo "step_min_mv = $smallest"
.endc
.end
