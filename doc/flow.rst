.. ==============================================================================
.. flow.rst            routed threshold search logic
.. ==============================================================================

================================
threshold_search place and route
================================

1 Flow
======

threshold_search (rtl/threshold_search.sv) goes through the stock
OpenROAD-flow-scripts flow of the kit's sg13g2_stdcell library, from Yosys
synthesis to a routed and filled GDS. `make flow` runs it into build/flow with
two threads. The settings in flow/config.mk that differ from the platform's
defaults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - repair sees the slow Liberty (1.08 V, 125 C) and the fast one (1.32 V, -40 C) together
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair keeps a margin at the fast Liberty
   * - CORE_UTILIZATION
     - 50 %
     - 70 % drew no less power and took longer to route
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - the stock list adds decap cells that leak about 60 pW/um2
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - CTS_BUF_DISTANCE
     - 200 um
     - longer than the block, so no buffer is added for wire length alone
   * - CTS_BUF_LIST
     - sg13g2_buf_1 sg13g2_buf_2
     - a 32.768 kHz tree needs no drive, and sg13g2_buf_4 draws more
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - a layer adjustment of 0.3 on the routing layers
   * - ABC_AREA
     - 1
     - every path idles at 32.768 kHz, so mapping aims at area and leakage
   * - SYNTH_HDL_FRONTEND
     - slang
     - reads the SystemVerilog source
   * - VERILOG_DEFINES
     - -D OPENROAD_CLKGATE
     - the platform's clock gate module becomes sg13g2_lgcp_1
   * - DONT_BUFFER_PORTS
     - 1
     - port buffers leak and drive nothing that needs them at 32.768 kHz

The platform's own tracks miss the cells' grid. Besides `finish`, the
target runs the flow's KLayout check with the kit's minimal rule deck.

2 Constraints
=============

flow/constraint.sdc holds two clocks. clk is the 32.768 kHz input and clocks
every register but two. wake clocks the two edge-capture flip-flops of the
listening window. Their inputs are tied high, so no path starts and ends on
wake. Every delay carries a derate of 5 % early and late on cells and on
nets. The ports are constrained as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port or path
     - Constraint
   * - rst_n
     - input delay against clk, 0 to 20 % of the period, so its recovery and removal are checked
   * - code, done, fail
     - output delay against clk, 0 to 20 % of the period, 10 fF load
   * - en, cal
     - asynchronous, at most 10 ns to their synchronisers, no hold check
   * - wake to clk
     - at most 10 ns from wake and the capture flip-flops to the synchroniser, no hold check
   * - clk to wake
     - at most 10 ns from the window register to the capture flip-flops' clear, no removal check

Every input is driven by sg13g2_buf_4. The bound of 10 ns replaces a
false path on each crossing, so every path between the two clocks and from
the asynchronous inputs stays timed. Hold and removal across the crossings
are not checked, because the synchronisers take any phase.

3 Results
=========

The flow bench (benches/flow.py) reads the flow's reports and times the
routed netlist with OpenSTA on the flow's own parasitic extraction (OpenRCX),
once at the slow and once at the fast Liberty, with the constraints above.
The figures below are from the flow bench of the CI run of commit fe2c60b
(doc/run_times.rst section 1), on the routed layout of that run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - Slow
     - Fast
     - Worst
   * - flow.violations
     - at most 0
     -
     -
     - 0
   * - flow.setup_slack_ns
     - at least 0
     - 9.2497
     - 9.7038
     - 9.2497
   * - flow.hold_slack_ns
     - at least 0
     - 0.3091
     - 0.1297
     - 0.1297

The violations add the detailed router's last count, the antenna check's net
and pin violations and the layout rules of the KLayout check, and each of
the three is 0. The worst setup slack is that of the 10 ns bound on the
crossings.

The KLayout check also reports 15 items of global density and of density
in an 800 um window, one for each layer that has such a rule. They are
judged on the chip after its fill, not on a lone block, and the bench prints
them apart as flow.density_items. The flow's metal fill (USE_FILL) was tried
and left 13 of them.

The routed block has a core of 5,447 um2 holding 224 cells at 55 %
utilisation. It is shown below. The picture is written by
`make doc/logic_layout.png` with layout/picture.py from the flow's GDS.

.. image:: logic_layout.png
   :width: 50%

4 Power
=======

The power bench's post script (benches/power_total.py) and the flow bench
read the routed database with OpenROAD's OpenSTA at the typical Liberty
(1.2 V, 25 C) on the same parasitics. The power row is taken at 27 C, and
this Liberty is the nearest view. In the waiting state done is high, clk
runs at 32.768 kHz and every other input is still, so the enable of the
clock gate is low. The script sets that enable's activity and duty to 0,
and the gated clock and every flip-flop stand still. In the CI run the routed
logic drew 34.71 nW, and with the analog part's 0.6626 uW the power row read
0.6973 uW. The split below is from the run flow_lp3, of the version before the
fixes of doc/design_failures.rst sections 12.7 and 12.8, which drew 35.92 nW.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - Internal, nW
     - Switching, nW
     - Leakage, nW
   * - Registers
     - 0
     - 0
     - 12.65
   * - Other cells
     - 0
     - 0
     - 21.34
   * - Clock tree and gate
     - 0.53
     - 0
     - 1.39

Leakage and power by cell type are listed below, largest first. The fill
cells hold no devices and draw nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Cell
     - Count
     - Leakage, nW
     - Power, nW
   * - sg13g2_dfrbpq_1
     - 26
     - 12.65
     - 12.65
   * - sg13g2_nand2_1
     - 31
     - 2.78
     - 2.78
   * - sg13g2_buf_2
     - 11
     - 2.10
     - 2.10
   * - sg13g2_nor3_1
     - 17
     - 1.70
     - 1.70
   * - sg13g2_nor2_1
     - 20
     - 1.68
     - 1.68
   * - sg13g2_a21oi_1
     - 12
     - 1.45
     - 1.45
   * - sg13g2_o21ai_1
     - 11
     - 1.30
     - 1.30
   * - sg13g2_inv_1
     - 22
     - 1.28
     - 1.28
   * - sg13g2_nor2_2
     - 7
     - 1.21
     - 1.21
   * - sg13g2_nand3_1
     - 13
     - 1.13
     - 1.13
   * - sg13g2_nand2_2
     - 7
     - 0.98
     - 0.98
   * - 19 other types
     - 47
     - 7.12
     - 7.65
   * - sg13g2_fill_1, sg13g2_fill_2
     - 707
     - 0
     - 0

Only the clock gate's own clock pin draws more than leakage. The 26
flip-flops leak a third of the total and the gates most of the rest. The
eleven sg13g2_buf_2 form the trees of the gated clock and of wake.

The receiver's power row allows the logic about 25 nW beside the analog
blocks, so the routed logic misses its share by 11 nW, and the power row is
missed with it (doc/design_failures.rst section 12.6). The flow's final
report prints a higher power than the figures above, because it gives every
input an activity of 0.1 and takes wake as a clock.

5 Run time
==========

The flow takes two to three CPU minutes, most of it in the detailed router,
and the two scripts that read the routed logic take about 2.5 CPU seconds
together. The times are in doc/run_times.rst section 6.
