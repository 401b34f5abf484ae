Logic flow
==========

The logic (rtl/, top module ilcm_logic) is placed and routed on sky130hd by the kit's stock OpenROAD flow scripts, driven from flow/config.mk. The bench flow (benches/flow.py, also run by ``make flow``) starts the flow in a folder of its own (build/flow for the make target, the run folder under signoff), reads the routing log and the corner report, and prints the figures. It fails, and prints no figure, when the flow stops, a report is missing or a line cannot be read.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog with packed arrays
   * - CORNERS
     - slow fast
     - repair and timing at both corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60
     - slowest corner of the kit's library
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - fastest corner of the kit's library
   * - CORE_UTILIZATION
     - 40 %
     - the router converges in a few iterations
   * - PLACE_DENSITY
     - 0.60
     - platform default
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 2, 1
     - neighbouring pins left met1 shorts that the router did not clear
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with the multi-corner clock latencies
   * - SKIP_INCREMENTAL_REPAIR
     - 1
     - timing is repaired after the clock tree only
   * - DETAILED_ROUTE_ARGS
     - -no_pin_access, otherwise the defaults
     - the router reuses the access points of global routing
   * - NUM_CORES, TMPDIR
     - from nproc, /tmp
     - yosys's ABC can hang on a long TMPDIR

Pin access on this design costs about 4 CPU minutes on this machine, and the stock flow runs it once in global routing and again in detailed routing. Without repair after global routing the instances do not change between the two, so the second run is skipped.

flow/corners.tcl runs after the final report. It writes 6_corners.rpt with the worst setup and hold slack of each corner and the div_sync path at each corner, from the extracted parasitics.

Clocks and ports
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Clock
     - Period
     - Source
   * - ref_clk
     - 10 ns
     - port ref_clk, from the pulse generator's reference buffer
   * - div_out
     - 7 ns
     - port div_out, from the divider

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. Cell and net delays are derated by 5 % (0.95 early, 1.05 late). Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs load 20 fF.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Ports
     - Clock
     - Delay outside the logic
   * - addr, wdata, we
     - ref_clk
     - input, 0 to 2 ns
   * - rdata
     - ref_clk
     - output, 0 to 2 ns
   * - en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, clk_en, lock
     - ref_clk
     - output, 0 to 2 ns
   * - div_sync
     - ref_clk (falling edge)
     - output, 0 to 1 ns
   * - rst_n, slip
     - none
     - asynchronous, bounded below

div_sync is launched on the falling ref_clk edge and the divider restarts on the next rising-edge pulse. Its output delay of 1 ns leaves the logic 4 ns from the falling edge at the ref_clk port to the div_sync port, clock tree included. The remaining 1 ns before the rising edge covers the wire and the divider's restart.

Crossings
---------

No crossing is cut. Each is bounded by set_max_delay -ignore_clock_latency, and its hold check is removed with set_false_path -hold.

.. list-table::
   :header-rows: 1
   :widths: 35 25 10 30

   * - From
     - To
     - Bound
     - Reason
   * - div_out (Gray count)
     - frequency_counter.synchroniser.first
     - 7 ns
     - the bits arrive within one div_out period
   * - ref_clk (reference flag)
     - watchdog.synchroniser.first
     - 7 ns
     - as the Gray count, one period of the faster clock
   * - watchdog.idle_set_n
     - watchdog.reference_idle (set)
     - 7 ns
     - the flag is set without ref_clk and read back only through the synchroniser
   * - watchdog.reference_lost
     - watchdog.hold_pipe (set)
     - 7 ns
     - hold is set without ref_clk and released through hold_pipe
   * - ports div_out, slip
     - sample_synchroniser.first
     - 1 ns
     - div_out is sampled a quarter reference period from its edge in lock
   * - port rst_n
     - ref_reset, div_reset
     - 5 ns
     - asynchronous reset into the two reset synchronisers

Result
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Row
   * - violations
     - 0
     - flow_violations, at most 0
   * - setup_slack_ns
     - 0.066 (slow)
     - flow_setup_slack, at least 0
   * - hold_slack_ns
     - 0.100 (fast)
     - flow_hold_slack, at least 0
   * - div_sync_slow_ns
     - 2.54 ns
     - 4 ns from the falling edge
   * - div_sync_fast_ns
     - 0.94 ns
     - 4 ns from the falling edge

The figures come from the bench flow run through ``signoff sim`` on the present RTL. Yosys maps the logic onto 1,277 cells, and the routed block is 197 µm square with 18,042 µm² of cells (48 % after the flow's buffering). The other corner leaves 0.681 ns of setup slack (fast) and 0.298 ns of hold slack (slow).

An earlier run took 9.0 CPU minutes on one thread (signoff's environment gives nproc as 1), against the flow's share of 6 CPU minutes in CI, with 3.8 minutes in global routing, almost all of it pin access, and 2.9 in detailed routing. The run above took 3.6 CPU minutes, user and system time of the command and its children, on a machine that other runs shared.
