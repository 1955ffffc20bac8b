Design review
=============

The plan of the macro was reviewed before any circuit was drawn. The
reviewers worked concrete cases through the plan by reading and arithmetic
and reported only faults they could show. Every finding below was fixed in
the plan, and no limit of the specification was eased. A second reading of
the plan added R2-1 and R2-2. The last column names the run that covers each
finding today, or the step of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The delay line's PMOS bias leg switched off between reads, so the
       first read after a pause was late and, after a read, the taps could
       not fall back and ``sae`` stayed high.
     - serious
     - Both bias legs stay on whenever ``vdd`` is up.
     - ``delay_line`` bench: every code after back-to-back reads and after
       a 2 us pause, ``ibias`` at 8, 10 and 12 uA (row ``dl_first_tap``).
   * - DR2
     - One current-starved inverter a stage made every other tap inverted,
       so the guard code always picked a tap whose ``sae`` never rose.
     - serious
     - Each stage is a starved inverter followed by a plain inverter.
     - ``delay_line`` bench: all 16 codes, ``sae`` low at rest, delay
       rising with code (rows ``dl_step``, ``dl_rest``).
   * - DR3
     - ``wen`` and ``ren`` raced the predecoded address, so the previous
       row's word line glitched high at the slow corner.
     - serious
     - The enables come from a decoder replica one gate slower than the
       slowest predecoded line. The macro bench changes the address on
       every access.
     - ``macro`` bench: highest level of any unaddressed word line (row
       ``wl_unaddressed``, under 0.3 V).
   * - DR4
     - At the end of a write both bitlines fell while the far end of the
       word line was still open, pulling the new '1' node down.
     - serious
     - Write drivers hold ``d`` and ``!d`` until a replica of the far-end
       word line has fallen.
     - ``write`` bench: far-end ``wl`` below 0.3 V before a bitline has
       fallen 10% (row ``wl_release``).
   * - DR5
     - A '1' read between two discharging '0' columns lost its margin to
       coupling from the neighbouring read bitlines.
     - serious
     - Every ``rbl`` runs between static tracks, ``vref`` is 250 mV below
       ``vdd``, and the '1' margin is reported apart.
     - ``macro`` bench with the extracted array: worst margin of each
       side (``margin0_mv``, ``margin1_mv``, taken as R3-3 sets out).
   * - DR6
     - A read latch that powered up set, or a stale ``rep_q``, let the
       code-0 read pass, so the code came out too short.
     - serious
     - ``rst_n`` is released through two flip-flops and clears the read
       state, and the replica latch is cleared to 'fail' at the start of
       every calibration read.
     - ``upset`` bench: a start with the read latch set and ``rep_q`` at
       0, ``rst_n`` released 20 ps before a clock edge, against a clean
       calibration in the same deck (row ``upset_code``).
   * - DR7
     - Level-sensitive enable gates cut a write short on reset and fired
       both pulses when ``we`` and ``re`` were set together.
     - moderate
     - The mode is taken at the clock edge, write first, and the write
       pulse is a one-shot that always finishes.
     - ``reset_write`` bench: reset 0.5 ns into a write, and ``we`` with
       ``re`` (row ``reset_write``).
   * - DR8
     - The access budget left out the read-enable chain and used too fast
       a register.
     - moderate
     - The budget was redone with the kit's figures, and the macro bench
       prints the control delays beside the access time.
     - ``macro`` bench at every corner (``clk_ren_ns``, ``clk_rwl_ns``,
       ``clk_sae_ns``).
   * - DR9
     - Sixteen latches kicked the shared ``vref`` through 1 kOhm with no
       decoupling.
     - moderate
     - 1 pF of the kit's MIM capacitance on ``vref`` inside the macro.
     - ``latch`` bench (``kick_mv``) and the '0' margin of the ``macro``
       bench.
   * - DR10
     - CI time was undercounted.
     - moderate
     - The macro run's time is measured and set in ``minutes``, and planted
       faults go on short benches.
     - CPU times in the README.
   * - DR11
     - One guard code against mismatch at the slow corner left almost no
       margin.
     - moderate
     - The step is at least 0.2 ns at ss_cold and the replica sees the
       same neighbours as a data column.
     - ``delay_line`` bench (``step_min_ns``) and the ``read_slice``
       mismatch run (R2-2).
   * - DR12
     - The model could pick a code one away from the transistors' and
       miss the agreement row on that alone.
     - serious
     - The model takes the replica's pass time and the taps from block
       runs, and the model bench compares codes.
     - ``model`` bench at every corner (row ``model_code``), and the
       planted fault ``mux_taps_swapped``, which swaps the multiplexer
       inputs of taps 1 and 2.
   * - DR13
     - Precharge returned inside the latch's own resolution time, so the
       bitline swung back while the latch was still deciding.
     - moderate
     - Precharge returns only after a fixed delay of at least twice the
       latch resolution time at ss_cold.
     - ``timing`` bench (``sae_to_precharge_ns``, row
       ``precharge_return`` at least 1.0 ns at ss_cold, twice the
       499 ps resolution time of the widened sampled latch in the
       ``latch`` bench). It is 1.219 ns at ss_cold (schematic).
   * - R2-1
     - Slow silicon at -40 C is calibrated at 1.95 V and the supply then
       settles at 1.6 V with no new reset. The starved stages run on a
       fixed current and do not slow down with the supply, while the word
       line and bitline do, so a code chosen at 1.95 V can strobe too early.
     - serious
     - The system must reset, which recalibrates and keeps the data, after
       a supply or temperature change beyond the window given in the
       README. A macro run calibrates at one end of that window and reads
       at the other.
     - ``supply_step`` bench at ss_cold: calibration and writes at 1.95 V,
       reads after the supply has moved to 1.6 V (row ``supply_step``). The
       reads returned no error with a '0' margin of 152.8 mV with the
       first latch. With the sampled latch and the extracted array they still
       read without error, but the '0' margin fell to 8.7 mV against
       60 mV, so the case occurred again. The delay line's bias now takes
       a leg from ``vdd`` through a 60 kOhm poly resistor, so the strobe
       tracks the supply. The bench is split into ``supply_step_lower``
       and ``supply_step_upper`` (eight words each, run side by side), and
       both give 0 bit errors and a '0' margin of 96.5 mV (rows
       ``supply_step_margin_lower`` and ``_upper``, at least 60 mV;
       extracted array, CI run of commit afdc357). The temperature step
       is not simulated yet and is on the pending list.
   * - R2-2
     - No bench put mismatch on the read path, so the single guard code was
       never checked against the spread between the replica latch and a
       data latch.
     - moderate
     - A fixed-seed mismatch bench of one replica and one data read slice
       (cell, bitline load, latch, delay-line step). Four sigma of the
       difference in their earliest sense times must stay under one delay
       step at each corner.
     - ``read_slice`` bench, 30 samples at each corner (row
       ``read_slice_spread``, sigma under a quarter step). The sigma is
       0.045 steps at sf_cold to 0.125 at fs_hot (schematic, in ``signoff
       run signoff/faintleak.toml``), and the data column decides earlier
       than the replica on average.

Second review
-------------

After the first macro worked on the schematic, a second review read its
netlists and benches and the changed plan (successive-approximation
calibration, the shorter macro sequence, the run-time budget, the drawn
array and the sampled latch inputs). Every row below is fixed in the
circuit or the benches, except where the last column says otherwise. The
figures are from the last ``.ci/run`` (``signoff run
signoff/faintleak.toml``) with the drawn array extracted into every bench
that holds it, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The latch sampled only ``vref``, onto a capacitor matched to the
       estimated 35 fF bitline, so its threshold moved by about 4 mV for
       each femtofarad the drawn bitline differs, and a 20 fF bitline read
       a '1' 50 mV above ``vref`` as '0'.
     - serious
     - Both inputs are sampled through identical PMOS switches onto
       identical 35 fF MIM capacitors (``rbl_s``, ``vref_s``), so the
       pair's kickback meets the same capacitance on both sides whatever
       the bitline carries.
     - ``latch`` bench at all five corners with the bitline at its
       extracted 19 fF and at 13.3 and 24.7 fF (rows ``latch_offset``,
       ``latch_zero``, ``latch_one``). The threshold stays between
       +1.3 mV and +6.2 mV of ``vref`` and every decision is right. With
       the cross-coupled pair widened to 6 um and 3 um and the input
       pair to 6 um, the ``latch_mismatch`` bench gives an offset sigma
       of 6.08 mV at tt and 5.82 mV at ss_cold over 50 samples (row
       ``latch_offset_mismatch``, at most 15 mV; 11.9 mV and 9.6 mV
       before the widening). Schematic, CI run of commit afdc357.
   * - R3-5
     - With switches and tail on the same ``sae`` edge, the tail drew the
       pair's channel charge before a PMOS switch near ``vref`` had opened,
       which made the threshold depend on the bitline again at ff_hot.
     - serious
     - The tail and the reset devices run on ``sae_d``, ``sae`` delayed
       through two inverters, and the latch bench drives ``sae`` from the
       delay line's output stage into 17 latches and the 30 fF wire.
     - ``latch`` bench: ``switch_off_mv``, the least height of ``sae``
       above either input when ``sae_d`` rises through 10%, is 42.0 mV at
       ff_hot with a 13.3 fF bitline and higher everywhere else, and the
       threshold moves by at most 4.6 mV (sf_cold) over the bitline's range at any
       corner.
   * - R3-7
     - The replica latch took ``sae`` through a pass gate and sampled
       45 ps to 65 ps after the data latches at ss_cold, so calibration
       came out short.
     - moderate
     - The replica latch sits on the data latches' ``sae`` and its
       bitline on their ``pre_n``, on every read. ``timing_ctrl`` no
       longer has ``sae_rep`` or ``pre_rep_n``.
     - ``timing`` bench at every corner, every row met (row
       ``replica_control`` now counts calibration reads that
       ``clr_rep_n`` fails to clear), and the ``macro`` bench at every
       corner with 0 bit errors.
   * - R3-2
     - The read-slice row judged only the sigma of the replica-to-column
       difference, drove the replica latch from a source of its own and
       took the step at codes 7 to 8, while calibration picks low codes.
     - moderate
     - Both latches sit on one ``sae`` from the delay line's output stage,
       the bench finds each latch's earliest start by a shared bisection,
       and the step is the shorter of codes 1 to 2 and 2 to 3. The
       bitlines carry the extracted wiring of the drawn array.
     - ``read_slice`` bench, 30 samples at each corner at 10 uA: sigma
       under 0.25 step (row ``read_slice_spread``) and mean plus three
       sigma under 0.75 step (row ``read_slice_guard``), which together
       hold mean plus four sigma under one step. With the first sampled
       latch the sigma was 0.254 at fs_hot, a miss. The two latches'
       offsets set most of it, so the latch's pairs were widened. Now the
       sigma is 0.073 (ff_hot) to 0.150 (fs_hot) and mean plus three
       sigma at most 0.405 (fs_hot), in the CI run of commit afdc357 (the
       run before it lost three samples to ngspice's fallback for an
       initial solution, since mended). Outside CI, fs_hot with
       12 uA gives 0.150 and 0.402 (0.282 and 0.765 with the first latch
       on the fixed-bias line), and ss devices at 125 C and 1.6 V with
       12 uA give 0.155 and 0.423. The 8 uA and 12 uA runs at the other
       corners have not been repeated on the current design.
   * - R3-3
     - The reported margins were ``rbl`` against ``vref`` at the 50% point
       of ``sae``, after kickback had started, so the figure depended on
       where on the edge it was read.
     - serious
     - The margin is what the latch decides on: ``vref_s`` less ``rbl_s``
       (or the reverse for a '1') as the delayed tail clock ``sae_d``
       rises through 10% of ``vdd``, after the switches have opened.
     - ``macro`` bench at every corner (``margin0_mv``, ``margin1_mv``),
       row ``margin_zero`` at least 60 mV, four sigma of a latch offset
       whose sigma is held under 15 mV by ``latch_offset_mismatch``.
       The worst '0' margin is 132.6 mV (fs_hot) and
       the worst '1' margin 260.0 mV (ss_cold), with 0 bit errors at
       every corner (extracted array, CI run of commit afdc357).
   * - R3-4
     - In the supply-step bench the clock, the data pins and the
       reference stayed at the nominal level while the supply moved.
     - minor
     - Every pin source and the logic's bridges take their level from
       ``v(vdd)``, and ``vref`` is referred to the ``vdd`` node.
     - ``supply_step_lower`` and ``supply_step_upper`` at ss_cold (rows
       of the same names and their margin rows). Every source follows
       the ramp, and the reads return 0 bit errors with a '0' margin of
       96.5 mV, after the strobe was made to track the supply (see
       R2-1).
   * - R3-6
     - The run-time budget did not close: the macro sequence, the
       read-slice samples and a model-moving fault came to about 79
       minutes of eight cores against 60.
     - serious
     - The macro bench is cut to 64 accesses after a calibration of at
       most eight cycles, the sequence benches to the cycles their case
       needs, the read slice to one search of about 14 short runs a
       sample, and the faults sit on short benches.
     - CPU and wall times of the last ``.ci/run`` in the README. The
       macro-level decks run with device bypass, a 1 ns step cap and a
       truncation tolerance of 2, the sequences start 7 cycles after a
       release and the supply step runs as two benches side by side, the
       read slice parses once and closes its searches to 8 ps, and every
       whole-macro run, the model bench's and its fault's too, waits for
       one of five lock files, so nine jobs never hold more than five of
       them. The macro's corner runs take 25.4 to 30.6 minutes with five
       at once (35 allowed). Still over: the whole ``.ci/run`` took 67
       minutes (60 allowed), and a read-slice sample takes 49 s on
       average (20 allowed).
   * - R3-8
     - The alternating phase left word 15 either overwritten before it
       was read or never holding the inverse.
     - moderate
     - The order is R0, R1, W0, R2, W1, ..., R15, W14, W15, and
       ``benches/stimulus.tcl`` stops unless every word is read once with
       each pattern.
     - ``macro`` bench: 32 checked reads, power over the 30 strictly
       alternating cycles from R1 to W14.
   * - R3-9
     - Code 15 is never read, so a final 15 comes from k = 14 as well as
       from no pass at all.
     - minor
     - A final 15 is flagged (``cal_code_top``) and the checkerboard
       decides. The search takes at most eight cycles at every corner.
     - ``macro`` bench (row ``calibration_time``, ``cal_cycles`` at most
       8), and the ``logic`` bench over every k from 0 to 15 and no pass.

Third review
------------

With every row met on the extracted array, a third review read the circuits
and benches as a designer, read the verification (configuration, command
benches, measurement scripts and their tests, planted faults, the model's
inputs) and read the documents. The document findings are left to the
documents' own rework. The rows below were repaired in the circuit or the
benches, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The delay line's 60 kOhm supply leg and its own stages sped the line
       up with heat while the read slowed, so on fs a calibration at -40 C
       picked code 3, which left 0.031 ns over the slowest data column's
       need at 125 C, less than the replica-to-data spread that the guard
       code must also cover. On transistors, the read slice at fs_hot with
       one more read at code 3, placed after ``ren`` as the timing control
       places it, read the stored '0' as '1' in 7 of 30 samples (``make
       read_slice_code``, CI seed, schematic cells, on commit 134d318).
     - serious
     - The line's bias follows the read stack (see "Calibration after
       start-up" below): each stage takes 6% to 17% of its current from
       ``ibias`` and the rest from a copy of two read stacks in series, and
       each plain inverter has a low-threshold PMOS, so the stage slows
       with heat as a read does.
     - Rows ``temperature_window`` and ``temperature_march`` on the model
       at every process, over every ordered pair of calibration and read
       points of (-40 C, 125 C) x (1.6 V, 1.95 V). ``make
       read_slice_code`` on the fixed design (see "A code from a cold start
       that misreads at the hot end" under ``doc/failures/``).
   * - R4-2
     - The model timed the taps ahead of the multiplexer and the
       multiplexer at code 0 only, so the planted ``mux_taps_swapped`` moved
       only the transistors' code, and no circuit fault reached the model's
       own figures.
     - serious
     - The block runs time ``start`` to ``sae`` at every code through the
       real multiplexer (``benches/model_codes.sp``), and the model uses
       those times. The fault ``replica_read_stack`` draws and netlists the
       replica's read stack at twice a data cell's width. ``mux_taps_swapped``
       stays, caught now by the delay line's own bench.
     - ``replica_read_stack`` fails row ``temperature_march``: its
       parameter files give a shorter ``t_replica`` than the clean run's,
       and the model calibrates one code short at some points.
       ``mux_taps_swapped`` fails row ``dl_monotonic``.
   * - R4-3
     - A failed operating point falls back to ngspice's transient one with
       only notes in the log, which the command benches' error patterns
       did not catch, so a bench could pass on a lost ``.ic`` state.
     - serious
     - "Transient op started" voids a command bench's run. The upset bench,
       the read slice and the model slice check their start states before
       the first event and stop otherwise.
     - ``tests/deck.test`` on a log with the fallback and on one where
       source stepping converges; each check stopped a copy of its deck
       with one start state flipped.
   * - R4-4
     - The replica-clear rows loaded ``clr_rep_n`` with 3 fF, not a sense
       latch, and the upset case ran at tt only.
     - moderate
     - The timing bench clears a real ``sense_latch`` started at 'pass'.
       The clear's pull-up in the latch is 2 um, because at 1 um it
       stalled against the keeper at sf_cold. The upset rows run at tt,
       ss_cold and sf_cold.
     - ``timing`` at every corner (rows ``replica_control`` and
       ``replica_clear``); ``upset`` rows ``upset_code`` and
       ``upset_reads``.
   * - R4-5
     - The standby bench held a checkerboard, while an array of '0's
       leaks most through the read ports.
     - minor
     - Both solid patterns are run and the larger is reported.
     - ``standby`` at every corner, in both configurations.
   * - R4-6
     - The latch's mismatch run left out fs_hot, where the '0' margin is
       least, and several benches carried loads typed in from an earlier
       extraction.
     - minor
     - ``latch_offset_mismatch`` also at fs_hot, and the bench loads are
       restated from the extraction of the drawn array with their source.
     - ``latch_mismatch`` at tt, ss_cold and fs_hot; ``write`` on the
       extracted bitline loads.
   * - R4-7
     - A test of the access measurement passed when the worst of two reads
       was replaced by the first or the last, and a ``meas`` reused in a
       loop kept the previous value when an edge was missing.
     - minor
     - Known-answer tests with a worse first read and a worse second read,
       and every measure in a control loop set out of range first and
       checked.
     - ``tests/macro_measure.test``; the decks stop on a missing edge.
   * - R4-8
     - ``make``, the README's first command, stopped on a fresh clone,
       because the macro bench simulates the drawn array and the ``macro``
       target did not build it.
     - moderate
     - Every target that simulates the array builds the layout first.
     - ``make`` in a fresh clone with an empty HOME.

Calibration after start-up
--------------------------

Two fixes of R4-1 were open: a bias that follows the read stack, or a code
that follows the die through tracking reads in idle cycles. We took the
bias. It is a change inside one block, it needs no idle cycles and no new
mode, and it holds through a burst of accesses, where a tracking code would
rest on the bias anyway. The tracking code would have touched the logic, the
timing control's mode gates, every sense latch (a capture enable) and the
model, and it needs an idle cycle from the system every so often. R5-1, R5-2
and R5-6 below apply only to the tracking code and were not built.

The bias was studied on the delay line alone against a replica read, and
then on the model over every ordered pair of (-40 C, 125 C) x (1.6 V,
1.95 V) at each process. The tries and their figures are in "A code from a
cold start that misreads at the hot end" under ``doc/failures/``. A copy of
the read stack into the old bias diode was not enough, because the stage
itself sped up with heat at constant current. A low-threshold PMOS in the
plain inverter turned that round. With the copy and ``ibias`` into one
diode, the temperature pairs closed on fs but ff fell short on the pair
calibrated hot at 1.95 V and read cold at 1.6 V. With the copy on a diode of
its own, most of each stage's current, ff closed and sf fell short on the
same pair. The line follows the read in temperature, but a
fall of the supply slows the read by up to 1.7 times and the line by up to
1.55 times, so calibrations at 125 C and 1.95 V read at -40 C and 1.6 V are
the worst case on every process.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - A tracking read armed on a falling edge could run the next access
       at the tracking code.
     - serious
     - Not built: the tracking code was not chosen.
     - None.
   * - R5-2
     - A tracking read would rewrite ``dout``.
     - serious
     - Not built: the tracking code was not chosen.
     - None.
   * - R5-5
     - A small read-stack copy beside ``ibias`` tracks the supply too
       little, a long-channel copy over-tracks, and a calibration at 125 C
       and 1.6 V read at -40 C and 1.95 V had never been run.
     - moderate
     - The copy is two read stacks in series at the bit cell's 0.42/0.35.
       It sets 83% to 94% of each stage's current, and ``ibias`` the rest. The model runs every
       ordered pair of (-40 C, 125 C) x (1.6 V, 1.95 V) at every process.
     - Rows ``temperature_window`` and ``temperature_march``. The supply
       still falls short (``signoff/pending``).
   * - R5-6
     - A 4-bit tracking code would wrap at 15 and at 1.
     - moderate
     - Not built: the tracking code was not chosen.
     - None.

R5-3, R5-4 and R5-7 concern the drawn periphery and the top cell, a later
step of the work.

Review of the bias that follows the read stack
----------------------------------------------

One reviewer who had no part in the choice read the change against the
specification and worked the requested cases through it, by arithmetic and
with short runs of the delay line alone (operating points at the 20 points
of (tt, ss, ff, sf, fs) x (-40 C, 125 C) x (1.6 V, 1.95 V), the
``delay_line`` bench at ss_cold, the crossings ss_hot and ff_hot_low, and 30
mismatch samples at fs_hot). No whole-macro run was part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - On sf, a calibration at 125 C and 1.95 V read at -40 C and 1.6 V:
       the window at the calibrated code barely moves while ``t_data``
       grows 1.43 times, so the window left is about 0.06 ns against the
       0.114 ns that the read slice's spread asks of the guard code.
     - serious
     - Not fixed. The line needs more gain from the supply and less
       speed-up in the cold, for example a kit resistor leg beside the
       copy, or the tracking code.
     - Row ``temperature_window``, listed in ``signoff/pending``.
   * - R6-2
     - The copy's drain does not sit at a read's bias, as its note said:
       one PMOS diode drop below ``vdd`` leaves 0.37 V to 1.07 V across the
       four devices, which run in triode, at 0.30 to 0.46 of one read
       stack's current at its sense point.
     - moderate
     - The note states the drain and the share as measured. A
       low-threshold mirror diode would lift the drain near a read's, but
       it also lifts the copy's current in the cold at 1.6 V, which would
       worsen R6-1, so it was not taken.
     - Operating points of the line beside a read stack at the 20 points.
   * - R6-3
     - The stated share of ``ibias`` (a quarter) was wrong: ``ibias`` sets
       6% to 17% of each stage's current, 10% at tt.
     - minor
     - The notes, the README and the datasheet's bias entry state the
       share as measured.
     - Mirror currents from the operating points at five corners.
   * - R6-4
     - The line draws about 75 uA from ``vdd`` at tt where the old one drew
       37.5 uA, about 68 uW more, which the power budget did not count.
     - minor
     - Power is measured on the macro again.
     - Row ``power`` of the ``macro`` bench at tt.

Checked and found sound in this review: headroom of the starving devices
and the low-threshold plain inverter at 1.6 V and -40 C on ss and sf, the
bias's start-up (no self-biased node), ``ibias`` from 8 to 12 uA (the stage
current moves by 1.3% to 3.3%), recovery between reads, the steps under
mismatch at fs_hot, the crossings ss_hot and ff_hot_low, and the original
fs case, which now leaves about 0.35 ns where it left 0.031 ns.
