faintleak-sram datasheet
========================

faintleak-sram is a synchronous SRAM macro of 16 words by 16 bits on SKY130
(sky130A). It runs from 1.6 V to 1.95 V over -40 C to 125 C and keeps trim and
fault-log words in a sensor-hub chip. Each bit is a PPN 10T cell, whose two
inverters each stack two HVT PMOS over one NMOS to keep the leakage low at
125 C. The cell is written through an NMOS access pair and read through its
own two-NMOS port onto a single-ended read bitline, so a read leaves the stored
data alone.

A read discharges the read bitlines of the selected cells, and one StrongARM
latch per column compares each bitline with ``vref`` when the strobe ``sae``
arrives. The strobe comes from a 4-bit current-starved delay line biased by
``ibias``. The macro sets its own strobe delay after every reset. The
calibration logic reads a replica column, whose cell always discharges among
leaking neighbours, finds the shortest passing code by successive
approximation and adds one code of guard. The code therefore follows the die,
the supply and the temperature at the time of the reset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - Clock, rising edge, 50 MHz
   * - ``rst_n``
     - in
     - Active-low reset, asserted asynchronously and released through two
       flip-flops. Its release starts calibration.
   * - ``addr[3:0]``
     - in
     - Word address, registered on ``clk``
   * - ``din[15:0]``
     - in
     - Write data, registered on ``clk``
   * - ``we``, ``re``
     - in
     - Write and read enables, registered on ``clk``. A cycle with both is a
       write, and ``dout`` holds.
   * - ``dout[15:0]``
     - out
     - Read data, valid within the access time and held until the next read
   * - ``cal_done``
     - out
     - High once calibration has chosen a code. Reads and writes are ignored
       while it is low.
   * - ``vref``
     - analog in
     - Sense reference, ``vdd - 0.25 V`` through 1 kOhm, decoupled on the
       macro by 1 pF of MIM capacitance
   * - ``ibias``
     - analog in
     - Delay-line bias, 10 uA (plus or minus 20%) sunk by the macro
   * - ``vdd``, ``vss``
     - supply
     - 1.6 V to 1.95 V

Operation
---------

Every input is registered on the rising edge of ``clk``. The benches set each
input half a cycle ahead of the edge that registers it. Setup and hold times
at the pins have not been characterised, and a system should keep to the same
timing. Access runs from ``clk`` at 50% to the last ``dout`` bit at 50% of
``vdd``, with 10 fF on each output.

.. figure:: timing_sequence.png

   Reset, calibration, two writes and two reads at tt (1.8 V, 27 C). The
   search tries codes 7, 3, 1 and 2 and sets code 3. Word 0 is written with
   0x5555 and word 15 with 0xAAAA, and both are read back. Transistors with
   the extracted array and the calibration logic in d_cosim, bench
   ``timing_diagram`` (the model's short sequence), run outside CI by
   ``make plot_runs`` on the circuits of commit afdc357.

.. figure:: timing_read.png

   The read of word 0 from the same run. ``ren`` raises the read word line
   ``rwl0``, column 1 discharges its read bitline, and ``sae`` from the delay
   line strobes the latches. The latch of column 1 decides on its sampled
   bitline against its sampled ``vref``, and ``dout1`` falls.

.. list-table:: Modes
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Mode
     - Entered by
     - Word lines
     - Read bitlines
     - Write bitlines
   * - Standby
     - no enable, or the clock stopped at either level
     - all low
     - precharged to ``vdd``
     - both low
   * - Write
     - ``we`` at a clock edge, ``cal_done`` high
     - one ``wl`` pulse on the addressed row
     - precharged
     - ``din`` and its inverse from ``wen`` until the far end of ``wl`` has
       fallen, then both low
   * - Read
     - ``re`` without ``we`` at a clock edge, ``cal_done`` high
     - one ``rwl`` pulse on the addressed row, ended by ``sae``
     - precharge off during ``ren``, '0' cells discharge
     - both low
   * - Calibration
     - release of ``rst_n``, one replica read a cycle
     - as a read
     - as a read, the replica's result kept
     - both low
   * - Reset
     - ``rst_n`` low
     - low, a write pulse in flight finishes
     - precharged
     - both low

The delay-line bias is on in every mode. A write pulse is a one-shot that ends
by itself. A reset or a pin change during a write lets it finish, and a
stopped clock leaves every word line low.

Integration
-----------

Bias
   ``vref`` and ``ibias`` come from the system. The benches take ``vref``
   0.25 V below ``vdd`` through 1 kOhm, where it follows the supply, and sink
   10 uA into ``ibias``. The delay line's rows hold from 8 uA to 12 uA of
   ``ibias``, and the whole-macro benches run at 10 uA.

Reset and calibration
   Hold ``rst_n`` low until the supply, ``vref`` and ``ibias`` have settled,
   and release it with the clock running. After the release the logic makes
   four replica reads, one a cycle, and ``cal_done`` rises at most eight
   cycles after the release (6.05 cycles at every corner in the macro runs).
   Reads and writes are dropped at the register inputs until ``cal_done`` is
   high. The system must wait for it, or count eight cycles, before its first
   access. Every bench registers its first access 7.5 cycles after the
   release. A new reset starts a new search, which is how the macro is
   recalibrated. Calibration never writes, and the stored words survive a
   reset. If no code passes, the search ends at code 15 and ``cal_done``
   still rises, which keeps the system from being locked out.

Supply steps
   The code fits the supply at the time of calibration. A code chosen at
   1.95 V was run with reads after the supply had settled at 1.6 V, without a
   new reset, at ss_cold. Both halves of that case (``supply_step_lower`` and
   ``supply_step_upper``, extracted array, CI run of afdc357) read with zero
   bit errors at code 3 and a '0' margin of 96.5 mV, against 60 mV of latch
   offset at four sigma. The opposite step, calibration at 1.6 V and reads at
   1.95 V, calibrates to code 4 and only costs access time (zero bit errors,
   '0' margin 417.5 mV, access 2.635 ns, ``supply_step_lower`` with
   ``--at vdd=1.95 --at cal_vdd=1.6``, run outside CI at ss_cold only).

Temperature
   The code fits the die temperature at the time of calibration. A rise of at
   most 100 C after calibration needs no reset, and a fall never does. A
   system whose die has warmed by more than 100 C since the last reset must
   reset the macro to recalibrate, and the stored words survive it. After a
   fall the code is longer than needed, so access stays at the calibration
   temperature's.

   ngspice holds one temperature for a whole run, so the window comes from the
   model. The model bench's block runs were made at -40 C, 0 C, 27 C, 85 C and
   125 C for each process at its sign-off supply, and the model calibrated on
   each temperature's parameters and ran March C- on every other's, with zero
   errors in every pair. Heating narrows the sense window, because the read
   path slows with temperature more than the delay line does. The least window
   left over the slowest data column's need is 0.031 ns, on fs calibrated at
   -40 C and read at 125 C. The model has no mismatch, and the read slice's
   spread at fs_hot asks about 0.114 ns of the guard code (mean plus four
   sigma). The fs case calibrated at -40 C keeps that much up to about 65 C,
   so the window is set at a rise of 100 C. The figures are from the model on
   the model bench's block runs (read slice on the extracted array's own
   cells), ``make temperature_window``, run outside CI. The tables are in
   "Temperature window after calibration", section Result.

Calibration logic
   The logic is a block of its own beside the core, 1547.7 um2 of sky130hd
   standard cells on a die of 58.8 um by 58.8 um from the stock OpenROAD flow.
   It samples ``rep_q`` and moves ``code`` on the falling edge of ``clk``, so
   each port path is half a cycle long. ``rep_q`` may settle up to 7.5 ns
   after the rising edge, which covers a replica read that passes at code 14
   at ss_cold with 8 uA of ``ibias``, because the logic forms both outcomes of
   each read ahead and ``rep_q`` only selects between them. ``code`` settles
   2.0 ns before the rising edge and holds for 7.0 ns after it, past the
   ``sae`` of the read that uses it. The port timing and its reasons are in
   "Calibration logic: layout flow and reset test", section Port timing.

Results
-------

Unless a row says otherwise, the figures come from the last CI run, of
commit afdc357 (``make check``, which runs ``signoff run`` on
``signoff/faintleak.toml`` and then on ``signoff/faintleak_array.toml``).
"Extracted" means the schematic core with the
capacitance-only extraction of the drawn array, and "schematic" means the
leaf schematics with estimated wire loads. ``signoff sim
signoff/faintleak.toml BENCH --corner CORNER`` repeats any row.

.. list-table:: Whole macro at each corner, extracted array, ``macro`` bench, CI run of afdc357
   :header-rows: 1
   :widths: 14 18 12 8 14 14 12

   * - Corner
     - Conditions
     - Access (ns)
     - Code
     - '0' margin (mV)
     - '1' margin (mV)
     - Power (mW)
   * - tt
     - tt, 1.8 V, 27 C
     - 2.3737
     - 3
     - 212.4
     - 267.0
     - 0.480
   * - ss_cold
     - ss, 1.6 V, -40 C
     - 3.9537
     - 4
     - 178.2
     - 260.0
     - 0.365
   * - ff_hot
     - ff, 1.95 V, 125 C
     - 1.9485
     - 3
     - 303.4
     - 274.8
     - 0.800
   * - sf_cold
     - sf, 1.6 V, -40 C
     - 3.5851
     - 4
     - 173.2
     - 261.8
     - 0.354
   * - fs_hot
     - fs, 1.6 V, 125 C
     - 3.0019
     - 4
     - 132.6
     - 268.5
     - 0.437

The macro bench calibrates, writes the checkerboard to every word, reads each
word before writing its inverse over it, and reads all 16 words back at
50 MHz, with the address changing on every access. A margin is the sampled
``vref`` less the sampled bitline for a '0', and the reverse for a '1', taken
as the latch's delayed tail clock rises through 10% of ``vdd``. Power is the
supply power over 30 strictly alternating read and write cycles.

.. list-table:: Rows of the specification and of the project
   :header-rows: 1
   :widths: 30 16 20 11 23

   * - Figure
     - Limit
     - Result
     - Netlist
     - Bench, corners, run
   * - Bit errors, checkerboard and inverse on all 16 words
     - 0
     - 0 at every corner
     - extracted
     - ``macro``, five corners, CI afdc357
   * - Read access after calibration
     - at most 5 ns, stretch 3.5 ns at tt
     - 3.954 ns (ss_cold), 2.374 ns (tt)
     - extracted
     - ``macro``, five corners, CI afdc357
   * - ``cal_done`` after the release of ``rst_n``
     - at most 8 cycles
     - 6.05 cycles at every corner
     - extracted
     - ``macro``, five corners, CI afdc357
   * - Worst '0' sense margin
     - at least 60 mV
     - 132.6 mV (fs_hot)
     - extracted
     - ``macro``, five corners, CI afdc357
   * - Supply power, 50 MHz, alternating reads and writes
     - at most 0.6 mW at tt
     - 0.480 mW
     - extracted
     - ``macro``, tt, CI afdc357
   * - Highest unaddressed word line
     - at most 300 mV
     - 19.9 mV (ff_hot)
     - extracted
     - ``macro``, five corners, CI afdc357
   * - Array standby current
     - at most 4 uA
     - 0.0867 uA (ff_hot)
     - extracted
     - ``standby``, five corners, CI afdc357
   * - Code and reads after a start with the read latch set
     - same code as a clean reset
     - code 3, 0 bit errors
     - extracted
     - ``upset``, tt, CI afdc357
   * - Bit errors after a reset 0.5 ns into a write, and ``we`` with ``re``
     - 0
     - 0
     - extracted
     - ``reset_write``, tt, CI afdc357
   * - '0' margin, calibration at 1.95 V and reads at 1.6 V
     - at least 60 mV
     - 96.5 mV, 0 bit errors
     - extracted
     - ``supply_step_lower``, ``supply_step_upper``, ss_cold, CI afdc357
   * - Hold static noise margin
     - at least 250 mV
     - 531.6 mV (sf_cold)
     - schematic
     - ``hold``, five corners, CI afdc357
   * - Hold static noise margin, worst of 50 mismatch samples
     - at least 150 mV
     - 605.3 mV
     - schematic
     - ``hold``, tt, CI afdc357
   * - Write margin, worst of 50 mismatch samples
     - at least 300 mV
     - 555.8 mV
     - schematic
     - ``write``, ss_cold, CI afdc357
   * - Data retention voltage
     - stretch, at most 900 mV
     - 228.5 mV
     - schematic
     - ``retention``, tt, CI afdc357
   * - Latch threshold against ``vref``, bitline 13.3 to 24.7 fF
     - within 20 mV
     - 6.2 mV (tt, 13.3 fF)
     - schematic
     - ``latch``, five corners, CI afdc357
   * - Latch threshold, sigma of 50 mismatch samples
     - at most 15 mV
     - 6.08 mV (tt), 5.82 mV (ss_cold)
     - schematic
     - ``latch_mismatch``, tt and ss_cold, CI afdc357
   * - Shortest delay step, ``ibias`` 8 to 12 uA
     - at least 0.2 ns at ss_cold and sf_cold, 0.05 ns at all
     - 0.248 ns (sf_cold), 0.166 ns (ff_hot)
     - schematic
     - ``delay_line``, five corners, CI afdc357
   * - Shortest delay step, worst of 30 mismatch samples
     - at least 0.05 ns
     - 0.132 ns (fs_hot)
     - schematic
     - ``delay_line_mismatch``, four corners, CI afdc357
   * - Data column's sense time after the replica's, sigma of 30 samples
     - at most 0.25 step
     - 0.150 step (fs_hot)
     - schematic
     - ``read_slice``, five corners, CI afdc357
   * - The same, mean plus three sigma
     - at most 0.75 step
     - 0.405 step (fs_hot)
     - schematic
     - ``read_slice``, five corners, CI afdc357
   * - ``sae`` to precharge on again
     - at least 1.0 ns at ss_cold
     - 1.219 ns
     - schematic
     - ``timing``, ss_cold, CI afdc357
   * - Model read access against the transistors
     - within 15% at each corner
     - 1.37% (ff_hot)
     - model
     - ``model``, five corners, outside CI
   * - Model calibrated code against the transistors
     - the same code
     - the same at every corner
     - model
     - ``model``, five corners, outside CI
   * - March C- errors on the model
     - 0
     - 0 at every corner
     - model
     - ``model``, five corners, outside CI
   * - Unknown output bits after reset, RTL and gate netlist
     - 0
     - 0
     - logic
     - ``reset``, outside CI
   * - Routing violations of the logic
     - 0
     - 0
     - logic
     - ``flow``, outside CI
   * - Setup and hold slack of the logic, worst of slow and fast
     - at least 0
     - 0.199 ns and 0.160 ns
     - logic
     - ``flow``, outside CI

.. figure:: access_corners.png

   Read access at each corner, ``macro`` bench on the extracted array, CI
   run of afdc357 (``doc/macro_corners.txt``).

.. figure:: code_corners.png

   Calibrated code at each corner, from the same runs.

.. figure:: delay_codes.png

   Delay line, ``start`` to ``sae`` against code at 10 uA of ``ibias``, the
   printed ``delay_code0_ns`` to ``delay_code15_ns`` of the ``delay_line``
   bench (schematic) at the five corners, run outside CI by
   ``make plot_runs`` on the circuits of commit afdc357. The steps match the
   CI run's figures above. Calibration picks code 3 or 4, about 1.0 ns to
   2.1 ns after ``start``.

.. figure:: hold_butterfly.png

   Hold butterflies of ``ppn10t`` with the largest square in each lobe,
   ``hold`` bench (schematic) at fs_hot, where the stacked PMOS is weakest
   against the NMOS leakage, and at sf_cold, where the margin is lowest of the
   five corners. Run outside CI by ``make plot_runs``. The margins equal the
   CI run's.

Area
----

The drawn array, 16 rows of 16 data cells and the replica column beyond a
``vss`` strap, covers 4974 um2 (78.99 um by 62.72 um with the implant
overhang), or 19.4 um2 a data bit. A cell is 4.47 um by 3.92 um. The figure is
``faintleak_array.area_um2`` of ``signoff run signoff/faintleak_array.toml``
in the CI run of afdc357, whose DRC (Magic and KLayout) and LVS (netgen)
passed. The calibration logic is placed and routed on its own die of 58.8 um
by 58.8 um (3457 um2), with 1547.7 um2 of standard cells (section Calibration
logic). The decoders, drivers, latches, delay line and timing control are not
laid out yet, so the area of the whole macro is not known.

.. figure:: faintleak_array.png

   The drawn array, ``make picture``.

Standby current
---------------

The array alone at its standby levels (word lines low, read bitlines at
``vdd``, write bitlines low), ``standby`` bench on the extracted array, CI run
of afdc357:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Array standby current (uA)
     - 0.0025
     - 0.0018
     - 0.0867
     - 0.0019
     - 0.0520

The limit is 4 uA. The periphery's idle current, which includes the delay
line's bias legs that stay on in every mode, is not measured by any bench yet.

Model
-----

The real-number model, ``faintleak_model`` in SystemVerilog for Icarus,
contains the calibration logic itself and times every read from delays
measured in block runs at the same corner. A read's window is ``sae`` less
``ren`` at the read's code. The replica passes when the window is at least
``t_replica``, and a stored '0' reads as '1' when it is shorter than
``t_data``, the window that the slowest data column needs. The ``model``
bench makes the block runs, writes the parameter file and runs March C- on
the model with both data backgrounds (0x0000 and 0x5555). It then runs the
model's short sequence (calibration, two writes and two reads) on transistors
with the extracted array, and compares the model's code and worst access
with that run's.

.. list-table:: The model's parameters and the block runs that give them
   :header-rows: 1
   :widths: 28 54 18

   * - Parameter
     - Block run
     - Netlist
   * - ``t_clk_ren``, ``t_clk_start``
     - Timing control with its mode registers, the decoder replica and the
       core's loads, ``clk`` to ``ren`` and to ``start``
     - schematic
   * - ``stage0`` to ``stage15``
     - The same run, ``start`` to every delay-line tap
     - schematic
   * - ``t_mux``, ``t_replica``, ``t_data``, ``t_sae_dout``, ``t_sae_rep``
     - Read slice on the extraction's own cells of row 0, data column 15 and
       the replica column, with the wiring of every line: the multiplexer,
       the earliest windows at which the replica and the data column pass,
       and the latch outputs
     - extracted
   * - ``leak_ua``
     - The array at standby, as the ``standby`` bench holds it
     - extracted

.. list-table:: Model against the short macro run at each corner, ``model`` bench, run outside CI
   :header-rows: 1
   :widths: 14 18 26 14 14 14

   * - Corner
     - Code, model / macro
     - Access, model / macro (ns)
     - Access error (%)
     - March C- errors
     - ``t_replica`` (ns)
   * - tt
     - 3 / 3
     - 2.347 / 2.363
     - 0.66
     - 0
     - 0.552
   * - ss_cold
     - 4 / 4
     - 3.918 / 3.949
     - 0.76
     - 0
     - 0.874
   * - ff_hot
     - 3 / 3
     - 1.913 / 1.940
     - 1.37
     - 0
     - 0.438
   * - sf_cold
     - 4 / 4
     - 3.543 / 3.588
     - 1.27
     - 0
     - 0.767
   * - fs_hot
     - 4 / 4
     - 2.956 / 2.989
     - 1.10
     - 0
     - 0.795

The limit on access is 15% at each corner. The code must be the same,
because one delay step is 15% to 18% of the access time at the fast corners,
so a model one code off would miss the access row on that alone. The planted
fault ``mux_taps_swapped`` swaps the multiplexer inputs of taps 1 and 2. The
transistors then calibrate to code 2 at tt and read with bit errors, while the
model stays at code 3, and the code row fails.

Calibration logic
-----------------

The logic, ``faintleak_ctrl``, holds 18 flip-flops and the arithmetic of the
successive-approximation search. It is taken through the stock OpenROAD flow
on sky130hd and timed on its routed and extracted layout with the kit's slow
(ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty views and a 5%
derate. The reset test runs it in Icarus from power-up with every flip-flop
unknown, on the RTL and on a gate netlist that Yosys makes from it, and counts
every output bit that is X or Z at either clock edge.

The self-checking bench runs the logic inside the model in Icarus, on the
typical parameter file, and moves the replica's pass time so that the replica
first passes at each code from 0 to 15, and once never. For each it checks
the four codes that the search tries, the final code (one above the first
passing code, 15 at most) and ``cal_done`` within eight cycles of the release
of ``rst_n``. It also resets the logic during the third calibration read,
checks that a pass on the first read does not carry over to the reads after
it, and checks that a cycle with ``we`` and ``re`` writes and leaves ``dout``
alone and that accesses before ``cal_done`` are dropped. The planted fault
``ctrl_no_guard`` leaves out the guard code and fails it.

.. list-table::
   :header-rows: 1
   :widths: 34 14 32 20

   * - Figure
     - Limit
     - Result
     - Bench, run
   * - Routing violations: detailed router, antenna check, KLayout DRC of
       the GDS
     - 0
     - 0 (0, 0, 0)
     - ``flow``, outside CI
   * - Setup slack, worst of slow and fast
     - at least 0
     - 0.199 ns, slow, ``rep_q`` to ``code[0]``
     - ``flow``, outside CI
   * - Hold slack, worst of slow and fast
     - at least 0
     - 0.160 ns, fast, ``release_sync[0]`` to ``release_sync[1]``
     - ``flow``, outside CI
   * - Setup slack at fast, hold slack at slow
     - 
     - 1.786 ns, 0.656 ns
     - ``flow``, outside CI
   * - Standard-cell area
     - 
     - 1547.7 um2 in 187 cells, die 58.8 um by 58.8 um
     - ``flow``, outside CI
   * - Unknown output bits after reset, RTL / gate netlist
     - 0
     - 0 / 0, over 445 clock edges each
     - ``reset``, outside CI

The area counts every placed cell but fill, tap cells and antenna diodes, so
it includes the clock tree, the port buffers and the cells that timing repair
added. ``signoff sim signoff/faintleak.toml flow --corner tt`` and ``reset
--corner tt`` repeat these. Neither depends on a transistor corner, so signoff
files their rows under tt. The flow settings are in "Calibration logic: layout
flow and reset test", section The flow.

Checks that do not apply
------------------------

The macro holds no feedback amplifier. The sense latch is a clocked
regenerative comparator, reset between reads, and the delay line is a chain of
starved inverters without a loop, so there is no stability row. The bias
(``ibias`` and ``vref``) comes from the system, and no block in the macro
biases itself, so there is no self-biased start-up to show.

Plots
-----

``make plots`` redraws the PNGs above with ``doc/plots.tcl`` and gnuplot. It
takes each curve from the first of its sources that holds it: the folder of a
whole ``signoff run`` (``build/signoff/faintleak``), then the runs of ``make
plot_runs`` (``build/plots/blocks`` and ``build/plots/sequence``), then the CI
run's macro figures in ``doc/macro_corners.txt``. After a CI-like ``make
check``, ``make plots`` therefore draws access, code, the butterflies and the
delay line from that run.
