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
   run of clock_phases loading sample_hold.

Run times and size
------------------

The whole converter holds 1882 transistors: 823 in the analog blocks (the
nineteen comparators count 437 of them) and 1059 in the 88 kit cells of the
logic. The times below are the wall-clock time of each ngspice run in the
first whole ``make check`` run on a clean clone, where eight single-threaded
runs shared eight cores, so each is close to that run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
   * - conversion (85 clocks)
     - 3
     - 24.0 min
     - 28.0 min
     - 24.0 min
   * - codes (about 55 clocks)
     - 3
     - 15.4 min
     - 17.6 min
     - 14.3 min
   * - wake (three cases of 30 clocks)
     - 3
     - 21.6 min
     - 23.1 min
     - 22.8 min
   * - active (40 clocks)
     - 1
     - 10.8 min
     -
     -
   * - powerdown (300 ns, two supplies at 85 C)
     - 6
     - 74 s and 48 s
     - 77 s and 60 s
     - 53 s and 43 s
   * - offset (12 bisection steps and a DC sweep)
     - 30
     - about 100 s each
     -
     -
   * - bias, comparator, sample_hold, reference_ladder
     - 3 each
     - 13 s or less
     -
     -

The whole run took 44 min 20 s of wall time and 250 CPU-minutes on eight cores, against the aim of
30 minutes. The conversion bench at ss_cold is the longest single run.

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
   new phase ``trackd`` from clock_phases. The held error is now under
   0.06 LSB at every corner over the full range (0.005 LSB at tt).

Folding stage settling
   The folding stage bench reads a settling time of 23 to 24 ns at every
   corner, against the 12.5 ns hold, with a time constant near 7.4 ns rather
   than the 2.5 ns of the plan. Each folder load (about 10 kohm) charges the
   drains of fourteen 30 um pair devices, its share of the interpolation
   nodes and four comparator inputs. With the previous sample's residue left
   on the outputs, the conversion bench at tt (stand-in bias, 0.5 ns time
   step) read 33.3 dB. A pfet_01v8_lvt reset switch (4 um by 0.35 um) now
   shorts each of the nineteen comparator input pairs while the hold tracks
   (gate on trackb), so every hold settles from zero and the sign near a
   crossing no longer depends on the sample before. The same run then read
   35.3 dB. The loaded gain at S0 is 0.50 at tt, about half of the plan's
   figure, because the cells 16 LSB away still carry about 45 % of the slope.

Centre-crossing offset
   The offset row is missed at tt. Each attempt ran the offset bench, which
   bisects the input that flips the S0 comparator and also finds the
   folder's own crossing from a DC sweep, with the kit's mismatch models.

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
   is therefore not the cause. The later release leaves about 1.2 ns less
   for settling, which is one candidate, and the cause is still open.
