Design review
=============

The plan of blendfold was reviewed against its specification before design
work started, by working concrete cases through it by hand and with small
numerical models. No circuit was simulated in the review. Each finding below
keeps its failing case, its severity, the fix that the plan now carries, and
the test or run that covers it. A finding whose cover is not built yet names
the part of the work that will cover it, and that part stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At vd = +3.5 LSB, S0 to S3 are positive, so n = 4 and a fine position
       p = n gave code 36 for code 35. Code 0 could never occur, and code 63
       was 2 LSB wide.
     - Serious
     - p = n - 1 when fine[0] is 1, else 31 - n, and
       m = floor((16 q + 23 - p) / 32), which also centres the coarse
       tolerance at 8 LSB either way.
     - The Icarus test of ``make test`` (every code centre and 8 LSB of
       over-range against floor(vd / LSB) + 32), and the codes rows.
   * - R2
     - The end folds had no outer neighbour, so end crossings moved by 0.64 to
       0.85 LSB at 27 C and about twice that at 85 C. Code 5 came out for
       code 7 at vd = -24.98 LSB.
     - Serious
     - One real cell one fold beyond each end of every folder, a ladder of 24
       segments from 0.625 V to 1.375 V, and a model built from single cells.
     - The codes staircase through codes 1 to 15 and 48 to 62, the sndr row
       at ff_hot, and the model (not built yet).
   * - R3
     - The SNDR record started while ready was low, so 12 of 64 samples were
       code 0 and the SNDR read about 0 dB.
     - Serious
     - Every whole-converter bench raises en at its start and measures from
       clock 21. The conversion run is 85 clocks.
     - The conversion, codes and active benches, whose read-back refuses any
       measured clock with ready low.
   * - R4
     - One diode branch charging 7 pF of tail gates at ss_cold took about
       500 ns to reach 99 % of the tail current.
     - Serious
     - One tail line per folder with its own diode branch, and a start-up
       boost that ends at bias_good.
     - The bias bench at every corner (bias_startup), and the wake bench.
   * - R5
     - Nothing cleared the logic on a supply ramp with en high, so the counter
       could power up at 14 and raise ready over an unbiased folding stage.
     - Serious
     - bias_good gates ready, and low bias_good clears the synchroniser, ready
       and code.
     - The wake bench's supply-ramp case (ready_glitches), and the Icarus test
       that drops bias_good with every register at 1 and the clock stopped.
   * - R6
     - The CI run needed about 350 CPU-minutes against 240.
     - Serious
     - A run table in the plan, 300 ns power-down runs, faults aimed at short
       benches, and CPU times measured on the first landing.
     - The CPU times in the design notes (Run times and size).
   * - R7
     - The offset budget of 3.75 to 4.05 mV read above 4.7 mV with 2 to 9 %
       probability over 30 seeds.
     - Minor
     - A 3.4 mV budget, with comparator input pairs of about 12 um2 and tails
       of 40 um2.
     - The offset row.
   * - R8
     - The current budget left out comparator switching and the
       transmission-gate drive.
     - Minor
     - The budget was recomputed to 840 uA.
     - The active_current row.
   * - R9
     - Interpolation strings equal to the folder load cut the gain at S0 to
       0.63 of gm RL.
     - Minor
     - Each string at least four times the folder load.
     - The folding_stage bench (gain_s0) and the offset row.
   * - R10
     - The reference path and its switches cost full scale, and an nfet_01v8
       passing 0.75 V had about 0.08 V of overdrive at ss_cold.
     - Minor
     - reft and refb through 10 ohm, lvt switches sized by DC sweeps at
       ss_cold, and refb at 0.625 V.
     - The rows hold_switch_resistance and ladder_switch_drop at every
       corner, and the end levels of the codes staircase.
   * - R11
     - A wake input exactly on transition 32 has no defined settled code.
     - Minor
     - The wake input sits at the centre of code 32.
     - The wake bench.
   * - R12
     - Over-range beyond 8 LSB folds back (code 16 at vd = -48 LSB).
     - Minor
     - The limit of 8 LSB is stated, and two over-range comparators are
       planned.
     - The Icarus test's over-range cases up to 8 LSB.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With en low and both ladder switches left on by a polarity slip, about
       40 uA flows from reft through the ladder into refb. Summing the signed
       pin currents gives +40 uA from reft and -40 uA from refb, so the sum
       reads leakage only and both power-down rows pass.
     - Serious
     - The power-down bench clips each pin's delivered current at zero before
       the sum.
     - The powerdown_current row, and a planted fault that swaps the ladder's
       en and enb.
   * - S2
     - With en tied high and vdd ramping with clk stopped, only low en could
       clear the registers, so ready could power up high with a random code.
     - Serious
     - Low bias_good clears the synchroniser, ready and code asynchronously,
       and only its release is synchronised.
     - The Icarus test (every register at 1, bias_good falling with the clock
       stopped), and the wake bench's supply-ramp case.

Findings of the review of the first whole run
---------------------------------------------

The first whole converter on transistors was run again on a clean clone,
its netlists, benches and notes were read and its schematics were opened.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With vd held at +30.47 LSB at tt, the comparators' reset edge lifts the
       common mode of S15 from 1.1 V to 1.8 V, the output reset releases
       while that kick is on, and S15 reads -0.3 mV at the next strobe where
       settled it would read +3.5 mV. sndr reads 26.3 dB and codes 2 LSB at
       ss_cold, and codes 1 to 3 and 60 to 62 are one code off at tt and
       ff_hot.
     - Serious
     - The comparator resets itself as soon as its output latch holds the
       decision, so nothing in it moves at the falling clock edge (common
       mode at the reset release from 314 mV to 1.5 mV on an interpolation
       node at tt). The output reset releases a few gate delays after the
       hold starts, and the coarse pairs' reset switches are weak
       (0.42 um by 4 um), because their hard short took the coarse cells'
       current out of F0 and left it slow to settle. The whole run of
       commit eeeb6dd on the extracted folding stage reads sndr 34.44,
       35.03 and 34.21 dB and codes 0, 1 and 1 LSB at tt, ss_cold and
       ff_hot. The codes row is met at its limit. At ff_hot ten codes
       still read one code off, nine of them outer codes towards mid-scale,
       because the folding stage's outer crossings sit up to 0.36 LSB
       outwards (design notes, Code errors at ff_hot), and that is not
       fixed.
     - The sndr and codes rows at every corner, and the codes_probe bench,
       which lists every wrong comparator decision of the staircase.
   * - F2
     - Tails at a gm/I near 13 per volt and a loaded gain of 0.49 put the
       offset of the centre crossing at 6.97 mV against 4.7 mV.
     - Serious
     - Tails of W 6 um and L 7.5 um (gm/I near 7 per volt), loads of
       480 um2, and a comparator pair of 16 um2 per device whose offset is
       1.23 mV. The offset bench holds the extracted folding stage and reads
       4.16 mV over the 30 seeds in the whole run of commit eeeb6dd (3.56 mV
       with every block on its schematic, from ``signoff sim`` with
       ``--schematic --samples 30``). Not fixed: a netlist that shifts the
       seeds' draws read 5.24 mV, and the folder and comparator parts add
       in quadrature to about 4.9 mV on either draw, so the row is met on
       its configured draw only (design notes, Centre-crossing offset).
     - The offset row.
   * - F3
     - The sign-off took 234 to 250 CPU-minutes, and 98 minutes on a slower
       machine, where the ss_cold conversion passed its 60-minute limit.
     - Serious
     - Every whole-converter deck uses KLU with gear integration, device
       bypass and a 0.5 ns maximum step, about a third of the CPU time of
       Sparse with gear integration and a 0.2 ns step. The staircase codes
       of the two are equal at tt and ff_hot. At ss_cold this setting reads
       codes 60 and 61 one high where the other reads none, and at tt three
       of the 64 sine codes differ by one (34.47 against 35.11 dB), so the
       codes are not equal at every corner, and the kept setting reads the
       larger error (design notes, Solver and time step). The trapezoidal
       rule stopped on a time step too small with the new folding stage.
       The conversion, staircase and stuck-bias benches run the logic as
       XSPICE gates of the same cells with their pin loads, and the first
       two start converting at clock 10 with en high from the start and the
       gates' edge counter full. The wake records end a few clocks after
       ready, the active record 8 clocks after the wake-up, and the offset
       bench finds the folder's crossing from three DC points. The folding
       stage's extraction merges parallel fingers. The whole run of commit
       d964def took 127.6 CPU-minutes and 21 min 47 s on eight cores, with
       the ss_cold conversion its longest run at 9.5 minutes. Against the
       transistor logic its staircase codes are equal at every corner, and
       four to five of the 64 sine codes differ by one at each corner
       (33.99 against 34.44 dB at tt, design notes, Logic in the long
       records).
     - The CPU times in the design notes (Run times and size).
   * - F4
     - The SNDR record's noise source leaves out the comparators' own noise,
       so the figure is optimistic by an unknown amount.
     - Moderate
     - The comparator_noise bench estimates 198 uV rms at a comparator
       input at tt from .noise at the evaluation bias weighted by the
       integration window (``signoff sim signoff/blendfold.toml
       comparator_noise --corner tt``, comparator schematic). Referred to the input through the loaded gain
       and the settled share of the hold it is 0.55 mV, and the conversion
       bench's seeded source now carries 0.99 mV with the extracted folding
       stage (0.823 mV) and kT/C, and says that the figure is an estimate.
     - The conversion bench and the comparator_noise bench.
   * - F5
     - The leaf schematics are grids of devices joined only by net labels,
       and a reader cannot see the StrongARM, its latch or the transmission
       gate. xschem/folding_stage.py carries a second copy of the sheet
       writer.
     - Moderate
     - Every leaf schematic is now a drawing, with devices placed by
       function, joined by wires and with pins at the edge. The folding
       stage draws each folder as a column of cells with the interpolation
       strings between the columns, and every generator uses the one
       drawing writer in xschem/sheet.py.
     - ``make schematic-test``, which regenerates every generated sheet and
       compares it with the committed one.
   * - F6
     - Three figures in the design notes came from decks that were not in
       the repository.
     - Minor
     - The hold bench reproduces the hold error with the dummies, and the
       reset_release and codes_probe benches keep the runs behind the new
       notes. Figures from runs that are not kept say so.
     - Reading the design notes.

Findings of the model, logic bench and flow
-------------------------------------------

These came from the runs of the real-number model, the logic bench and the
flow. No separate reviewer worked cases through the changed encoder window
of M1: it changes a constant of the encoder, not the topology or the clock
timing, and the logic bench and the Icarus test of ``make test`` are its
only checks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At vd = -39.25 LSB (7.25 LSB below full scale) the model reads code
       23 with ideal parameters and with those of tt, and the folding
       stage's DC sweep at tt gives code 23 at -39 LSB on the transistors,
       because the end folds' fine crossings drift by about 2 LSB beyond
       the range. The top end reads code 40 from +39.25 LSB.
     - Serious
     - The MSB window is 19 when no coarse bit is set and 27 when all three
       are, and stays 23 otherwise, which keeps 4 LSB of coarse tolerance at
       the end folds and about 12 LSB of over-range.
     - The logic bench (a ramp from -40 to +40 LSB in quarter LSB, and
       every fold boundary in eighth LSB).
   * - M2
     - The model reads 37.5 to 37.6 dB on the conversion record at tt where
       the transistors read 34.0 dB, a gap of 3.5 dB against 1.5 dB.
     - Serious
     - The model takes each folder's settled share at the strobe and each
       signal's offset near its crossings (design notes, Model agreement).
     - The conversion bench's model_gap_db (the model_agreement row).
   * - M3
     - Icarus ran the model with a parameter file it had not read, printed
       an error on each line and exited with 0.
     - Moderate
     - The names are read as bit vectors, an unknown name stops the run,
       and the record runner fails on any error that vvp prints.
     - ``tools/model_parameters.py`` (run_record).
   * - M4
     - At ss, 1.62 V and 85 C the conversion read 30.76 dB, because the
       59 um2 pairs' common sources lagged large steps.
     - Serious
     - Pairs of 43 um2 at W/L 30.
     - The sndr_slow_hot row.
