Bias distribution block bench: output compliance, supply current and power-down
.include build/cells/bias.spice
.option method=gear reltol=1e-4
.param vdd=3.3

* compliance sweep
Vsup sup 0 {vdd}
Rsup sup vdd 10
Iref 0 iref 1.25u
Vpd pd 0 0
X1 vdd 0 iref pd ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 bias

* Every output shares one node, which runs from 0.5 V to VDD - 0.7 V while
* the sweep source goes from 0 to 1, so index 50 is mid-compliance at any VDD.
Vsweep sweep 0 0
Bout out 0 V = 0.5 + v(sweep) * ({vdd - 1.2})
Vn0 out ibn0 0
Vn1 out ibn1 0
Vn2 out ibn2 0
Vn3 out ibn3 0
Vp0 ibp0 out 0
Vp1 ibp1 out 0

* power-down copy
Vsup_pd sup_pd 0 {vdd}
Rsup_pd sup_pd vdd_pd 10
Iref_pd 0 iref_pd 1.25u
Vmid_pd mid_pd 0 {(vdd - 0.2) / 2}
X2 vdd_pd 0 iref_pd vdd_pd pn0 pn1 pn2 pn3 pp0 pp1 bias
Vpdn0 mid_pd pn0 0
Vpdn1 mid_pd pn1 0
Vpdn2 mid_pd pn2 0
Vpdn3 mid_pd pn3 0
Vpdp0 pp0 mid_pd 0
Vpdp1 pp1 mid_pd 0

* diode-connected next stages
Vsup_ld sup_ld 0 {vdd}
Rsup_ld sup_ld vdd_ld 10
Iref_ld 0 iref_ld 1.25u
Vmid_ld mid_ld 0 {(vdd - 0.2) / 2}
X3 vdd_ld 0 iref_ld 0 ln0 mid_ld mid_ld mid_ld lp0 mid_ld bias
Vld_n load_n ln0 0
XMLP load_n load_n vdd_ld vdd_ld sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vld_p lp0 load_p 0
XMLN load_p load_p 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
dc vsweep 0 1 0.01

* compliance
let in0 = i(vn0)
let in1 = i(vn1)
let in2 = i(vn2)
let in3 = i(vn3)
let ip0 = i(vp0)
let ip1 = i(vp1)
let sink0_pct = 100 * vecmax(abs(in0 - in0[50])) / abs(in0[50])
let sink1_pct = 100 * vecmax(abs(in1 - in1[50])) / abs(in1[50])
let sink2_pct = 100 * vecmax(abs(in2 - in2[50])) / abs(in2[50])
let sink3_pct = 100 * vecmax(abs(in3 - in3[50])) / abs(in3[50])
let source0_pct = 100 * vecmax(abs(ip0 - ip0[50])) / abs(ip0[50])
let source1_pct = 100 * vecmax(abs(ip1 - ip1[50])) / abs(ip1[50])
let ibn0_ua = in0[50] * 1e6
let ibp0_ua = ip0[50] * 1e6

* supply current, delivered sources taken out
let iq_ua = (-i(vsup)[50] - ip0[50] - ip1[50]) * 1e6
let iref_v = v(iref)[50]

* power-down
let pd_leak_na = -i(vsup_pd)[50] * 1e9
let pd_sinks = abs(i(vpdn0)[50]) + abs(i(vpdn1)[50]) + abs(i(vpdn2)[50]) + abs(i(vpdn3)[50])
let pd_sources = abs(i(vpdp0)[50]) + abs(i(vpdp1)[50])
let pd_out_na = (pd_sinks + pd_sources) * 1e9
* largest distance of any gate line from its rail
let vbn_pd = v(x2.vbn)[50]
let vcn_pd = v(iref_pd)[50]
let vbp_pd = v(vdd_pd)[50] - v(x2.vbp)[50]
let vcp_pd = v(vdd_pd)[50] - v(x2.vcp)[50]
let nmos_pd = (vbn_pd + vcn_pd + abs(vbn_pd - vcn_pd)) / 2
let pmos_pd = (vbp_pd + vcp_pd + abs(vbp_pd - vcp_pd)) / 2
let pd_gate_mv = 500 * (nmos_pd + pmos_pd + abs(nmos_pd - pmos_pd))

* loaded by the next stage
let diode_sink_ua = i(vld_n)[50] * 1e6
let diode_sink_v = v(ln0)[50]
let diode_source_ua = i(vld_p)[50] * 1e6
let diode_source_v = v(lp0)[50]

print sink0_pct
print sink1_pct
print sink2_pct
print sink3_pct
print source0_pct
print source1_pct
print ibn0_ua
print ibp0_ua
print iq_ua
print iref_v
print pd_leak_na
print pd_out_na
print pd_gate_mv
print diode_sink_ua
print diode_sink_v
print diode_source_ua
print diode_source_v
.endc
.end
