silent: runs and prints no figure
vdd vdd 0 {vdd}
xh vdd mid 0 halfer
.control
op
.endc
.end
