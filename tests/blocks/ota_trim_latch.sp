* ota_trim with the latch: trim search on a planted input offset, then the residual in closed loop
* The amplifier closes its loop as in the core: six mirror units into R1 on top of node C's
* level, which puts INB at INA's level with the PTAT loop's feedback factor. INC sits on INA,
* as node C does on node A at equal density.
.include benches/search_drive.spice

* bias lines from one mirror unit each, 0.25 uA
ibt vbt 0 0.25u
xbt vbt vbt vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibl vbl 0 0.25u
xbl vbl vbl vdd vdd sg13_hv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inputs near VBE
vina ina_s 0 0.64
rina ina_s ina 20k
cina ina 0 0.5p

* feedback path of the PTAT loop
xfb bfb out vdd vdd sg13_hv_pmos w=6u l=20u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrfb bfb cfb 0 rppd w=1u l=135u m=1 b=0
vcfb cfb 0 0.586
cfb bfb 0 0.5p

xdut vdd 0 vbt vbl ina bfb ina out cal search eq t0 t1 t2 t3 t4 t5 nx ny ota_trim
xlatch vdd 0 nx ny strobe dec latch

.control
save v(dec) v(vddd) v(vdd_s) v(vddd_s) v(ina) v(bfb) v(out)
let offset_mv = 0
let offset_side = 2
let offset = offset_mv
if offset_side eq 1
  alter @n.xdut.xm1.nsg13_hv_pmos[delvto] = offset*1e-3
else
  alter @n.xdut.xm2.nsg13_hv_pmos[delvto] = offset*1e-3
end
let t_stop = 140e-6
set logic_node = vddd
source benches/search.ng
if offset_side eq 1
  alter @n.xdut.xm1.nsg13_hv_pmos[delvto] = offset*1e-3
else
  alter @n.xdut.xm2.nsg13_hv_pmos[delvto] = offset*1e-3
end
let difference = v(bfb) - v(ina)
meas tran residual find difference at=139u
let residual_mv = 1000*residual
echo "residual_mv = $&residual_mv"

* closed-loop error at the codes around the one found, from DC; each op opens a new plot, so
* the loop keeps its state in variables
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
  if error lt $best
    set best = "$&error"
    set ideal = "$trial"
  end
  let next = $trial + 1
  set trial = "$&next"
end
echo "ideal_code = $ideal"
.endc
.end
