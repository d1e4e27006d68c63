Schematics
==========

Every leaf cell is an xschem schematic in `xschem/`, drawn with wires between the devices, signal
left to right, supplies at the top and bottom and pins at the edges. The reason for each size is
written beside the device. Structures that repeat are drawn once as a subcell and placed several
times.

.. list-table::
   :header-rows: 1

   * - Subcell
     - Ports
     - Placed in
   * - `preselect_path`
     - rfin lo vzg tst n op vss
     - `preselect`, four notch paths (switch, gate coupling and bias, R_N, C_N, test-mode gate
       pull-down)
   * - `lo_div_latch`
     - d db clk clkb rst rstb q qb vdd vss
     - `lo_div`, the two latches of the divider
   * - `lo_div_phase`
     - a b ph vdd vss
     - `lo_div`, the four phase gates
   * - `lo_drv_chain`
     - ph en lom loz vdd vss
     - `lo_drv`, the four driver chains
   * - `mode_buf_inverter`
     - in out vdd vss
     - `mode_buf`
   * - `atest_mux_inverter`, `atest_mux_switch`
     - in out vhold vss; in out gate vss
     - `atest_mux`

Redraw of the first cut
-----------------------

The first cut's leaf cells were device grids joined by net labels. They were redrawn as
schematics before any circuit was changed, and each new netlist was compared with the one
netlisted from the first cut (commit 11669c5) in two ways:

- `netgen -batch lvs "old/CELL.spice CELL" "new/CELL.spice CELL"` with the kit's
  `ihp-sg13g2_setup.tcl`, which flattens the subcells. All eleven cells ended in "Circuits match
  uniquely." with no property errors.
- The kit's netgen setup ignores `cparasitic` and does not compare `ng`, so both netlists were
  also flattened into a list of every device's model and parameters. The lists were equal for
  all eleven cells (bias 24 devices, lnta 19, preselect 41, mixer 15, ota 17, cmfb 10, tia_fb 4,
  lo_div 84, lo_drv 72, atest_mux 20, mode_buf 10).

Device names inside the new subcells are hierarchical, so `pre_test` now probes the path-0
notch switch gate as `v(xpre.xpath0.g)`. The planted faults' patches were rewritten for the new
files and still make exactly their one change.
