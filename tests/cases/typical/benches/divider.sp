divider: half of vdd, below its row's 0.7 V
vdd vdd 0 {vdd}
xh vdd mid 0 halfer
.control
op
let half_v = v(mid)
let ratio = v(mid) / v(vdd)
echo "half_v = $&half_v"
echo "ratio = $&ratio"
.endc
.end
