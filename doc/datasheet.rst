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
   **Temperature window after calibration: not yet in.** ngspice holds one
   temperature for a whole run, so no transistor bench calibrates at one
   temperature and reads at another. The window after which the system must
   reset the macro to recalibrate comes from the model bench's make target
   ``temperature_window``, which calibrates on one temperature's block figures
   and reads on another's. Its figure will be entered here from that run.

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
     - not yet in
     - model
     - comes from the model bench (``model``)
   * - Model calibrated code against the transistors
     - 
     - not yet in
     - model
     - comes from the model bench (``model``)
   * - Leakage at each corner in the model
     - 
     - not yet in
     - model
     - comes from the model bench (``model``)
   * - March C- errors on the model
     - 0
     - not yet in
     - model
     - comes from the model bench (``model``)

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
passed. Only the array is drawn. The decoders, drivers, latches, delay line,
timing and logic are not laid out yet, and the area of the whole macro is not
known.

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
