* dvbe: npn_array alone, QA against QB at 1.5 uA each, against VT ln8
xdut a c p k 0 npn_array
ia 0 a 1.5u
ic 0 c 1.5u
ip 0 p 1.5u
ik 0 k 1.5u
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
op
let dvbe_mv = 1000 * (v(a) - v(c))
let dvbe_err_pct = 100 * ((v(a) - v(c)) / (v(vt) * ln(8)) - 1)
let vbe_qa_mv = 1000 * v(a)
let qp_qk_mv = 1000 * (v(p) - v(k))
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_err_pct = $&dvbe_err_pct"
echo "vbe_qa_mv = $&vbe_qa_mv"
echo "qp_qk_mv = $&qp_qk_mv"
.endc
.end
