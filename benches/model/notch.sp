model_notch: R_N and C_N of path 0 as drawn, at this corner
vrn rn 0 dc 0.1
vcn cn 0 dc 0 ac 1
.include devices.spice

.control
op
let r_n = 0.1 / -i(vrn)
echo "r_n = $&r_n"
ac lin 1 10e6 10e6
let c_n = imag(-i(vcn)) / (2 * pi * 10e6)
echo "c_n = $&c_n"
.endc
.end
