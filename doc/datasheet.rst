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
   ``make plot_runs`` on the circuits of commit afdc357. That run had the
   logic from before it formed both outcomes of each read ahead, which changes
   no cycle of the search, and the earlier solver settings (500 ps step cap, no
   bypass). The same sequence in the CI rehearsal of ac91d93 (``model``
   bench) also sets code 3 and reads both words within 2.362 ns.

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
   ``ibias``, and the whole-macro benches run at 10 uA. ``ibias`` sets 6% to
   17% of each delay stage's current, and an on-chip copy of the bit cell's
   read stack the rest, so a change of ``ibias`` by 20% moves the delay by a
   few percent.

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
   ``supply_step_upper``, extracted array, CI rehearsal of e2f39d5) read with
   zero bit errors at code 4 and '0' margins of 167.9 mV and 169.2 mV, against
   60 mV of latch offset at four sigma. The opposite step, calibration at
   1.6 V and reads at 1.95 V, was last run on the 60 kOhm line, where it
   calibrated to code 4 and only cost access time (``supply_step_lower`` with
   ``--at vdd=1.95 --at cal_vdd=1.6``, outside CI, at ss_cold only).

Temperature
   The code chosen at any temperature reads correctly at any other. ngspice
   holds one temperature for a whole run, so this comes from the model: the
   model bench also makes its block runs at -40 C and 125 C, each at 1.6 V and
   1.95 V, at the corner's process, and the model calibrates at each of these
   points and runs March C- at every other (rows ``temperature_window`` and
   ``temperature_march``). The delay line takes most of its current from a
   copy of the bit cell's read stack, so the strobe slows with heat as the
   read does. On fs, a calibration at -40 C read at 125 C leaves about a third
   of a nanosecond over the slowest data column's need, where the first
   calibrated macro left 0.031 ns. A fall in temperature leaves a longer code
   than needed, so access stays at the calibration temperature's.

   Open: a calibration at 125 C and 1.95 V read after the die has cooled to
   -40 C and the supply has fallen to 1.6 V leaves less than the read
   slice's spread asks of the guard code on sf (row ``temperature_window``,
   listed in ``signoff/pending``), because a falling supply slows the read
   more than the line. No pair returns a March C- error on the model at any
   process.

Calibration logic
   The logic is a block of its own beside the core, 1547.7 um2 of sky130hd
   standard cells on a die of 60.5 um by 60.5 um from the stock OpenROAD flow.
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

Unless a row says otherwise, the figures come from the CI rehearsal of
e2f39d5, a ``.ci/run`` in a fresh clone of commit e2f39d5 with an empty HOME,
which runs ``make check`` (``signoff run`` on ``signoff/faintleak.toml`` and
then on ``signoff/faintleak_array.toml``). Runs made by hand beside it held
whole-macro slots, so its macro runs at ss_cold and ff_hot waited past their
50 minutes and were stopped, and the run was not complete when these tables
were written. The ss_cold and ff_hot rows of the macro come from ``signoff sim
signoff/faintleak.toml macro --corner ss_cold,ff_hot`` on the same circuits,
and a row that the rehearsal had not reached names its own run. The
rehearsal of 44d57e6 gave the same macro and model figures at all five
corners, and the read slice's sigma and mean plus three sigma come from it,
because its read slice starts the data latch at 'fail' (rows ``read_slice_*``).
"Extracted" means the schematic core with the capacitance-only extraction of
the drawn array, and "schematic" means the leaf schematics with estimated
wire loads. ``signoff sim signoff/faintleak.toml BENCH --corner CORNER``
repeats any row.

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 14 14 16 20

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.6
     - -40
     - high
   * - ff_hot
     - ff
     - 1.95
     - 125
     - low
   * - sf_cold
     - sf
     - 1.6
     - -40
     - high
   * - fs_hot
     - fs
     - 1.6
     - 125
     - low

.. list-table:: Whole macro at each corner, extracted array, ``macro`` bench, CI rehearsal of e2f39d5 (ss_cold and ff_hot run alone)
   :header-rows: 1
   :widths: 11 9 11 8 12 14 21 11

   * - Corner
     - Bit errors
     - Access (ns)
     - Code
     - ``cal_done`` (cycles)
     - '0' / '1' margin (mV)
     - ``clk`` to ``ren`` / ``rwl`` / ``sae`` (ns)
     - Power (mW)
   * - tt
     - 0
     - 2.3402
     - 3
     - 6.05
     - 187.0 / 266.8
     - 1.2462 / 1.3861 / 2.0159
     - 0.550
   * - ss_cold
     - 0
     - 3.9101
     - 4
     - 6.05
     - 168.3 / 259.8
     - 2.0514 / 2.2648 / 3.4280
     - 0.397
   * - ff_hot
     - 0
     - 2.0168
     - 3
     - 6.05
     - 376.8 / 274.8
     - 0.9628 / 1.0771 / 1.7414
     - 0.920
   * - sf_cold
     - 0
     - 3.3949
     - 4
     - 6.05
     - 122.3 / 261.7
     - 1.8992 / 2.0887 / 2.9891
     - 0.399
   * - fs_hot
     - 0
     - 3.0817
     - 3
     - 6.05
     - 179.5 / 268.2
     - 1.4856 / 1.6635 / 2.6309
     - 0.494

The macro bench calibrates, writes the checkerboard to every word, reads each
word before writing its inverse over it, and reads all 16 words back at
50 MHz, with the address changing on every access. A margin is the sampled
``vref`` less the sampled bitline for a '0', and the reverse for a '1', taken
as the latch's delayed tail clock rises through 10% of ``vdd``. The timing
steps are the latest of the 32 reads, each from ``clk`` at 50% to the signal
at 50%. Power is the supply power over 30 strictly alternating read and write
cycles. The specification sets it at tt only, and the other corners are
printed by the same bench.

The macro-level decks run with KLU, device bypass, a 1 ns step cap and a
truncation tolerance of 2 for the XSPICE bridges. Against a 200 ps cap at
tolerance 1 without bypass, these settings read access within about 30 ps and
the margins within 9 mV ("Whole-macro runs too slow, and a looser time step
that read wrong", section Third cut). The ``upset`` deck runs without bypass,
because bypass can settle a power-up state falsely and that state is its
subject. Against the CI run of afdc357, which had a 500 ps cap and no bypass,
access moved by at most 6.1 ps and the margins by at most 1.1 mV, and every
corner kept its code.

.. list-table:: Rows of the specification and of the project
   :header-rows: 1
   :widths: 30 16 20 11 23

   * - Figure
     - Limit
     - Result
     - Netlist
     - Bench, corners
   * - Bit errors, checkerboard and inverse on all 16 words
     - 0
     - 0 at every corner
     - extracted
     - ``macro``, five corners
   * - Read access after calibration
     - at most 5 ns, stretch 3.5 ns at tt
     - 3.910 ns (ss_cold), 2.340 ns (tt)
     - extracted
     - ``macro``, five corners
   * - ``cal_done`` after the release of ``rst_n``
     - at most 8 cycles
     - 6.05 cycles at every corner
     - extracted
     - ``macro``, five corners
   * - Worst '0' sense margin
     - at least 60 mV
     - 122.3 mV (sf_cold)
     - extracted
     - ``macro``, five corners
   * - Supply power, 50 MHz, alternating reads and writes
     - at most 0.6 mW at tt
     - 0.550 mW
     - extracted
     - ``macro``, tt
   * - Highest unaddressed word line
     - at most 300 mV
     - 20.1 mV (ff_hot)
     - extracted
     - ``macro``, five corners
   * - Array standby current, the larger of all '0' and all '1'
     - at most 4 uA
     - 0.0907 uA (ff_hot)
     - extracted
     - ``standby``, five corners
   * - Code and reads after a start with the read latch set
     - same code as a clean reset
     - the same code and 0 bit errors at all three
     - extracted
     - ``upset``, tt, ss_cold and sf_cold
   * - Bit errors after a reset 0.5 ns into a write, and ``we`` with ``re``
     - 0
     - 0
     - extracted
     - ``reset_write``, tt
   * - '0' margin, calibration at 1.95 V and reads at 1.6 V
     - at least 60 mV
     - 167.9 mV (words 0 to 7), 169.2 mV (words 8 to 15), 0 bit errors
     - extracted
     - ``supply_step_lower``, ``supply_step_upper``, ss_cold
   * - Hold static noise margin
     - at least 250 mV
     - 531.6 mV (sf_cold)
     - schematic
     - ``hold``, five corners
   * - Hold static noise margin, worst of 50 mismatch samples
     - at least 150 mV
     - 605.3 mV
     - schematic
     - ``hold``, tt
   * - Write margin, worst of 50 mismatch samples
     - at least 300 mV
     - 555.8 mV
     - schematic
     - ``write``, ss_cold
   * - Far-end ``wl`` closed before a write bitline has fallen 10%
     - at least 0 ps
     - 114.8 ps (ff_hot)
     - schematic
     - ``write_release``, five corners
   * - Data retention voltage
     - stretch, at most 900 mV
     - 228.5 mV
     - schematic
     - ``retention``, tt
   * - Latch threshold against ``vref``, bitline 13.3 to 24.7 fF
     - within 20 mV
     - 6.2 mV (tt, 13.3 fF)
     - schematic
     - ``latch``, five corners
   * - Latch threshold, sigma of 50 mismatch samples
     - at most 15 mV
     - 6.01 mV (tt), 5.84 mV (ss_cold), 5.60 mV (fs_hot)
     - schematic
     - ``latch_mismatch``, tt, ss_cold and fs_hot
   * - Shortest delay step, ``ibias`` 8 to 12 uA
     - at least 0.2 ns at ss_cold and sf_cold, 0.05 ns at all
     - 0.229 ns (sf_cold), 0.183 ns (tt)
     - schematic
     - ``delay_line``, five corners
   * - Shortest delay step, worst of 30 mismatch samples
     - at least 0.05 ns
     - 0.159 ns (tt; the other corners were left out of the rehearsal by a
       dropped corner list, since restored)
     - schematic
     - ``delay_line_mismatch``, five corners
   * - Data column's sense time after the replica's, sigma of 30 samples
     - at most 0.25 step
     - 0.106 step (sf_cold)
     - schematic
     - ``read_slice``, five corners
   * - The same, mean plus three sigma
     - at most 0.75 step
     - 0.292 step (sf_cold)
     - schematic
     - ``read_slice``, five corners
   * - ``sae`` to precharge on again
     - at least 1.0 ns at ss_cold
     - 1.221 ns
     - schematic
     - ``timing``, ss_cold
   * - Model read access against the transistors
     - within 15% at each corner
     - 1.76% (ff_hot)
     - model, extracted
     - ``model``, five corners
   * - Model calibrated code against the transistors
     - the same code
     - the same at every corner
     - model, extracted
     - ``model``, five corners
   * - March C- errors on the model
     - 0
     - 0 at every corner
     - model
     - ``model``, five corners
   * - Array leakage in the model
     - 
     - 0.0907 uA (ff_hot)
     - extracted
     - ``model``, five corners
   * - The model's replica lead over the slowest data column
     - at most 0.25 step
     - 0 step or less at every corner
     - model, extracted
     - ``model``, five corners
   * - Least window left over the pairs of (-40 C, 125 C) x (1.6 V, 1.95 V)
     - at least 0.114 ns
     - 0.053 ns (sf), 0.149 ns (tt), open
     - model, extracted
     - ``model``, five corners
   * - March C- errors on the model over those pairs
     - 0
     - 0 at every corner
     - model, extracted
     - ``model``, five corners
   * - Failures of the logic's self-checking bench
     - 0
     - 0
     - logic
     - ``logic``
   * - Unknown output bits after reset, RTL and gate netlist
     - 0
     - 0
     - logic
     - ``reset``
   * - Routing violations of the logic
     - 0
     - 0
     - logic
     - ``flow``
   * - Setup and hold slack of the logic, worst of slow and fast
     - at least 0
     - 0.199 ns and 0.160 ns
     - logic
     - ``flow``

In the rehearsal's run of the planted faults, ``ppn_stack_gate`` failed the
hold row (96.3 mV at ff_hot), ``ctrl_no_guard`` the logic bench (19
failures) and ``mux_taps_swapped`` the row ``dl_monotonic`` (code 2 faster
than code 1 at every corner, by up to 0.285 ns at ss_cold). The run of
``replica_read_stack`` had not ended when this was written. Its model bench
runs at tt and ss_cold gave a replica lead of 0.529 step and 0.516 step
against 0.25 (row ``replica_lead``), and on a patched copy outside the
rehearsal fs_hot gave 0.715 step (worked out from the parameter files of the
model bench's block runs, whose macro runs were stopped). The
layout fault of the array is unchanged, and the array's configuration had
not run when this was written.

.. figure:: access_corners.png

   Read access at each corner, ``macro`` bench on the extracted array, CI
   rehearsal of ac91d93, with the delay line before its bias followed the
   read stack; not redrawn since. The same figures are kept in
   ``doc/macro_corners.txt`` for a plot without the run folder.

.. figure:: code_corners.png

   Calibrated code at each corner, from the same runs.

.. figure:: delay_codes.png

   Delay line, ``start`` to ``sae`` against code at 10 uA of ``ibias``, the
   printed ``delay_code0_ns`` to ``delay_code15_ns`` of the ``delay_line``
   bench (schematic) at the five corners, CI rehearsal of ac91d93, with the
   delay line before its bias followed the read stack; not redrawn since.

.. figure:: hold_butterfly.png

   Hold butterflies of ``ppn10t`` with the largest square in each lobe,
   ``hold`` bench (schematic) at fs_hot, where the stacked PMOS is weakest
   against the NMOS leakage, and at sf_cold, where the margin is lowest of the
   five corners, CI rehearsal of ac91d93.

Area
----

The drawn array, 16 rows of 16 data cells and the replica column beyond a
``vss`` strap, covers 4974 um2 (78.99 um by 62.72 um with the implant
overhang), or 19.4 um2 a data bit. A cell is 4.47 um by 3.92 um. The figure is
``faintleak_array.area_um2`` in the CI rehearsal of ac91d93, whose first
configuration extracted the array and found it to match its netlist uniquely
in netgen. The rehearsal stopped before ``signoff run
signoff/faintleak_array.toml``, so the array's DRC (Magic and KLayout), its
LVS in that configuration and its planted layout fault were last run in the
CI run of afdc357, which ended ``SIGNOFF PASS faintleak_array``. The layout
scripts have not changed since.

The calibration logic is placed and routed on its own die of 60.5 um by
60.5 um (3660 um2), with 1547.7 um2 of standard cells (section Calibration
logic). The decoders, drivers, latches, delay line and timing control are not
laid out yet, so the area of the whole macro is not known.

.. figure:: faintleak_array.png

   The drawn array, ``make picture``.

Standby current
---------------

The array alone at its standby levels (word lines low, read bitlines at
``vdd``, write bitlines low), ``standby`` bench on the extracted array, run
one corner at a time with ``signoff sim signoff/faintleak.toml standby``. The
bench writes every cell through the write ports in its initial solution, runs
all '0' and then all '1', and reports the larger. A stored '0' leaves each read
stack with one device off, a stored '1' with two, so all '0' leaks most:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - All '0' (uA)
     - 0.0025
     - 0.0019
     - 0.0907
     - 0.0019
     - 0.0524
   * - All '1' (uA)
     - 0.0025
     - 0.0019
     - 0.0824
     - 0.0019
     - 0.0516

The limit is 4 uA at ff_hot. The checkerboard that the bench held before gave
0.0867 uA at ff_hot in the CI rehearsal of ac91d93. The model bench's own
standby run of the array reads the same deck, and it was not rerun. The
periphery's idle current, which includes the delay line's bias legs that stay
on in every mode, is not measured by any bench yet.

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
   * - ``t_start_sae0`` to ``t_start_sae15``
     - ``start`` to ``sae`` at each code: the same run's time from ``start``
       to the code's tap, plus the time from that tap to ``sae`` through the
       multiplexer and output buffer in a run of the delay line alone, 16
       reads in a row at codes 0 to 15
     - schematic
   * - ``t_replica``, ``t_data``, ``t_sae_dout``, ``t_sae_rep``
     - Read slice on the extraction's own cells of row 0, data column 15 and
       the replica column, with the wiring of every line: the earliest
       windows at which the replica and the data column pass, and the latch
       outputs
     - extracted
   * - ``leak_ua``
     - The array at standby, as the ``standby`` bench holds it
     - extracted

.. list-table:: Model against the short macro run at each corner, ``model`` bench, CI rehearsal of e2f39d5
   :header-rows: 1
   :widths: 12 14 22 12 12 14 14

   * - Corner
     - Code, model / macro
     - Access, model / macro (ns)
     - Access error (%)
     - March C- errors
     - ``t_replica`` (ns)
     - ``leak_ua`` (uA)
   * - tt
     - 3 / 3
     - 2.3162 / 2.3404
     - 1.034
     - 0
     - 0.552
     - 0.00251
   * - ss_cold
     - 4 / 4
     - 3.8671 / 3.8910
     - 0.614
     - 0
     - 0.874
     - 0.00187
   * - ff_hot
     - 3 / 3
     - 1.9728 / 2.0081
     - 1.758
     - 0
     - 0.437
     - 0.0907
   * - sf_cold
     - 4 / 4
     - 3.3546 / 3.3747
     - 0.596
     - 0
     - 0.768
     - 0.0019
   * - fs_hot
     - 3 / 3
     - 3.0444 / 3.0709
     - 0.863
     - 0
     - 0.796
     - 0.0524

The model's access is the latest of its March C- reads, and the macro's the
latest of the short run's two reads. The model's ``cal_done`` comes 6.00
cycles after the release, against 6.05 cycles on transistors, since the
model's logic has no gate delays.

The limit on access is 15% at each corner. The code must be the same, because
one delay step is 15% to 18% of the access time at the fast corners, so a
model one code off would miss the access row on that alone. The block runs
time every code through the multiplexer, so the planted fault
``mux_taps_swapped`` now moves the model's code as it moves the transistors',
and the delay line's own row ``dl_monotonic`` catches it. The planted fault
``replica_read_stack`` is caught by the row ``replica_lead`` of the
``model_lead`` bench, which repeats the block runs without the standby run and
runs the model's March C- on them (section Results).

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
     - Bench
   * - Routing violations: detailed router, antenna check, KLayout DRC of
       the GDS
     - 0
     - 0 (0, 0, 0)
     - ``flow``
   * - Setup slack, worst of slow and fast
     - at least 0
     - 0.199 ns, slow, ``rep_q`` to ``code[0]``
     - ``flow``
   * - Hold slack, worst of slow and fast
     - at least 0
     - 0.160 ns, fast, ``release_sync[0]`` to ``release_sync[1]``
     - ``flow``
   * - Setup slack at fast, hold slack at slow
     - 
     - 1.786 ns, 0.656 ns
     - ``flow``
   * - Standard-cell area
     - 
     - 1547.7 um2 in 187 cells, die 60.5 um by 60.5 um
     - ``flow``
   * - Unknown output bits after reset, RTL / gate netlist
     - 0
     - 0 / 0, over 445 clock edges each
     - ``reset``
   * - Failures of the self-checking bench
     - 0
     - 0
     - ``logic``

The figures are from the CI rehearsal of ac91d93, and the paths and the die
from its flow logs. The area counts every placed cell but fill, tap cells and
antenna diodes, so it includes the clock tree, the port buffers and the cells
that timing repair added. ``signoff sim signoff/faintleak.toml flow --corner
tt`` (and ``reset``, ``logic``) repeats a row. No bench of the logic depends
on a transistor corner, so signoff files their rows under tt. The flow
settings are in "Calibration logic: layout flow and reset test", section The
flow.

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
rehearsal's macro figures in ``doc/macro_corners.txt``. The PNGs here were
drawn with the CI rehearsal's ``build/signoff/faintleak`` as the first source,
so access, code, the delay line and the butterflies come from that run, and
the timing diagrams from ``build/plots/sequence``. Each PNG names its sources
in a text chunk.
