Logic
=====

The logic calibrates the ring's band bank, runs every acquisition and ratio change, watches lock and holds the register block. It is synthesisable SystemVerilog in rtl/, one module a file, with ilcm_logic as its top. The main clock is ref_clk. A small div_out domain counts the ring's divided output and watches the reference, and its counts reach ref_clk only through a unit-distance code and a two-flop synchroniser. Reset is asserted asynchronously and released through a two-flop synchroniser in each domain.

.. list-table:: Modules
   :header-rows: 1
   :widths: 25 10 65

   * - Module
     - Clock
     - Function
   * - ilcm_edge_counter
     - div_out
     - 10-bit count of div_out edges, registered in Gray code
   * - ilcm_watchdog
     - both
     - asserts hold when a flag that every reference edge clears stays set on div_out
   * - ilcm_frequency_counter
     - ref_clk
     - synchronises the Gray count and counts div_out edges over windows of 256 reference cycles
   * - ilcm_band_search
     - ref_clk
     - binary search of the band for each ratio, and the band table
   * - ilcm_lock_detector
     - ref_clk
     - equal samples, unequal samples, frequency count and slip flag
   * - ilcm_sequencer
     - ref_clk
     - start-up, acquisition, ratio change and loss of lock, and the analog top's controls
   * - ilcm_registers
     - ref_clk
     - register port and sticky flag
   * - ilcm_synchroniser, ilcm_reset_synchroniser
     - either
     - two-flop data and reset synchronisers

Ports
-----

The analog controls match the digital ports of circuits/ilcm.sp. Every output is a flip-flop output, except lock, pd_en and clk_en, which are also gated by the watchdog's hold so that they fall while ref_clk is stopped.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - main clock, the 100 MHz reference from pulsegen
   * - div_out
     - in
     - 1
     - divided ring output, clock of the counting domain
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously
   * - slip
     - in
     - 1
     - divider's slip flag, synchronised to ref_clk
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - register port, sampled on the rising edge of ref_clk
   * - rdata
     - out
     - 8
     - register read data, valid one ref_clk cycle after addr
   * - en
     - out
     - 1
     - bias enable, high from the first cycle after reset
   * - band
     - out
     - BAND_BITS
     - band bank code, where a higher code is slower
   * - strength
     - out
     - 3
     - injection strength code
   * - inj_en
     - out
     - 1
     - injection enable
   * - ratio
     - out
     - 2
     - divider ratio, 0 to 3 for 600 to 1200 MHz
   * - ipd_code
     - out
     - 2
     - detector current code
   * - pd_en
     - out
     - 1
     - detector enable, low to open the loop and hold Vctrl
   * - preset
     - out
     - 1
     - presets the filter to vmid
   * - div_sync
     - out
     - 1
     - divider restart, launched on the falling edge of ref_clk
   * - clk_en
     - out
     - 1
     - output clock enable of outbuf
   * - lock
     - out
     - 1
     - lock indication

BAND_BITS is a parameter (6), so that a seventh bank bit needs no change of the logic.

TRACK_CYCLES is a parameter too (128). The loop bench's settling run builds the logic through the test wrapper tb/ilcm_cosim_wrapper.sv with TRACK_CYCLES = 16, so that the strength and detector-code step falls inside the run.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 12 54

   * - Address
     - Register
     - Access
     - Reset
     - Bits
   * - 0
     - control
     - read, write
     - 0x07
     - [1:0] ratio (0 to 3 for 600, 800, 1000, 1200 MHz), [2] auto-recovery enable
   * - 1
     - strength
     - read, write
     - 0x74
     - [2:0] nominal strength, [6:4] acquisition strength
   * - 2
     - status
     - read, write 1 to clear
     - 0x00
     - [0] lock, [1] loss of lock (sticky, cleared by writing 1), [2] calibration failed, [3] calibrated, [7:4] sequencer state
   * - 3
     - table index
     - read, write
     - 0x00
     - [1:0] ratio whose table entry addresses 4 to 8 show
   * - 4
     - fast band
     - read
     - 0x00
     - band of the entry at or above the target
   * - 5
     - fast residual
     - read
     - 0x00
     - its count less 256, two's complement, in units of 1/256 of the target
   * - 6
     - slow band
     - read
     - 0x00
     - band of the entry below the target
   * - 7
     - slow residual
     - read
     - 0x00
     - its count less 256
   * - 8
     - detector code
     - read
     - 0x00
     - ipd_code used for the entry's ratio (0 to 3)
   * - 9
     - active band
     - read
     - 0x00
     - band now driven

Writes take effect on the next cycle. A write of the nominal strength applies at once in lock. Unused bits and addresses read as zero.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 6 12 44 38

   * - Code
     - State
     - Outputs
     - Leaves
   * - 0
     - START
     - preset, injection and detector off, clk_en low
     - to SEARCH after 256 cycles, for the bias and the preset to settle
   * - 1
     - SEARCH
     - band and ratio from the search, preset
     - to LOAD when the table is complete, to FAILED when an entry failed
   * - 2
     - FAILED
     - as START
     - only by reset
   * - 3
     - LOAD
     - chosen band, the ratio's detector code, inj_en, acquisition strength, detector off
     - to RESTART after 16 cycles
   * - 4
     - RESTART
     - as LOAD, with div_sync high for one reference period
     - to TRACK after 4 cycles
   * - 5
     - TRACK
     - preset released, detector on
     - to DETECT after 128 cycles
   * - 6
     - DETECT
     - nominal strength
     - to LOCKED when lock holds, to LOST after 2,048 cycles without it
   * - 7
     - LOCKED
     - lock, clk_en
     - to LOST on a loss of lock
   * - 8
     - LOST
     - detector off, lock and clk_en low, sticky flag set
     - to START with auto-recovery, else HOLD
   * - 9
     - HOLD
     - injection at nominal strength, detector off, Vctrl held
     - to START when auto-recovery is enabled

A ratio write in any state from LOAD to HOLD starts the acquisition of the new ratio at LOAD. A stopped reference in START or SEARCH restarts the start-up, and in any state from LOAD to LOCKED it leads to LOST. pd_en is high only in TRACK, DETECT and LOCKED, and only while the strength then applied is code 2 or more.

Band search
-----------

Each count settles for 8 cycles after the band is set and then counts div_out edges over 256 reference cycles, so a count of 256 is exactly on target and one count is 0.39 %. Six trials per ratio, starting at the middle code (32), keep each bit whose trial counts at least 256. The last kept trial and the last rejected trial are then the two bands that bracket the target, so no extra count is needed. Band 0 is counted in a seventh trial only when every trial was slow. The four ratios take about 70 µs with the start-up wait.

An entry fails when neither of its bands is within 10 counts (3.9 %, one band step) of the target. Calibration then fails, the status bit is set and the sequencer stays in FAILED with the loop open. An entry with one side missing (band 0 too slow, or the slowest band still fast) holds that single band, with its residual on both sides. The table keeps the fast band, a flag for a single band and the two residuals, and the slow band is read as the fast band plus one. Residuals saturate at −16 and +15 (6 %). A band within one count of the target may be counted on either side of it, so its entry can name the pair one band away, with the same band as the nearer one.

After a search the band of the pair nearer the target is loaded. On a ratio change the band whose residual is nearer the active band's residual is loaded, because Vctrl is kept and carries the same fractional correction to every band. Both rules use the sum of the pair's residuals against twice the reference residual (zero after a search), since the fast residual is never below the slow one.

Timing
------

Acquisition. The band is loaded with injection at the acquisition strength and the detector at the ratio's code. The code changes only here, while the loop is open, because a code step re-settles the detector's output mirror and its working-point trim for about 200 ns, which in a closed loop kicked Vctrl by 36 to 59 mV at 600 MHz. After 16 cycles, div_sync rises on a falling edge of ref_clk and stays high for one reference period, so the divider restarts on exactly one rising-edge pulse. Four cycles after the restart begins, the preset is released and the detector is enabled. After 128 more cycles (1.28 µs) the strength steps to its nominal code, and lock detection starts. Lock is asserted when 64 consecutive samples of div_out on ref_clk are equal and the last window counted 255 to 257 edges. The first window ends 256 cycles after the step, so lock follows a ratio write by 4.07 µs in the bench.

Ratio change. A register write loads the new ratio's band two cycles later and runs the same acquisition without the preset. clk_en stays high through a ratio change made in lock.

Loss of lock. In LOCKED, a slip flag, or a fourth unequal sample within any 64 consecutive cycles, leads to LOST one or two cycles later. The lock detector keeps the cycle numbers of the last three unequal samples for this, and drops each one 64 cycles after it. The watchdog keeps a flag in the ref_clk domain that the next reference edge clears. The div_out domain reads it through a synchroniser and sets it again, from a flip-flop and without a clock, once it has read it clear, so the ratio and phase of the two clocks cannot hide a running reference. hold is asserted when the flag has been read set in 8 consecutive div_out cycles, about 100 ns after the last reference edge at 100 MHz. While the reference runs, no run of reads with the flag set lasts longer than three div_out cycles and one reference period, so hold cannot assert with div_out below four times ref_clk. hold clears lock, pd_en and clk_en and shows the sticky flag at once, without a ref_clk edge. It is released two ref_clk cycles after the watchdog sees the reference again, and the sequencer then passes through LOST. clk_en stays low from reset or loss of lock until the selected ratio is locked again.

Note that the synchronisers put two to three cycles between div_out and the lock detector, so a slip is seen about 30 ns after the divider flags it.

Verification
------------

The logic bench (benches/logic.py, bench logic) lints the RTL with ``verilator --lint-only -Wall``, runs tb/ilcm_logic_bench.sv closed around the real-number model in Verilator, and runs the reset test tb/ilcm_reset_bench.sv in Icarus. The bench compiles tb/ilcm_synchroniser.sv in place of the RTL synchroniser. In it a bit that changed within 0.5 ns before the sampling edge arrives old or new at random (fixed seed), as a routed bus with unequal wire delays would deliver it. A Gray count then loses at most one count, while a binary count can arrive as any value. A monitor also checks that the synchronised count never steps back or jumps.

.. list-table:: Cases
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Checks
   * - start_up
     - each table entry holds adjacent bands either side of the target, with residuals within 2 counts of the model's frequency. Band choice, div_sync launch and width, preset release, strength and detector code steps, lock, and the model's offset below 100 ps
   * - registers
     - reset values, writes, reserved bits, status, table index, unused addresses
   * - ratio_change
     - all 12 changes, band matched by residual, Vctrl kept, clk_en high throughout, lock
   * - strength_zero
     - pd_en high at code 2, low at 1 and 0, Vctrl held
   * - drift
     - lock held while the ring drifts to +10 % and −10 % after calibration, with ratio changes at both ends
   * - slip
     - a single slip flag opens the loop, sets the sticky flag and holds Vctrl. The flag is cleared, and a ratio write re-acquires
   * - reference_stop
     - with the reference stopped for 1 µs, lock, pd_en and clk_en are low and the sticky flag is set while it is still stopped. Then a re-search and lock
   * - search_fast_ring, search_slow_ring
     - start-up with the ring 2.5 % fast and 2.5 % slow
   * - model_slip
     - a step of the ring by three times its nominal lock range makes the model's divider flag a slip: loop open and Vctrl held in HOLD, then a re-search and lock once auto-recovery is enabled
   * - unequal_samples
     - with the slip flag masked, the same step is caught by four unequal samples within 64 cycles
   * - calibration_fails
     - ring 35 % fast, so no band reaches 600 MHz: status bit set, loop open, FAILED within the calibration time, register port alive
   * - reset_in_STATE
     - reset in each of the ten states: outputs at their reset values at once, and a clean restart
   * - divided_reference
     - div_out from the bench at a sixth and at a twelfth of ref_clk, rising 0.2 ns after ref_clk and then midway between its edges, for 64 cycles each: hold never rises. With the reference then stopped and div_out still at a sixth, hold and the sticky flag are set within 16 div_out cycles, and hold is released within 8 after the restart
   * - monitors
     - count crossing, clk_en before lock, pd_en without injection

.. list-table:: Results (bench logic, tt parameter set tests/cases/model_tt.params, model)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - failures
     - 0
     - logic_bench, at most 0
   * - reset_unknowns
     - 0
     - logic_reset, at most 0

The bench takes about 50 CPU seconds, most of it in Verilator's C++ build. Other parameter sets can be given on its command line, and each then gets its own figure (failures_model_ss_hot, for example). The bench logic_crossings runs it around the sets fitted at ss, 1.71 V, −40 °C and at ff, 1.89 V, 125 °C (tests/cases/model_ss_cold.params and model_ff_hot.params), where vmid lies nearest the ends of the tuning range, and the row logic_bench_crossings holds its failures to 0. The planted fault tests/faults/logic_binary_count.patch carries the count across in binary. The bench then prints failures = 3: two table residuals are wrong and the crossing monitor finds the count jumping.

Yosys with the flow's ABC speed script maps the logic onto about 1,280 sky130_fd_sc_hd cells, 307 of them flip-flops (1,340 with BAND_BITS = 7). This synthesis was run outside the flow, with the typical library, before the watchdog was rebuilt on a reference flag, which has 8 flip-flops fewer than the count it replaced. OpenSTA on the same netlist mapped to the slow library (ss, 100 °C, 1.60 V), unplaced and unbuffered, with a 5 % derate, leaves 1.5 ns of setup slack on ref_clk at 10 ns and 3.4 ns on div_out at 7 ns. Its reset and watchdog nets still need the flow's buffering, and the routed figures are the flow's.
