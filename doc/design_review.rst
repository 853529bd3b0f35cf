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
     - The CPU times recorded in ``doc/design_notes.rst``.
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
