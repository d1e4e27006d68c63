* LO clock at fclk through 50 ohm, as the receiver's clock input sees it.
* Edges are raised-cosine ramps of t_rc, whose 10-90% time (0.59 t_rc) equals that of a
* linear t_edge ramp (0.8 t_edge, 24 ps for 30 ps); each edge is centred where a
* pulse(0 vdd t_clk0 t_edge t_edge 1/(2 fclk)-t_edge 1/fclk) source centres its own, so the
* duty is 50%. A behavioural source sets no breakpoints, so ngspice does not restart its
* time step at each clock edge; on 20 ns of rx_twotone at tt this took 16% fewer Newton
* iterations than the pulse source (doc/failures/cpu_budget.rst).
* Needs: vdd, fclk, t_edge and t_clk0 (the start of the first rising edge).
.param t_rc = {t_edge*0.8/0.59}
.param t_c0 = {t_clk0 + 0.5*(t_edge - t_rc)}
.func clk_ramp(y) {0.5*(1 - cos(pi*min(max(y/t_rc, 0), 1)))}
.func clk_phase(u) {u - floor(u*fclk)/fclk}
bclk clk_src 0 v = {vdd} * (time < t_c0 ? 0 : clk_ramp(clk_phase(time - t_c0)) - clk_ramp(clk_phase(time - t_c0) - 0.5/fclk))
rclk clk_src clk 50
