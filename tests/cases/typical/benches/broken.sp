broken: a subcircuit that no netlist defines
vdd vdd 0 {vdd}
xh vdd mid 0 halfer
xload mid 0 nosuchcell
.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
