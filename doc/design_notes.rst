Design notes
============

These notes keep the sizing runs behind each block and every design failure
met on the way, with its cause and fix. Each figure names the run that made
it. ``signoff sim`` runs are on the schematic with the kit's models at the
named corner.

Sizing runs
-----------

Reference ladder switches
   The plan asks for a drop under 0.5 % of the 0.75 V ladder span (3.75 mV)
   across each power-down switch. A DC run of the switches alone at ss_cold
   with 42 uA gave 2.95 mV for a pfet_01v8_lvt of W = 80 um and 2.75 mV for an
   nfet_01v8_lvt of W = 30 um. In the ladder bench
   (``signoff sim signoff/blendfold.toml reference_ladder``) the worst drop
   of the two then read 3.56 mV at ff_hot, where the low resistor corner
   raises the ladder current, so the switches were widened to 96 um and
   36 um, which read 2.38 mV at ss_cold, 2.63 mV at tt and 2.97 mV at ff_hot.

Transmission gate
   The plan asks for under 200 ohm from 0.7 V to 1.3 V at ss_cold. A DC sweep
   of one gate at ss_cold in 0.1 V steps gave a peak of 733 ohm at 0.9 V for
   W = 16 um and 32 um, 231 ohm for 40 um and 100 um, and 146 ohm for 50 um
   and 160 um, where both devices are weak at mid-rail. The cell uses 48 um
   and 160 um. The sample_hold bench, sweeping in 10 mV steps with 10 uA
   drawn, reads 180 ohm at ss_cold, 52 ohm at tt and 36 ohm at ff_hot
   (``signoff sim signoff/blendfold.toml sample_hold``).

Track delay
   A first delay chain of four inverters with L = 2.5 um gave t_nov of 8.1 ns
   at ff_hot and 24.8 ns at ss_cold, which leaves no track time at ss_cold.
   Delay goes with the square of L, so L = 1 um now gives 1.50 ns at ff_hot
   and 2.53 ns at ss_cold, from comparator clock to track at half swing, in a
   run of clock_phases loading sample_hold. The strobe chain that now comes
   before it has four inverters of L = 1.1 um (section Settling at the
   strobe, Clock timing). Six of L = 1 um left 4.86 ns of track at ss_cold,
   too little margin for a full-scale step, and five inverted the strobe
   (Design failures).

Input-referred noise
   The noise bench reads 0.823 mV at tt on the extracted folding stage,
   with a loaded gain at S0 of 0.45 (``signoff sim signoff/blendfold.toml
   noise --corner tt`` at commit efabda9). The comparators' 198 uV at
   their inputs (comparator_noise bench at tt), referred to the input
   through that gain and a settled share of about 0.8 at the strobe, adds
   0.55 mV, so the conversion bench's seeded source carries 0.99 mV. With
   the tails of 7.7 uA and the longer loads of commit 654572f the bench
   read 0.745 mV with a gain of 0.50, and the source carried 0.89 mV. With
   the earlier folder pairs of 59 um2 the bench read 0.729 mV on the
   extraction and 1.027 mV on the schematic (``--schematic``), with a gain
   of 0.49 in both. The cause of that difference was not analysed. The
   extraction loads the outputs with more capacitance than the schematic's
   wire estimates, which narrows the band over which the noise is
   integrated, and is the likely one. The conversion bench takes the
   extracted figure, because its record runs on the extraction.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that
the supply and temperature ranges allow: ss at 1.62 V and 85 C, ff at
1.62 V and -40 C, sf and fs at 1.8 V and 27 C, sf at 1.62 V and -40 C, fs at
1.98 V and 85 C, and ss and ff with resistors and capacitors opposite to the
transistors (ss with low, ff with high). The runs used a configuration of
these corners in a scratch folder with the benches and cells of
``signoff/blendfold.toml``, and a second scratch configuration for the
bias, which added tt at 1.62 V and 85 C and at 1.98 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Worst crossed corner
     - Result
   * - sample_hold (sample_hold)
     - switch_ohm, at most 200
     - 180.1 ohm (ss, res and cap low)
     - met
   * - reference_ladder (reference_ladder)
     - switch_drop_mv, at most 3.75
     - 3.15 mV (ss, res and cap low)
     - met
   * - clock_phases and sample_hold (hold)
     - hold_error_lsb, at most 0.25
     - 0.054 LSB (sf)
     - met
   * - comparator (comparator)
     - wrong_decisions, 0
     - 0 at every crossing
     - met
   * - bias (bias)
     - startup_ns, at most 200
     - 122.4 ns (fs, 1.98 V, -40 C, supply ramp)
     - met, after three mends (below)
   * - folding_stage (folding_stage, extracted)
     - crossing_error_lsb, at most 0.5
     - 0.508 LSB (fs, 1.98 V, 85 C), 0.484 LSB (ss, 1.62 V, 85 C)
     - missed at fs, not a row
   * - whole converter (conversion_phase, sixteen phases)
     - sndr_db, at least 32
     - 32.48 dB (ss, 1.62 V, 85 C, with high resistors and capacitors, at
       28.59 degrees)
     - met, the sndr_slow_hot and sndr_slow_hot_phase rows

The first five rows ran before the tails were raised to 9 uA (Design
failures, Phase of the slow-hot record), and were not repeated. The folding stage row ran on
the layout of commit efabda9, and the whole converter row is the sweep of
commit 48d11dc.

The bias first read 223.5 ns at tt, 1.98 V and -40 C, where a release glitch
of about 1 ns reached -1.06 %. Its release driver went back to minimum size,
which halves the glitch. At fs and ss at 85 C it read 118 to 133 ns, because
the gear pmos gates lagged pgate during the kick, which the 8 um gear gate
switch mends. bias_good rose to 0.44 V during a 100 ns supply ramp at ff_hot
after one of its pull-ups had been given L 0.3, which was taken back.

The folding stage's end crossings move outwards at 85 C with the ss and fs
devices. The bench holds every tail at 9 uA, and at full scale the common
source of the end cells' input pairs falls to about 0.3 V, where the long
tails start to lose current, so the end folds' balance shifts. The bench
reads 0.508 and 0.484 LSB at fs, 1.98 V and 85 C and at ss, 1.62 V and
85 C (``signoff sim`` of the folding_stage bench on a scratch configuration
of tt and these two corners, on the layout of commit efabda9). These
corners are not among the sign-off corners, so no row fails. With the
tails of 8 uA and the longer loads of commit 597f380 it read 0.534 and
0.510 LSB. Pairs of 59 um2 read 0.495 and 0.433 LSB there, and pairs of
45 um2 at W/L 23 read 0.643 and 0.602 LSB, because a lower W/L needs more
gate voltage for the same current and drops the common source further.
The choice of the pairs is in Design failures (Common sources at ss and
85 C).

The whole converter runs at ss, 1.62 V and 85 C with the high resistors
and capacitors of ss_cold (the sndr_slow_hot and sndr_slow_hot_phase rows),
because that crossing is the slowest for the folding stage and the hold.
``make -j 8 conversion-phases`` runs the same record there at sixteen
phases across one 5.625 degree step of the input. The other crossings were
not run on the whole converter, because one conversion run takes about 12
CPU-minutes with its model.

Settling at the strobe
----------------------

The converter's codes depend on the sixteen fine signals at the comparator
strobe, not on their settled values. In the whole run of commit 094450c the
model, which carried every static error, read 37.58 dB on the tt record
where the transistors read 34.08 dB. The settling probe
(``signoff sim signoff/blendfold.toml settling_probe --corner tt``, a bench
that no row uses) finds where that loss came from. It runs the clock
phases, the hold, the extracted folding stage and all nineteen comparators
with ideal taps and 9 uA tails, holds sixteen levels next to the
transitions that strayed in the record and far from them, and compares
each fine signal at the strobe with the DC sweep of the same folding stage
at the held input. It prints each folder output from the reset release to
the strobe as a share of its settled value, each signal's share at the
strobe, each comparator within 4 mV of its crossing from the strobe until
its latch has decided beside its neighbours' decisions, the held input
against its source, and the clock intervals.

Causes
   The probe of commit 9dc8161 at tt found three causes, and scratch
   copies of its netlist (not kept) showed each one alone.

   #. The rstb rail ran 3 um from the s0p line of the output band, so the
      extraction coupled 4.2 fF of rstb to s0p against 0.7 fF to s0n. At
      each release of the output short F0 alone jumped by about +8 mV, and
      1 ns later its value had the wrong sign at 10 of the 13 held levels
      where it was large. The error left at the strobe depended on the
      input, so F0's share read 0.62 to 0.82. With the 3.5 fF taken out of
      the extraction, F0 read 0.75 to 0.79 at every level.
   #. F0 settled to 0.76 of its value by the strobe where F1 to F3 settled
      to 0.88. Its three coarse cells reach its outputs through Rc, and
      each coarse line ran across the whole band to the coarse resistors
      and the weak resets at the right edge, 58 to 75 fF a line, which
      delays the coarse cells' currents into F0. The comparators' own input
      capacitance is small by comparison (31 fF a side with the clock low,
      from an AC run of the cell). With the coarse lines' parasitics cut to
      a fifth, F0's share came within 4 % of the others' at tt and at
      ss_cold, and the spread of the sixteen signals' shares fell from 12 %
      to 5 %. Smaller coarse comparators helped less (F0 0.80) and kicked
      F0 through Rc 0.2 ns after the strobe. Loading F1 to F3 like F0, with
      three cells of each behind Rc and nine dummy comparators, read
      34.79 dB in a noise-free conversion at tt against 35.29 dB without
      it, and was dropped.
   #. The folders had under 12.5 ns from the reset release to the strobe,
      where F1 to F3 reach 0.88 of their value at tt.

   The neighbours' decisions kick each fine node by 10 to 25 mV about 1 ns
   after the strobe, while a comparator with under 1 mV at its input is
   still deciding (1.1 to 1.5 ns at tt). With the first two causes gone,
   the probe's decisions against the settled sign came only from inputs
   under about 0.5 mV at tt, or from a strobe value that had already
   crossed. The comparator was left as it is.

   The held input at ss_cold, read 1 ns after the sampling edge, still
   rings there, and that reading gave the model's 1.2 % hold gain at
   -28.5 LSB. In the probe at ss_cold the held input at the strobe lies
   within 0.1 to 0.5 % of its source at every level, apart from the memory
   of a full-scale step in the short track of the new timing (0.3 LSB after
   61 LSB). The codes 60 and 61 that read one high at ss_cold in the run of
   commit 2147703 sat about 0.14 LSB from the end folds' outward-moved
   crossings (section Code errors at ff_hot).

Changes
   The drawn folding stage has a grounded m2 shield between the rstb rail
   and the band, and the rail's link between the switch rows moved away
   from the s4p riser. Every output's coupling to rstb now lies between
   0.4 and 1.0 fF, within 0.13 fF between its p and n lines. The coarse
   resistors and the weak resets sit above F0's coarse cells, so each
   coarse line carries 14 to 18 fF. The strobe and the logic clock come
   from four long-channel inverters (1.1 um) after the clock buffer, the
   comparator clock is that delayed clock gated with clk and en, so
   evaluation ends on the sampling edge, and track starts t_nov after the
   strobe. The folder pairs are 43 um2 (W 36 um, L 1.2 um), large enough
   for the offset (section Centre-crossing offset) and small enough that
   each pair's common source follows a full-scale step within the track at
   ss and 85 C (Design failures, Common sources at ss and 85 C).

   A scratch noise-free conversion at tt on the extraction of commit
   9dc8161 read 34.59 dB with the rstb coupling taken out, and 35.29 dB with
   a strobe about 3.9 ns later as well (six stages of L = 1 um).

Clock timing
   The intervals below come from a run of clock_phases with the
   sample-and-hold and nineteen comparators as load (scratch deck, not
   kept), at commit 942558d. The strobe follows the rising edge of clk, the
   logic clock follows clk, and track ends on the falling edge of clk.

   .. list-table::
      :header-rows: 1

      * - Interval
        - tt
        - ss_cold
        - ff_hot
        - ss, 1.62 V, 85 C
      * - clk to strobe
        - 3.02 ns
        - 4.31 ns
        - 2.45 ns
        - 4.45 ns
      * - clk to logic clock, rising and falling
        - 3.03, 2.90 ns
        - 4.39, 4.10 ns
        - 2.45, 2.35 ns
        - 4.49, 4.21 ns
      * - strobe to track (t_nov)
        - 2.07 ns
        - 2.84 ns
        - 1.69 ns
        - 3.02 ns
      * - track
        - 7.79 ns
        - 5.92 ns
        - 8.66 ns
        - 5.53 ns

   The slowest decision in the probes was 2.1 ns at ss_cold for an input
   under 1 mV, so track starts 0.7 ns after it there. The sampling edge
   to the strobe is 15.1 ns at tt and 16.3 ns at ss_cold. With clk high
   for 12.5 ns at half swing, as in every bench, track lasts 5.9 ns at
   ss_cold, and 1 ns after the sampling edge the held input lies 0.32 LSB
   from its source after a step of 61 LSB (``signoff sim
   signoff/blendfold.toml settling_probe --corner ss_cold`` on the extracted
   folding stage of commit 02f8c07). A clk high time of 12 ns leaves
   0.5 ns less.


Run times and size
------------------

The whole converter holds 2202 transistors: 1087 in the analog blocks (the
nineteen comparators count 646 of them) and 1115 in the 88 kit cells of the
logic. The drawn folding stage measures 613 um by 150 um.

The times below are the wall time of each run in the whole ``make check``
run of commit 33cf86e on a clean clone with an empty HOME, taken from the
times of each run's files. Eight single-threaded runs shared eight cores,
so each is close to that run's CPU time, and their sum, about 249 minutes,
is close to the run's CPU time. A bench's minutes in the configuration stay
at three times its longest run or more.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
     - All runs
   * - conversion (74 clocks, XSPICE logic), with the model
     - 4
     - 14.1 min
     - 15.2 min, and 16.0 min at 85 C
     - 15.7 min
     - 61.0 min
   * - conversion_phase (the same record at 28.8 degrees, no model)
     - 1
     -
     - 13.0 min at 85 C
     -
     - 13.0 min
   * - wake (en case of 20 clocks, supply ramp of 23)
     - 3
     - 16.0 min
     - 15.8 min
     - 15.5 min
     - 47.3 min
   * - offset (three DC points and nine bisection steps)
     - 30
     - 0.8 to 2.5 min each
     -
     -
     - 37.8 min
   * - codes (45 clocks, XSPICE logic)
     - 3
     - 7.2 min
     - 7.3 min
     - 7.5 min
     - 22.1 min
   * - stuck_bias (18 clocks, XSPICE logic)
     - 3
     - 4.4 min
     - 4.2 min
     - 4.1 min
     - 12.7 min
   * - model (DC sweep, 260 ns transient, two Icarus records)
     - 3
     - 3.4 min
     - 3.6 min
     - 4.4 min
     - 11.4 min
   * - active (28 clocks)
     - 1
     - 11.3 min
     -
     -
     - 11.3 min
   * - model under the planted ladder fault, and its build
     - 1
     -
     -
     -
     - 6.9 min
   * - powerdown (300 ns, two supplies at 85 C)
     - 6
     - 0.6 to 1.1 min each
     -
     -
     - 5.8 min
   * - powerdown under the planted ladder enable fault, and its build
     - 1
     -
     -
     -
     - 3.2 min
   * - bias, comparator, hold, sample_hold, reference_ladder
     - 3 each
     - 2.5 min or less
     -
     -
     - 14.7 min
   * - logic (Icarus), and under the planted encoder fault
     - 1 and 1
     - under 0.1 min
     -
     -
     - 0.1 min
   * - folding_stage configuration (its bench)
     - 3
     -
     -
     -
     - 1.9 min

The whole run took 44 min 51 s of wall time and 259.2 CPU-minutes
(``/usr/bin/time`` on ``.ci/run``, 15413 s user and 140 s system), and
its longest runs, the conversion at ss, 1.62 V and 85 C with its model and
the wake at tt, took 16.0 minutes against 20. No CPU ratio to an earlier
run was set for this change. The same benches took about twice as long as
in the run of commit 597f380 on the machine of that run (the tt conversion
14.1 against 7.4 minutes, the codes at tt 7.2 against 3.4), so this
machine is about half as fast, and the conversion_phase bench adds one run
of 13.0 minutes. On two cores of a machine this slow the run would take
about 130 minutes, over the 120 minutes of CI. The whole run of commit
597f380 took 22 min 7 s and 113.3 CPU-minutes, and that of commit 66bfc58
24 min 24 s and 124.5 CPU-minutes, on the faster machine. The whole run of
commit 8ff66ee took 42 min 35 s and 210.6
CPU-minutes (12511 s user and 125 s system), with 47.7 minutes in the
conversion runs and 31.8 in the offset runs. No other simulation ran on
the machine during the run of commit 33cf86e.

The flow bench only reads the reports of ``make flow``, which took 2 min
38 s of wall time and 2.6 CPU-minutes on one thread (``time make flow`` at
commit 4d653a7, 145 s user and 13 s system). The whole run of commit
2147703 took 32 min 0 s and 161.4 CPU-minutes. On this machine the same
ngspice run took 19 to 23 CPU-seconds alone and 27 to 34 with seven others
beside it (eight copies of one offset seed on the schematic, scratch runs),
so the CPU time of a whole run moves with the load.

The previous whole run, of commit d964def, took 21 min 47 s and 127.6
CPU-minutes without the model, logic and flow benches and the two new
faults: conversion 27.7, wake 24.4, offset 24.8 and codes 16.6
CPU-minutes.

The run before it, of commit 4c8b7ec, took 33 min 28 s and 198.2
CPU-minutes with the logic's transistors in every whole-converter bench and
every record starting after the wake-up: conversion 62.0, wake 45.6
(including a stuck-bias case of 24 clocks), codes 38.3 and offset 25.7
CPU-minutes. Half of each whole-converter run there was the logic: a 400 ns
run of the tt conversion deck took 247 CPU-seconds with the logic's
transistors and 124 without them, in a scratch copy of the deck with the
code outputs tied to ground through 1 Mohm. The conversion, staircase and
stuck-bias benches now run the logic as XSPICE gates and the first two start
converting at clock 10 (Logic in the long records). The wake records end
four clocks after ready in the en case (500 ns) and three clocks after it in
the supply ramp at ss_cold (575 ns), and the stuck-bias record at 450 ns,
two clocks after ready would rise with a running bias.

Between the runs of commits 4c8b7ec and d964def the staircase read the
same codes at every corner. The sine records read four to five of 64 codes one apart at each
corner, and the SNDR 33.99, 34.36 and 33.53 dB at tt, ss_cold and ff_hot
against 34.44, 35.03 and 34.21 dB. Those are the decisions within about a
millivolt of a crossing that the time-step control moves (Time step and
close decisions).

Solver and time step
--------------------

Every whole-converter deck runs KLU with gear integration, device bypass and
a 0.5 ns maximum step. The comparison below ran the code staircase at each
corner and the tt sine record of the conversion bench with that setting and
with Sparse, gear integration and the 0.2 ns step of the first landing, on
the extracted folding stage, in scratch configurations that differ from
``signoff/blendfold.toml`` only in the deck's solver line and step. The
trapezoidal rule of the first landing is no reference, because in the
previous session's runs of the new folding stage it stopped on a time step
too small between 87 and 112 ns at tt and ff_hot with either solver (runs not
kept in the repository).

.. list-table::
   :header-rows: 1

   * - Run
     - Sparse, gear, 0.2 ns
     - KLU, gear, bypass, 0.5 ns
   * - codes at tt
     - no miss
     - no miss, the same 34 codes
   * - codes at ss_cold
     - no miss
     - codes 60 and 61 one high
   * - codes at ff_hot
     - ten misses of one code
     - the same ten misses
   * - conversion at tt
     - 35.11 dB
     - 34.47 dB, three of 64 codes one apart
   * - CPU of one codes run, mean of the corners
     - 35.2 min
     - 11.6 min
   * - CPU of the conversion at tt
     - 57.7 min
     - 20.2 min

Both ran with four to eight runs sharing the eight cores, and the
conversion runs with the earlier noise source of 1.05 mV. The faster setting
is kept. Where the two differ, it reads the larger error, so the rows that
it signs off are not flattered by it. That two settings of the solver move a
decision at all shows how close the outer codes sit to their crossings (next
section).

Code errors at ff_hot
   The staircase at ff_hot reads codes 3, 4, 5 and 8 one high and codes 16,
   50, 51, 55, 59 and 60 one low with either solver, so the codes row is met
   only at its limit. The folding stage bench at ff_hot on the extracted
   core (a scratch copy of the deck that prints each crossing) puts transitions 1 to 13 between 0.15 and
   0.36 LSB below their ideal taps and transitions 50 to 63 between 0.15 and
   0.36 LSB above, while the centre folds sit within 0.15 LSB. The outer
   crossings move outwards, which leaves the outer code centres only about
   0.14 LSB from a crossing, and a small dynamic error then takes them across.
   The same pattern, larger, is the crossed-corner miss at 85 C. Its cause in
   the folding stage has not been analysed yet.

Logic in the long records
-------------------------

The conversion, staircase and stuck-bias benches run the logic as XSPICE
gates of the same synthesised cells. The active, power-down and wake
benches run its transistor netlist, because their rows name the logic cells
and their figures depend on the cells' current and power-up behaviour.
``synth/blendfold_logic_gates.tcl`` reads the cell netlist with each kit
cell as its Liberty function and flattens it into 221 inverters, 187 AND,
93 OR gates and 14 flops. ``tools/netlist_xspice.py`` writes them as XSPICE
primitives with 20 ps per gate and 150 ps per flop. Each input is bridged at
vdd / 2 and loaded with the kit cells' pin capacitance from the tt Liberty
(from 1.6 fF on bias_good to 26.9 fF on fine0), so every comparator drives
the load that the cells present, and the outputs leave through bridges with
100 ps edges. The Icarus test of ``make test`` runs on the flattened gates as
well (97 checks pass). Its bias_good cases preload registers by name, which
the gates do not keep, so they run on the RTL only.

With any XSPICE device in a circuit, ngspice lowers trtol from 7 to 1. A
200 ns staircase run then took 3497 time points against 1658 with the
transistor logic, and was no faster (scratch runs at tt). The decks set
``xtrtol=7``, which keeps the tolerance of the transistor runs. An earlier
trial that ran the logic's RTL through ngspice's d_cosim with Icarus took
223 CPU-seconds for 400 ns of the tt conversion deck against 247 with the
transistors, and was dropped. It ran under the same lowered tolerance. Its
ready was not yet high at the end of the run, which was not analysed.

The gates' edge counter starts at sixteen, and the conversion and
staircase benches hold en high from the start, so the bias starts from its
operating point and ready rises once bias_good is through the synchroniser.
In scratch runs of the staircase deck that was at clock 4 at tt and clock 6
at ss_cold, and both records now start at clock 10. The sine's phase moves
with the record by 11 clocks, so the samples fall on the same points of
the input. A 600 ns run of the gates alone, with en rising at 10 ns, raised
ready at 389.8 ns, sixteen falling edges after en as on the cells, so en
low clears the starting count.

The runs below compare the gates with the transistor cells of the whole run
of commit 4c8b7ec, at tt. Every whole-converter run of this section holds the
extracted folding stage and the schematics of the other blocks, and two runs
shared the eight cores in each.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor cells
     - XSPICE gates, wake-up from en
     - XSPICE gates, en high from the start
   * - staircase codes at tt
     - no miss
     - the same 34 codes (scratch)
     - the same 34 codes (``signoff sim ... codes --corner tt``)
   * - staircase CPU at tt
     - 611 s
     - 291 s
     - 269 s
   * - conversion at tt
     - 34.44 dB
     - 35.84 dB, 6 of 64 codes one apart
     - 33.99 dB, 5 of 64 codes one apart
   * - conversion CPU at tt
     - about 1040 s
     - 547 s
     - 491 s

The transistor conversion's CPU time is the whole run's 20.1 minutes scaled
by the staircase's ratio of a lightly loaded to a fully loaded run (0.86).
The last staircase time comes from a scratch copy of the signoff deck run
side by side with the same deck starting with the wake-up from en, which
took 324 CPU-seconds. The corners other than tt are compared in Run times
and size.

Two looser tolerances were tried on the staircase at tt with the gates and
not kept: abstol 1e-10 took 294 CPU-seconds and read code 61 one high, and
abstol 1e-10 with chgtol 1e-13 took 237 and read code 16 one low.

Time step and close decisions
   In a scratch copy of the offset deck on the schematic at tt, the S0
   comparator's first decision 1 mV above its crossing went the wrong way
   with a 0.5 ns maximum step and the right way with 0.1 ns. A decision within about a
   millivolt of a crossing therefore depends on the time-step control. That
   is why the solver, the step, the logic's form and the start of the
   record each move a few sine codes by one (three to six of 64 above) and
   the SNDR by up to 1.4 dB, and why an outer staircase code that sits
   near a crossing can flip between runs. The offset bench keeps its
   0.1 ns step. The whole-converter decks keep 0.5 ns, and their SNDR
   figures carry about a decibel of this spread.

Real-number model
-----------------

``model/blendfold_model.sv`` builds each folder as the sum of its cells,
each a tanh of the input less the cell's centre Vr(+m) - Vr(-m), alternating
in sign, with the folder's swing, linear range and offset (the balancing
cell). The sixteen fine signals interpolate linearly between the folders
(F3 towards the inverted F0), each folder scaled by the share of its
output that has settled by the strobe, and each signal is shifted by the
interpolation error of its crossing nearest the input. A comparator
decides on its signal plus the offset left on it at the strobe. The hold
samples after an aperture delay, with a gain that follows the level and a
memory of the previous sample, and the logic is the real
``rtl/blendfold_logic.sv``.
Without a parameter file the model takes ideal taps, cells of 10 LSB
linear range and no errors. The logic bench runs it so.

The model bench measures the parameters at its corner with nominal devices
in two ngspice runs on the sign-off netlists, the folding stage extracted:

* ``benches/model_dc.inc``: the reference ladder's 25 taps at DC, and a DC
  sweep of the folding stage with ideal taps and 9 uA tails from -40 to
  +40 LSB in quarter-LSB steps. Each folder output (S0, S4, S8, S12) is
  fitted by least squares. The fit's crossings against the swept ones give
  the interpolation error of each of the 65 transitions, and the coarse
  crossings give the coarse errors.
* ``benches/model_tran.inc``: the converter without its logic for 260 ns,
  with a 0.1 ns maximum step, holding one level a clock (-28.5, +28.5,
  -28.5, +11, -24, +18, -12, +13 and -8 LSB), then a ramp of 2 LSB/ns
  through zero at the last sampling edge. The held input 1 ns after each
  sampling edge gives the hold's gain at each level and its memory, and the
  ramp gives its aperture. The sixteen fine signals at each strobe, against
  the model's static value at the same held input and the ladder's taps,
  give a settled share for each folder (S0, S4, S8 and S12), which the
  interpolation carries to the signals between, and each signal's offset,
  the mean over its samples within 20 mV of a crossing. A twentieth
  comparator on ideal levels from -0.6 to +0.6 mV gives the comparator's
  own offset. The share of each of the sixteen signals, fitted alone, gives
  the share spread of the share_spread row.

The DNL and missing codes come from a 16384-sample sine of 1021 cycles, 2 %
over full scale, by ``tools/histogram.py``, and the near-Nyquist SNDR from
4096 samples of 2047 cycles at -0.5 dBFS. The model bench adds no input
noise, because its rows ask for nominal devices. At tt the bench's runs
measured these parameters (whole run of commit 597f380):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
   * - Folder cell swing, F0 to F3
     - -140.3, -121.2, -140.8 and -121.2 mV
   * - Linear range, F0 to F3
     - 10.90, 10.10, 10.75 and 10.10 LSB
   * - Fit residual
     - 0.23 to 0.80 mV rms
   * - Interpolation error
     - -0.107 to +0.107 LSB
   * - Coarse crossing error
     - -0.024 to +0.024 LSB
   * - Ladder taps
     - 0.62709 V to 1.37196 V
   * - Hold gain at -28.5 to +28.5 LSB, memory, aperture
     - 1.0027 to 1.0051, 0.00029, 0 (-0.017 ns read)
   * - Folder shares at the strobe, F0 to F3
     - 0.858, 0.907, 0.895 and 0.898
   * - Signal offsets at the strobe
     - -0.09 to +0.77 mV
   * - Comparator offset on ideal levels
     - +0.40 mV (the decision flips between -0.6 and -0.2 mV)

It read dnl_lsb 0.2686, missing_codes 0, sndr_nyquist_db 36.277 and
share_spread_pct 6.94 there. The residual of the fine signals within 20 mV
of a crossing, against the model with these parameters, is 0.74 mV rms
over 53 samples, at most 1.53 mV. With the same parameters, the model's
crossings are those of the DC sweep, because the interpolation error is
taken against the fit itself, so the model's static DNL follows the
folding stage's DC crossings plus the signal offsets.

Model agreement
   The conversion bench runs the model at tt on the same 64 samples as the
   transistors: the same sine, amplitude and phase, a record starting 64
   clocks later (seven input periods), and the deck's seeded input
   noise. Three attempts missed the 1.5 dB limit:

   1. Static folders, interpolation, ladder and hold, one settled share and
      the comparator's offset on ideal levels: the model read 37.49 dB
      against 33.99 dB on the transistors, a gap of 3.50 dB
      (``signoff sim signoff/blendfold.toml conversion --corner tt`` at
      commit 8b978df).
   2. An offset for each fine signal from a line through its values at the
      strobe of three samples far from most crossings: 32.31 dB, a gap of
      1.68 dB (scratch run on the parameters of attempt 1's transient).
      The offsets reached -5.7 mV and raised the model's DNL to 0.52 LSB,
      but the signals nearest their crossings read offsets under 0.7 mV, so
      the line had extrapolated the settling of large signals, and this
      form was dropped.
   3. Each signal's offset from the sample nearest its crossing, against
      the model's static value at the ladder's taps: 37.58 dB. In the whole
      run of commit 2147703 the transistors read 34.08 dB, a gap of
      3.50 dB. One code of their record had moved by one since attempt 1,
      after the logic was synthesised again with the MSB window of Over-range
      below.

   The transistor codes differ from floor(vd / LSB) + 32 of the input at
   the sampling instant by one in 20 of the 64 samples, and 11 of those lie
   0.16 to 0.74 LSB beyond the transition, where the model's codes differ
   in 14 (attempt 3, same script). The DC crossings lie within 0.25 LSB,
   the fine signals at the strobe within 0.9 mV of their settled share, and
   the hold within 0.03 LSB, so the transistors' errors come from the
   decision itself. A scratch copy of the tt conversion deck with a 0.1 ns
   maximum step read 33.90 dB (10.5 CPU-minutes), against 33.99 dB with
   0.5 ns, so they are not the time step.

   A scratch copy of the same deck that kept the held input, the sixteen
   fine signals and the fine comparators' outputs (10.5 CPU-minutes at tt)
   showed where they come from. Against the model's static value at the
   held input, times the settled share, plus each signal's offset, the
   signals within 30 mV of their crossing read 1.6 mV rms off at the strobe
   (582 cases). The spread is 0.7 to 1.0 mV on S4 to S12 and 1.6 to 2.4 mV
   on S13 to S3, around F0, whose cells also drive the coarse pairs through
   Rc, with means from -0.8 to +1.8 mV. It does not follow the previous
   sample (correlation -0.14). Four signals took the other sign than the
   model at the strobe by 1.4 to 4.6 mV, and ten decisions went against an
   input within 1 mV of zero, seven of them to 1. The model's transient
   takes each signal's offset from one sample, so it has no such spread.

   4. A settled share for each folder inside the interpolation, a hold gain
      at eight levels, and each signal's offset from its sample nearest a
      crossing, on the circuit of commit 9dc8161: the model read 35.58 dB
      against 34.08 dB, a gap of 1.50 dB (``signoff sim ... conversion
      --corner tt`` at commit a97dfac). The model's DNL rose to 0.47 LSB at
      tt and 0.71 LSB at ss_cold, because around F0 the error at the strobe
      changed sign from fold to fold, and one sample carried its fold's
      error to the signal's other crossings.

   The circuit was then changed (section Settling at the strobe). On the
   new circuit the model transient's residuals near the crossings were
   2.7 mV rms when the held input was read at the strobe, where it has
   drifted up by about 1 % during the hold, and 1.7 mV rms when read 1 ns
   after the sampling edge, which is what the folding stage follows. Offline
   runs of the model on the parameters of one model bench run at tt, at
   commit 8c97aa7, against the transistors' 36.02 dB there, gave:

   .. list-table::
      :header-rows: 1

      * - Each signal's offset
        - DNL at tt
        - DNL at ss_cold
        - Model SNDR at tt
      * - none
        - 0.20 LSB
        - 0.24 LSB
        - 37.22 dB
      * - from the sample nearest a crossing
        - 0.47 LSB
        - 0.52 LSB
        - 35.94 dB
      * - mean of the samples within 10 mV
        - 0.33 LSB
        - 0.65 LSB
        - 36.33 dB
      * - mean of the samples within 20 mV
        - 0.24 LSB
        - 0.32 LSB
        - 36.97 dB

   5. The mean within 20 mV is kept. In the whole run of commit 597f380
      the model read 37.29 dB against the transistors' 36.01 dB at tt, a
      gap of 1.28 dB, and the gap is 0.90 dB at ss_cold and 0.77 dB at
      ff_hot. The row is met.

Over-range
   The logic bench's ramp from -40 to +40 LSB read code 22 or 23 from
   7.25 LSB below full scale and code 40 or 41 from 7.25 LSB above it, on the
   model with ideal parameters and with those of tt. The DC sweep of the
   folding stage at tt shows the same on the transistors: code 23 at 7 LSB
   below and code 40 at 7 LSB above. Beyond the range the end folds' fine
   crossings lose their outer neighbours and drift by about 2 LSB, so the
   fine position falls on the wrong side of the MSB window, whose split at
   23 put over-range and a late coarse bit 8 LSB either way. The end folds'
   window now sits 4 LSB further out (19 for no coarse bit set, 27 for all
   three), which leaves 4 LSB of coarse error there and about 12 LSB of
   over-range, and the middle folds keep 23. The logic bench then passed on
   both parameter sets, and the Icarus test of ``make test`` still passes.

Logic flow
----------

``flow/run.sh`` runs the stock OpenROAD flow on the RTL for sky130hd, with
the slow corner at ss, -40 C and 1.60 V (slower than ss at 100 C at that
supply) and the fast corner at ff, -40 C and 1.95 V, then times the routed
design with its extracted parasitics at each corner alone, with the SDC and
a derate of 0.95 early and 1.05 late. The SDC gives the comparator outputs
3 ns after the rising edge to settle and holds them until the next one,
wants the outputs 1.0 ns before the user's rising edge, and bounds en and
bias_good, which are asynchronous, to 6 ns in place of recovery checks. In
the whole run of commit 2147703 the worst setup slack was 0.875 ns (slow
corner), the worst hold slack 0.127 ns (fast corner), and the router ended
with no violation. The flow synthesises the
RTL itself without the full-adder cells, whose pin access took most of the
router's time, so its netlist is not the one that ``synth/`` writes for the
transistor benches, and the two are not proved equal.

Misses of the first whole run
-----------------------------

The first whole run (commit 3e97700) missed codes at tt at the end folds and
at ss_cold through the whole range. Its staircase was run again with every
comparator input and output kept (``signoff sim signoff/blendfold.toml
codes_probe``, which also lists each wrong comparator decision) on the
schematic of that commit, with the KLU solver. The runs read
code_error_lsb 1 at tt (codes 1 to 3 one low, 60 to 62 one high, as in the
review) and 3 at ss_cold (25 missed codes, against 2 LSB in the run with the
default solver, so single decisions there flip with the solver).

End folds at tt
   For code 1 (x = 1.5, S1 should read about +3 mV) the comparators' reset
   edge lifts the common mode of S1 from 1.11 V to 1.85 V within 1.5 ns,
   S0 by 0.47 V and S4 by 0.37 V. While the reset switch still shorts the
   pair, S1 reads -6.8 mV. The switch opens at 1.75 ns, and within another
   1.75 ns S1 swings to -10.9 mV, then recovers with a time constant near
   5 ns, reaching only -1.6 mV at the strobe. The common mode is still
   0.23 V high there. Every end-fold miss has the same sign. The kick is the
   cause, as the review suspected.

Spread misses at ss_cold
   Two faults add up at ss_cold. The same reset-edge residue gives the
   wrong sign at interpolation nodes within 0.6 LSB of their crossing (S2,
   S3, S13, S14). Separately, the four comparators on folder outputs (S0,
   S4, S8 and S12) decide against inputs of the right sign of up to 15 mV
   (2.6 LSB from the crossing), 31 wrong decisions in all. At x = 14.6 S0
   reads +10.1 mV at the strobe, yet fine0 resolves low 1.2 ns later. During
   that slow regeneration the nineteen comparators' evaluation kick pulls
   the common mode of the folder outputs from 1.25 V to 0.99 V and moves
   their differentials by 5 to 23 mV, and the coarse comparators, which see
   100 mV and more, kick their nodes by up to 80 mV (c1 from -170 mV to
   -87 mV), which Rc couples straight into F0. The errors of fine0 follow
   the sum of the three coarse kicks in sign. With the coarse comparators'
   input pair cut to 2 um in a trial, the staircase at ss_cold read
   code_error_lsb 1 and 19 wrong decisions, all of them on folder outputs.
   The held input also moves by 0.07 to 0.2 LSB during the hold at ss_cold,
   as the kicked folder outputs couple back through the pair devices'
   gate-drain capacitance.

Design failures
---------------

Comparator hysteresis
   A NAND set-reset latch on the StrongARM nodes loaded them differently
   after each decision, so 1 mV inputs were decided wrongly. Two inverters
   now buffer the StrongARM nodes into a NOR latch, which loads both sides
   equally.

Comparator latch offset and leakage
   Minimum-size latch nfets added 2.4 mV of input-referred offset, so they
   are 2 um by 0.3 um. Short pfet_01v8 devices in the output logic leaked
   about 200 nA per comparator at ff_hot, and hvt pfets bring it to 0.5 nA.

Folding stage balancing cells
   The first generator steered the balancing current onto the wrong load,
   so F1 to F3 stepped between 0 and twice the cell current. With the rule
   corrected, the balancing cells steer to r17 rather than r24, because a
   steered tail's current rises with its source voltage and r24 shifted
   every crossing of F1 to F3 by up to 0.34 LSB (0.137 LSB now at tt).

Bias boost release
   Releasing the start-up boost at bias_good left a slow 20 % tail on the
   tail lines, so the boost is now released about 23 ns after bias_good
   through an RC delay. A stronger bias_good keeper let its comparator sit
   at the balance point at fs, 1.98 V and -40 C, where the boost never
   released, so the keeper is a 1 uA lvt device (1 to 2 uA over corners).
   With the long folder tails (below) the lines carry about 4.3 pF each and
   the same boost read bias_startup 185.5, 239.9 and 199.6 ns at tt,
   ss_cold and ff_hot. Four things slowed it: a 4 um line switch, gear pmos
   gates that lagged pgate during the kick, a release 23 ns after
   bias_good while the lines were still 3 to 10 % low, and a release
   before the end of a supply ramp. The gear now has 11 copies per line,
   the line switch is 16 um with an 8 um dummy, the gear gate switch 8 um
   with a 4 um dummy, and the release comes from a copy of about 1 uA of
   the core current charging 0.25 pF once bias_good is high, 105 to 250 ns
   after bias_good. The bias bench reads 60.1 (97.6 from the ramp), 82.1 and
   54.1 ns. Six logic pmos that are off in power-down now have L 0.3, so
   the bias alone leaks 1.2 nA at ff_hot and 85 C instead of 233 nA.

Comparator kick at the reset edge
   After a decision both input devices of the StrongARM sit fully on with
   source and drains at 0 V. At the falling clock edge the reset pfets
   pulled the drains to vdd and the pair pulled its tail from 0 to about
   0.68 V, so the channel charge of the pair (about 75 fC per device) landed
   on the gates: 70 mV of common mode on a folder output and 314 mV on an
   interpolation node when the output reset released, recovering with the
   folding stage's time constant (comparator bench, kick figures, tt). The
   floating tail's creep during the hold is small (0.680 V to 0.686 V from
   2 ns to 12 ns). The comparator now resets itself as soon as its output
   latch holds the decision: a precharged node arm falls once out agrees
   with set (or out_n with reset), arm cuts the tail and resets the latch,
   and a pfet shorts the two drains. The pair is back in its hold state
   early in the track phase, while its inputs are shorted, and nothing in
   the comparator moves at the falling clock edge. The drain precharge
   pfets are gone (the drains precharge through the latch nfets to about
   vdd - Vt, so their offset share drops to about 0.27 mV), the tail is a
   1 um by 0.5 um device that keeps the pair in moderate inversion during
   evaluation, and the pair is 32 um by 0.5 um (16 um2 per device). The
   common mode at release dropped from 314, 235 and 379 mV (interpolation
   node) to 1.5, 5.0 and 0.4 mV at tt, ss_cold and ff_hot, the offset from
   2.26 mV to 1.23 mV sigma over 30 seeds (hand runs of the cell alone),
   and the current at 40 MS/s is 6.3 to 7.0 uA. The decision reaches out
   1.35 ns (tt), 2.00 ns (ss_cold) and 1.04 ns (ff_hot) after the strobe for
   a 1 mV input. At ff_hot that is just past the earliest start of track
   (1 ns), but the held input only reaches the folder outputs through their
   time constant of several nanoseconds, and the latch itself has decided
   0.85 ns after the strobe.

Output reset of the coarse pairs
   With the new comparator the staircase still missed at the end folds at
   tt: the comparators on S1 to S3 and S13 to S15 read about 0 mV at the
   strobe where 0.6 LSB from their crossing they should read about 3 mV.
   The reset_release bench drives the folding stage with ideal taps and
   tails, all nineteen comparators as load and a DC input, releases the
   output reset and reads how far S0, S1 and S4 have settled 11 ns later.
   In a trial of that deck with the coarse switches as they were (not kept
   in the repository), F0 had reached 79 % and F1 100 % at x = 1.5, so the
   interpolated S1 read 1.6 mV of 5.4 mV. The cause is the reset switch
   across each coarse pair. Its short takes the coarse cell's differential
   current, up to 16 uA, out of F0 through the two Rc, and after the
   release that current returns through the slow Rc pole of the coarse
   node. Resizing the nineteen switches from 1 um to 16 um changed nothing.
   The three coarse switches are now W 0.42 um by L 4 um (about 200 kohm,
   far above 2 Rc), and the bench reads S0 92 %, S1 87 % and S4 97 % settled
   on the schematic and 83 %, 76 % and 91 % on the extracted core at tt.
   The staircase on the extracted core at tt read no wrong comparator
   decision where the hard coarse switches gave 16 (codes_probe bench).
   The coarse nodes settle through Rc within the hold and need no hard
   reset. A trial on the schematic without any output reset (not kept in
   the repository) read no wrong decision on the staircase at tt and
   ss_cold either, but its sine record at ss_cold read 31.8 dB against
   34.9 dB with the reset, because during track the folder outputs lag the
   moving input, so the fine switches stay. The output reset now also releases a few gate
   delays after the hold starts instead of about 1.7 ns after it, because
   the comparators no longer kick at that edge.

Folding stage routing
   The first drawn folding stage ran each folder's n output track next to
   the input gate line, so s4n coupled 16.5 fF to inp against 5.8 fF for
   s4p, and the p and n band lines of each output lay apart, which left S0
   at 114 fF on the p side and 132 fF on the n side. With the extracted core
   in the offset bench the S0 comparator flipped at 1.87 mV of input with
   nominal devices, against 0.01 mV on the schematic, because the
   comparators' evaluation kick lands on unequal capacitances. The output
   tracks now run between the two source tracks, so both see the gate lines
   alike, and the p and n band lines of each output lie side by side. The
   coupling to inp and inn is now equal within 0.2 fF on every output, the
   outputs of F1 to F3 match within 4 fF, and S0 is left at 116 fF against
   127 fF. The S0 comparator of the offset bench still flips at 2.16 mV with
   nominal devices, a shift of the S0 crossings by 0.14 LSB that the offset
   row's sigma does not see.

Comparator latches in the power-down bench
   The first run of the power-down bench with the self-timed comparator read
   695 uA with the clock held high at tt, 1.98 V and 85 C, and 0.27 uA with
   it low (``signoff sim signoff/blendfold.toml powerdown --corner tt``, on
   the extracted folding stage, and 361 uA with ``--schematic``).
   The operating point at the start of the run put the output latch of six
   comparators (fine1 to fine4, fine6 and fine15) at its unstable midpoint,
   0.87 V on both sides, where the latch and the logic gates that it drives
   conduct. The symmetric latches stayed there in the simulation until the
   falling clock edge coupled into them at 150 ns. A real latch leaves that
   point within nanoseconds, and while powered down it holds whatever it
   last decided. The bench now starts every comparator output at zero with
   ``.ic``, and the same run reads 0.27 uA in both halves.

Order of the extracted capacitors
   The first whole run on a clean clone with the drawn folding stage read
   code 62 for code 61 at tt, where a run of the same staircase in the
   working tree read no miss. The two extractions held the same devices and
   capacitors, but Magic writes the parasitic capacitors in a different order
   on each run, with the last digit of some values depending on that order,
   and the decision for code 61 sits within the solver's rounding of its
   crossing. tools/merge_fingers.py now sorts the capacitors, puts each one's
   nodes in name order and rounds the values to five digits, and four
   extractions (two in one clone, the working tree's and that run's) then
   gave the same netlist byte for byte. The first version renumbered only
   the capacitors of four fields and missed the 72 marked ``$ **FLOATING``,
   so two capacitors shared a name and every bench on the extraction
   stopped on "device already exists" in the next clean-clone run. Every
   capacitor line is now sorted with its mark kept, and any other shape of
   capacitor line is refused, with unit tests for both.

Clock phase device names
   The first clock_phases netlist failed in ngspice with "device already
   exists", because the generator named a NAND gate and an inverter both
   ``track``. The gates now carry a ``_gate`` suffix.

Gain error of the hold
   The first code staircase through the whole converter at tt (with a
   stand-in bias) read codes 2 LSB low through codes 3 to 16 and up to 2 LSB
   high through codes 49 to 62, while codes 31 and 32 were right. A run of
   sample_hold and clock_phases alone showed the held differential voltage
   4.4 % larger than the input at tt. The cause is the channel charge of the
   pfet_01v8_lvt switch (160 um by 0.35 um), which grows with the input
   voltage on each side and so adds to the differential signal. A dummy
   pfet of 0.65 times its width and a dummy nfet of half the nfet's width
   now sit on each hold node and turn on as the switches open, driven by a
   new phase ``trackd`` from clock_phases. The 4.4 % figure came from a run
   without the dummies that is not kept in the repository and cannot be
   repeated from it. The hold bench (``signoff sim signoff/blendfold.toml
   hold``) drives the sample-and-hold from clock_phases into the real
   folding stage and reads the held input at +28.5 and -28.5 LSB. With the
   dummies it read an error of 0.029, 0.061 and 0.055 LSB at tt, ss_cold
   and ff_hot with the schematic folding stage, and 0.016, 0.032 and
   0.006 LSB with the extracted one in the whole run of commit eeeb6dd,
   where the held input moves by 0.03 to 0.05 LSB during the hold (figures
   hold_error_lsb and hold_drift_lsb, the first held to 0.25 LSB by the row
   hold_error).

Folding stage settling
   The folding stage bench reads a settling time of 23 to 24 ns at every
   corner, against the 12.5 ns hold, with a time constant near 7.4 ns rather
   than the 2.5 ns of the plan. Each folder load (about 10 kohm) charges the
   drains of fourteen 30 um pair devices, its share of the interpolation
   nodes and four comparator inputs. With the previous sample's residue left
   on the outputs, the conversion bench at tt (stand-in bias, 0.5 ns time
   step) read 33.3 dB. A pfet_01v8_lvt reset switch (4 um by 0.35 um, about
   3.8 kohm at ss_cold from a DC run of the switch alone) now
   shorts each of the nineteen comparator input pairs while the hold tracks
   (gate on trackb), so every hold settles from zero and the sign near a
   crossing no longer depends on the sample before. The same run then read
   35.3 dB. The two conversion runs with the stand-in bias and the DC run of
   the reset switch are not kept in the repository and cannot be repeated
   from it. The loaded gain at S0 is 0.50 at tt, about half of the plan's
   figure, because the cells 16 LSB away still carry about 45 % of the slope.

Centre-crossing offset
   The first design missed the offset row at tt. Each attempt ran the offset
   bench, which bisects the input that flips the S0 comparator and also
   finds the folder's own crossing from DC points, with the kit's mismatch
   models.

   #. Plan sizes (comparator pair 12 um2, folder loads 120 um2): 5.24 mV
      sigma over 8 seeds (``signoff sim signoff/blendfold.toml offset
      --samples 8``).
   #. Comparator pair widened to 20 um2: 6.31 mV over 30 seeds, of which the
      folder alone gives 4.84 mV and the comparator 3.59 mV
      (``--samples 30``). Making the latch devices 2.4 um2 as well was
      dropped before an offset run, because it slowed the decision at
      ss_cold to 2.2 ns against a t_nov of 2.5 ns and raised the comparator
      current to 16.5 uA.
   #. Folder loads widened to 480 um2 as well: 5.95 mV over the same 30
      seeds, of which the folder gives 4.49 mV.

   Both changes were taken back (see End-fold codes), and the plan sizes
   read 6.97 mV over the 30 seeds, of which the folder gives 4.53 mV and the
   comparator 4.30 mV. The budget of the plan assumed a loaded gain of 1.05
   at S0, and the gain is 0.49, which doubles every term but the centre
   cell's pairs. The largest folder term is the tail mismatch of the six
   other F0 cells, about 4 mV at the input: each tail carries 8 uA at a gm/I
   near 13 per volt, so 0.54 mV of threshold mismatch moves its current by
   0.7 %. Halving it needs four times the tail area (and four times the
   start-up charge of each tail line) or a higher folder gain, which the
   load drop at ss_cold does not allow.

   The redesign was sized with DC runs of the folding stage alone over the
   30 seeds, with ideal taps and tails (scratch runs, not kept in the
   repository). The folder's share of the centre crossing fell from
   5.24 mV with the old tails and loads to 3.95 mV with tails of four times
   the area at a gm/I near 10, and to 3.51 mV with loads of 480 um2 as well.
   Tails of 6 um by 7.5 um (45 um2, W/L 0.8, gm/I near 7) gave 3.61 mV with
   the same gate area as the old ones, so the bias start-up charge barely
   grows. A pair of 60 um2 would give 2.4 mV but slows the outputs by a
   third, so the pairs stay at 30 um2. The comparator pair went to 16 um2
   with an offset of 1.23 mV.

   4. The redesign on the extracted folding stage (tails 45 um2 at
      W/L 0.8, loads 480 um2, the self-timed comparator): 4.16 mV over the
      30 seeds, of which the folder gives 3.25 mV
      (``signoff sim signoff/blendfold.toml offset``). The row is met. The
      same seeds on the schematic of every block read 3.56 mV, of which
      the folder gives 3.37 mV (the same command with ``--schematic
      --samples 30``). In the whole run, signoff notes that an operating
      point of the offset bench converged only through ngspice's transient
      fallback, so a node may be unsettled there. Which node was not
      analysed. The bias, which has a zero-current state, is the first
      suspect.

   A trial for CPU time drew the bias's gear and its eight MN2 copies as
   single devices of the same total width and fingers, which leaves the
   circuit as it was but shifts every later device's mismatch draw for the
   same seeds. The bias bench read the same start-up (97.6 ns at tt), and
   the offset bench on the extracted folding stage read 5.24 mV over the 30
   seeds, of which the folder gives 3.77 mV and the comparator part 3.41 mV
   (``signoff sim signoff/blendfold.toml offset --corner tt``, runs kept
   outside the repository). The trial was taken back. In the whole run of
   commit 4c8b7ec the two parts were 3.19 mV and 3.70 mV (population
   sigma), whose sum in quadrature is 4.9 mV, and the total read 4.09 mV
   because the two parts happened to cancel in part over those seeds. The
   row is met on the configured draw, but the expected sigma of the design
   is near 5 mV, so its margin is not real. Lowering either part by about a
   fifth (a larger folder tail or comparator pair) is the next attempt.

   The whole run of commit 094450c read 4.16 mV, with the folder and
   comparator parts at about 3.2 and 3.7 mV, so the design's expected sigma
   was near 4.9 mV. The bench then decided 12.5 ns after a DC input had
   settled, where the converter decides on the share that has settled by
   its strobe. It now releases the output short on rstb and strobes the S0
   comparator on cclk, both from clock_phases, and loads every other
   comparator input with the 31 fF that a comparator presents with its
   clock low. Every operating point starts from outputs near their level
   and a low comparator output, and converges by Newton steps, where the
   earlier bench fell back to gmin stepping at every point. Nine bisection
   steps resolve 63 uV. The bench prints the folder's DC crossing
   (folder_offset_mv) and the comparator's part (comparator_part_mv, the
   decision's offset less the folder's).

   5. The new bench with the later strobe (pairs of 30 um2): 5.02 mV over
      the 30 seeds, with a folder part of 3.88 mV and a comparator part of
      2.76 mV (``signoff sim signoff/blendfold.toml offset --samples 30``
      at commit 942558d, with the layout of commit e95af6a). The row was
      missed.

   Scratch DC runs of the same 30 seeds with the mismatch of one device
   type left on at a time (the others' ``sw_mm`` parameters set to zero)
   gave the folder part by type: 3.09 mV from the nfet_01v8_lvt pairs,
   1.19 mV from the nfet_01v8 tails and 1.22 mV from the res_high_po loads
   and strings, 3.82 mV with all of them. The pairs weigh most, because a
   pair's threshold error moves its cell's crossing and the folder's slope
   at that crossing is reduced by the neighbouring cells 16 LSB away.

   6. Folder pairs of 42 um by 1.4 um (59 um2, the same W/L of 30): 3.84 mV
      over the 30 seeds, with a folder part of 2.81 mV and a comparator
      part of 2.38 mV, whose sum in quadrature is 3.68 mV (the same command
      at commit 8c97aa7). The row is met, and the expected sigma is under
      the 3.8 mV that lets about 95 % of 30-seed draws pass 4.7 mV. The
      larger drains slowed the folder outputs, and the settled shares at
      the strobe fell from about 0.92 to 0.89 at tt (settling probe).

   7. Folder pairs of 36 um by 1.2 um (43 um2, W/L 30), so that each common
      source follows a full-scale step at ss and 85 C (Design failures,
      Common sources at ss and 85 C): 3.49 mV over the 30 seeds, with a
      folder part of 2.96 mV and a comparator part of 2.31 mV, on the
      extracted folding stage (the whole run of commit 597f380).
      The same seeds read 3.72 mV with pairs of 45 um2 at W/L 23 and
      3.24 mV with pairs of 50 um2 at W/L 26, so over these seeds the
      figure does not follow the pair area alone.
   8. Tail lines at 8.9 uA with tails of 7.5 um by 7.5 um and loads a
      fifth shorter (Design failures, Phase of the slow-hot record):
      4.59 mV over the 30 seeds, with a folder part of 3.17 mV and a
      comparator part of 2.46 mV, whose sum in quadrature is 4.01 mV (the
      whole run of commit 33cf86e). The row is met, but on this draw the
      two parts add where they cancelled in part before. The loaded gain
      at S0 fell from 0.50 to 0.45, because the loads were shortened for a
      quarter more current and the lines carry a sixth more, which raises
      the comparator part. Loads of about nine tenths of the old length
      would restore the gain, and were swept only with the wider tails of
      attempt 5 of that note.

End-fold codes
   After the comparator pair and the folder loads were widened (offset
   attempts 2 and 3 above), the code staircase at tt read codes 1 to 3 one
   low and codes 60 to 62 one high (code_error_lsb 1, at the limit), where
   the plan sizes had missed only codes 3 and 60. The folding stage bench
   with ideal taps still read a worst DC crossing error of 0.137 LSB, and
   the held input with the real ladder was within 0.15 LSB at plus and
   minus 28.5 LSB, so the errors are dynamic. One suspect was the
   comparators' reset edge, which kicks their inputs by about 270 mV in
   common mode and 12 mV differentially with a sign set by the last
   decision, at the moment the output reset released. The reset now
   releases on its own phase ``rstb``, about 1.7 ns after the falling clock
   edge at tt, once the kick has passed. The wider comparator pair and
   loads were then taken back to the plan sizes, because they cost 95 uA
   and left the offset row missed anyway. The staircase with plan sizes,
   ``rstb`` and the final bias still reads codes 1 to 3 one low and codes 60
   to 62 one high (``signoff sim signoff/blendfold.toml codes --corner
   tt``), where the first whole-converter staircase with plan sizes, the
   reset on trackb and an earlier bias missed only codes 3 and 60. The kick
   was therefore taken not to be the cause, and the later release, which
   leaves about 1.2 ns less for settling, was the next candidate. The probe
   runs of the section Misses of the first whole run later showed that this
   was wrong: the kick lasts well past 1.7 ns and is the cause, and the
   comparator now makes none (Comparator kick at the reset edge).

Model parameters read as ideal
   The first model read its parameter file with a case statement on a
   string, which Icarus 13 compiles but cannot run: vvp printed an error on
   every line, exited with 0, and the model ran on parameters other than
   those of the file, which gave a histogram of six codes. The names are now
   bit vectors compared with if, an unknown name stops the run, and the
   record runner fails on any error that vvp prints.

Signal offsets against the ideal-tap sweep
   The model's transient first took each signal's offset at the strobe
   against the DC sweep, which has ideal taps, while the transient runs on
   the ladder. The ladder fault then moved those offsets by several
   millivolts and the model read a DNL of 1.86 LSB and four missing codes
   where its taps alone gave 0.69 LSB. The offsets are now taken against
   the model's own static value at the ladder's taps, and the fault reads
   0.69 LSB (scratch run at tt on the patched copy).

Signal offsets from the first sample
   The model's transient first took each signal's offset from whichever of
   its samples lay nearest the crossing. For S3 and S4 that was the first
   sample, which follows the operating point rather than a strobe, and they
   read -3.05 and -2.25 mV where later samples read under 0.5 mV. That
   raised the model's DNL at tt to 0.52 LSB (scratch Icarus run). The first
   sample now gives the hold's gain only.

Odd strobe chain
   The first strobe chain had five inverters, which inverted the delayed
   clock. The comparator clock then rose with clk and fell 3 ns later, and
   track never started in some periods, so the settling probe paired the
   wrong held levels with its strobes. The chain now has four inverters of
   L = 1.1 um, and the probe refuses any sample whose held input is not its
   level.

Model transient cut short
   With the strobe 3 ns after clk rises, the model's transient ended 1 ns
   after the last sampling edge, before the last strobe, and the model bench
   stopped on nine strobes for ten samples. The transient now runs 10 ns
   past the last sampling edge.

Hold aperture below zero
   Read 1 ns after the sampling edge, the ramp's held value gave an aperture
   of -0.20 ns at ss_cold and -0.07 ns at ff_hot, because the hold lags a
   moving input by its track time constant, and the model refused it. An
   aperture between -1 ns and zero is now taken as zero (section
   Real-number model).

Offset bench with every comparator
   The first form of the new offset bench clocked all nineteen comparators
   and loaded the track phases with the sample-and-hold, and took 4.4
   CPU-minutes a seed (two seeds, ``--samples 2``). The other comparators'
   inputs are now the 31 fF that a comparator presents with its clock low,
   the track phases keep their wire estimates, and a seed takes about 1.3
   CPU-minutes.

Reset rail beside the output band
   The rstb rail of the drawn folding stage ran 3 um below the band's
   lowest line, s0p, and kicked F0 by about 8 mV at every release of the
   output short (section Settling at the strobe). A grounded m2 shield now
   lies between them.

Long coarse lines
   The coarse lines ran across the whole band to resistors and switches at
   the far edge, 58 to 75 fF each behind Rc, and slowed F0 against F1 to F3
   (section Settling at the strobe). Rc and the weak resets now sit above
   F0's coarse cells, and the lines carry 14 to 18 fF.

Common sources at ss and 85 C
   The conversion read 30.76 dB at ss, 1.62 V and 85 C with the high
   resistors and capacitors, against 32 dB, with the folder pairs of 59 um2
   (``signoff sim signoff/blendfold.toml conversion --corner ss_cold --at
   temp=85`` at commit 8ff66ee). The settling probe at that corner showed
   the held input moving on after the sampling edge by about 1.3 % of the
   step from the previous sample, in the step's direction (-0.73 LSB after
   -61 LSB, nothing after no step), and the fine signals near their
   crossings lagging the static transfer at the held input by up to 1 LSB.
   Each pair's common source is discharged by its 8 uA tail alone, so after
   a large step it is still falling when track ends, and its gate-source
   capacitance drags the hold node and the cells' currents with it. The
   converter's corners had not shown it, because cold ss devices are faster
   than hot ones. Scratch conversions at the corner, with the extracted
   folding stage and the other sign-off netlists edited, read 29.66 dB with hold capacitors of twice the area,
   32.53 dB with a t_nov 1.3 ns shorter, 30.83 dB with pairs of the same
   area at W 84 um and L 0.7 um, and 32.87, 34.27 and 33.24 dB with pairs of
   50, 45 and 30 um2. The pairs are now 36 um by 1.2 um (43 um2, W/L 30),
   and the drawn stage reads 34.57 dB there (whole run of commit 597f380).
   The clock timing is unchanged.

Phase of the slow-hot record
   The sndr_slow_hot row runs one record, and its samples fall where few of
   them lie near a transition. With the samples moved across one 5.625
   degree step of the input in sixteenths, and at 28.8 degrees, the records
   at ss, 1.62 V and 85 C read 31.02 to 34.57 dB with a mean of 32.75 dB,
   and four of the seventeen missed 32 dB (the conversion_phase bench with
   ``-D record_phase`` from 24.73 to 30 degrees, ``signoff sim
   signoff/blendfold.toml conversion_phase --corner ss_cold --at temp=85``,
   on commit 2ee5700 with the bench added, the deck's seeded noise source
   included). The record at 28.8 degrees read 31.71 dB. The settling probe
   at that corner put the fine signals near their crossings up to 3 mV from
   their share of the settled value at the strobe, with shares of 0.81 to
   0.88, and after a step of 61 LSB the held input moved on by 0.33 LSB
   from 1 ns after the sampling edge to the strobe. Both come from the
   folders' speed, because the loads set the output time constant and each
   common source is discharged by its tail alone.

   Each attempt ran the same seventeen records on a scratch tree, eight
   runs side by side, with the deck's earlier noise source of 0.89 mV. The
   scratch trees and their runs are not kept in the repository.

   #. Tail lines at 8.9 uA at tt instead of 7.7 uA (mirror fingers of
      1.75 um in place of 1.4 um), tails of 7.5 um by 7.5 um for the same
      current density, and loads, strings and Rc a fifth shorter:
      32.48 to 35.62 dB, mean 34.12 dB. The probe, with 10 uA ideal
      tails, read strays of up to 2.2 mV, shares of 0.88 to 0.94 and a
      movement of 0.15 LSB after the step, and the active current at tt
      rose from 777 to 854 uA. This is the design.
   #. Tail lines at 11.5 uA (three fingers of 1.4 um), tails of 9 um and
      loads of two thirds: 1014.7 uA at tt against 1000 uA, so the
      attempt was dropped and its sweep stopped.
   #. Tail lines at 9.7 uA (fingers of 2 um) on the folding stage of
      attempt 1: 32.02 to 34.70 dB, mean 33.31 dB. More current drops each
      end cell's common source further at full scale, where its tail
      leaves saturation. The folding stage bench at ss, 1.62 V and 85 C
      with high resistors and capacitors and 10 uA ideal tails put the end
      crossings up to 0.58 LSB outwards, against 0.48 LSB before the
      change.
   #. Attempt 3 with tails of 12 um by 7.5 um, for a lower saturation
      voltage: end crossings within 0.31 LSB in that bench, 907 uA at tt,
      and over eight of the phases 32.51 to 35.34 dB, mean 33.45 dB,
      against 33.59 dB for attempt 1 on the same eight. Dropped, with the
      rest of its sweep.
   #. Tails of 12 um at 8.9 uA with loads a tenth shorter: end crossings
      within 0.35 LSB, no code error at ff_hot, and over eight of the
      phases 32.01 to 34.59 dB, mean 32.90 dB. Dropped, with the rest of
      its sweep.

   Why the wider tails read lower than attempt 1 was not analysed. The
   records move by about a decibel from one sixteenth to the next, so the
   worst of seventeen is a coarse figure. With the noise source raised to
   0.99 mV for the lower folder gain (Sizing runs, Input-referred noise),
   ``make -j 8 conversion-phases`` on commit 48d11dc reads 32.48 to
   35.47 dB over the sixteen phases, with a mean of 34.13 dB and the worst
   at 28.59 degrees, and the sndr_slow_hot_phase row holds the record at
   28.8 degrees. The sixteen runs took about 8.5 minutes each, eight side
   by side.

Sort of the phase sweep
   The first ``make conversion-phases`` sorted its summary on the word
   before the SNDR instead of the SNDR, so the run of commit 48d11dc
   printed its first phase in order, 24.73 degrees at 34.03 dB, as the
   worst. The worst, 32.48 dB at 28.59 degrees, was read from the sixteen
   logs. The summary now sorts on the figure (commit 33cf86e), and that
   form of the sort was tried on the same lines by hand.

Model transient operating point
   The model bench's block transient found no operating point at ss,
   1.62 V and 85 C with the pairs of 59 um2, and at ss_cold with the pairs
   of 43 um2: gmin and source stepping failed, and the transient operating
   point ran for over 20 minutes. Starting every folder output near its
   level and every comparator output low mended the first corner but not
   the second. A 1 Tohm shunt on every node (``rshunt``) lets the operating
   point converge at tt, ss_cold, ff_hot and ss, 1.62 V, 85 C in 4 to 11
   CPU-seconds (scratch runs of the operating point alone), and the whole
   transient then takes 67 to 85 s at those corners (``signoff sim
   signoff/blendfold.toml model`` at each, four runs side by side). The
   shunt draws about 1 pA from a node at 1 V, which moves a hold capacitor
   by about 14 uV in a clock.

Fewer model samples
   To save CPU time the model bench's transient was cut from nine held
   levels to seven. At ff_hot the share fit of one fine signal then had a
   single sample beyond 10 mV below zero, against the two that it needs,
   and the model bench stopped (``signoff sim ... conversion --corner
   ff_hot`` on an uncommitted tree with pairs of 45 um2). The nine levels
   were kept.
