atest_check: test-mode routing of each baseband output to atest with vhold from the tester, and atest open in linear mode
* distinct dc levels on the four outputs, each through the tia's output resistance
vip ip_src 0 0.55
vin in_src 0 0.60
vqp qp_src 0 0.65
vqn qn_src 0 0.70
rip ip_src out_ip 100
rin in_src out_in 100
rqp qp_src out_qp 100
rqn qn_src out_qn 100

* controller lines and the vhold pin through 50 ohm; vm1, vm0 and vmt are 0 or 1
vm1 m1 0 0
vm0 m0 0 0
vmt mt 0 1
bsel1 sel1_src 0 v = {vdd} * v(m1)
bsel0 sel0_src 0 v = {vdd} * v(m0)
btest test_src 0 v = {vdd} * v(mt)
bvhold vhold_src 0 v = 1.4 * v(mt)
rsel1 sel1_src sel1 50
rsel0 sel0_src sel0 50
rtest test_src test 50
rvhold vhold_src vhold 50

* tester: 1 Mohm to 0.3 V and 5 pF
xmux out_ip out_in out_qp out_qn sel1 sel0 test vhold atest 0 atest_mux
rtester atest tester_ref 1meg
vtester tester_ref 0 0.3
ctester atest 0 5p

.control
* one operating point for each selection, the worst error kept in a variable across plots
op
let e = abs(v(atest) - 0.55) * 1000
set worst = "$&e"
alter vm0 dc = 1
op
let e = abs(v(atest) - 0.60) * 1000
if e > $worst
  set worst = "$&e"
end
alter vm1 dc = 1
alter vm0 dc = 0
op
let e = abs(v(atest) - 0.65) * 1000
if e > $worst
  set worst = "$&e"
end
alter vm0 dc = 1
op
let e = abs(v(atest) - 0.70) * 1000
if e > $worst
  set worst = "$&e"
end
echo "route_err_mv = $worst"

alter vmt dc = 0
op
let open_err = abs(v(atest) - 0.3) * 1000
echo "open_err_mv = $&open_err"
.endc
.end
