blendfold datasheet
===================

blendfold is a 6-bit, 40 MS/s folding-and-interpolating ADC hard macro for
SKY130. It converts a differential input of 1.0 V peak-to-peak around 1.0 V
into an offset-binary code, and it is meant for short bursts: with enable
low no bias, tail or ladder current flows, and after enable rises the ready
flag marks the first valid code within 500 ns.

A transmission-gate sample-and-hold drives a base-4 folding stage of four
folders, whose outputs a resistive interpolator turns into sixteen fine
zero crossings per fold. Three cells of the first folder give the coarse
bits from the same devices and taps. Nineteen StrongARM comparators decide
about 3 ns after the rising clock edge, and a small synthesised block
encodes their outputs on the falling edge of a logic clock that follows clk
by the same delay.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, -40 C to 85 C
   * - inp, inn
     - in
     - Differential input, 1.0 V peak-to-peak around 1.0 V
   * - reft, refb
     - in
     - Reference top (1.375 V) and bottom (0.625 V)
   * - clk
     - in
     - 40 MHz clock, high for at least 12 ns. The input is held on the
       falling edge
   * - en
     - in
     - Enable. Low switches off every bias, tail and ladder current and
       clears code and ready at once
   * - code[5:0]
     - out
     - Offset-binary code, 0 while ready is low
   * - ready
     - out
     - High from the sixteenth falling edge of the logic clock after en
       rises, once the internal bias is good

Transfer function and timing
----------------------------

With vd = v(inp) - v(inn) and one LSB = (reft - refb) / 48, which is
15.625 mV with the references above, the code is floor(vd / LSB) + 32,
held at 0 and 63 beyond the range. Inputs up to 8 LSB beyond full scale
read 0 or 63 (the logic bench on the model). Larger inputs can fold back
into the range.

The input is sampled on the falling edge of clk. Inside the macro a chain
of four long-channel inverters delays clk by D, which is 3.0 ns at tt,
4.3 ns at ss_cold and 2.4 ns at ff_hot. The comparators decide D after the
next rising edge, so the folding stage settles for 12.5 ns plus D, and
their evaluation ends on the next falling edge of clk. The logic registers
the code D after that falling edge, so a code appears one clock after its
sample. The outputs change about 3 ns (tt) to 5 ns (ss_cold) after the
falling edge of clk, and you should read them on the rising edge.

Track lasts the high time of clk less D and a further 2 to 3 ns for the
comparators to decide, so keep clk high for at least 12 ns. With the
benches' 12.5 ns the hold tracks for 5.9 ns at ss_cold, and after a step of
61 LSB the held input lies 0.32 LSB from its source 1 ns after the sampling
edge (settling probe on the extracted folding stage, commit 02f8c07).

Raise en and keep clk running. ready rises on the sixteenth falling edge
of the logic clock after en, and stays low until the bias is good, so the
first code with ready high is valid. Because the logic clock follows clk
by D, en that rises within D after a falling edge of clk counts that edge.
code reads 0 while ready is low. Dropping en clears code and ready at once
and switches the analog blocks off. Stop clk in power-down, at either
level. The power-down current holds only with clk stopped, because a
running clk keeps the track and logic clock buffers switching.

Driving the macro
-----------------

* Drive inp and inn from a source of 50 ohm or less, around a common mode
  of 1.0 V.
* Drive reft and refb from buffered references of 10 ohm or less. The
  ladder draws about 40 uA from reft, and its switches open in power-down.
  Bring reft and refb up with or after vdd, and never drive them above vdd.
* Give clk edges of about 0.5 ns and a high time of at least 12 ns,
  because the hold tracks in the high half of the period after the
  comparators have decided.
* Load each output with no more than 50 fF.

Specification and measured figures
----------------------------------

Every figure below comes from the sign-off run of ``make check`` on a clean
clone of commit 33cf86e, with the kit's models at three corners: tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V) and ff_hot (ff, 85 C, 1.98 V).
The source column says what was simulated. Transistors means every analog
block on the kit's devices, with the folding stage extracted from its
layout where it says so and the others from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - SNDR, 4.375 MHz at -0.5 dBFS, 64 points (dB)
     - at least 32
     - 36.01
     - 35.95
     - 35.13
     - transistors, extracted folding stage, logic as XSPICE gates, seeded noise estimate
   * - SNDR as above at ss, 1.62 V and 85 C, with the high resistors and
       capacitors of ss_cold, worst of sixteen input phases (dB)
     - at least 32
     -
     - 32.48
     -
     - as for SNDR, ``make -j 8 conversion-phases`` at commit 48d11dc
   * - Code error over the staircase (LSB)
     - at most 1
     - 0
     - 0
     - 1
     - transistors, extracted folding stage, logic as XSPICE gates
   * - DNL, 16384-sample sine histogram (LSB)
     - at most 0.5
     - 0.21
     - 0.17
     - 0.24
     - model, nominal devices, parameters from block runs at the corner
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - model, as for DNL
   * - Offset of the centre crossing, sigma of 30 seeds (mV)
     - at most 4.7
     - 4.59
     -
     -
     - transistors, extracted folding stage, other blocks from their schematics
   * - Active current at 40 MS/s, vdd and reft (uA)
     - at most 1000
     - 854.1
     -
     -
     - transistors with the logic cells, extracted folding stage
   * - Power-down current at 85 C, worse of 1.62 V and 1.98 V (uA)
     - at most 10
     - 0.30
     - 0.037
     - 2.85
     - transistors with the logic cells, extracted folding stage
   * - Wake, en rising or supply ramp to ready (ns)
     - at most 500
     - 391.2
     - 417.9
     - 380.3
     - transistors with the logic cells, extracted folding stage
   * - First code after ready against the settled code (LSB)
     - at most 1
     - 0
     - 0
     - 0
     - transistors with the logic cells, extracted folding stage
   * - Bias start-up to 99 % of the tail current (ns)
     - at most 200
     - 103.1
     - 89.3
     - 59.5
     - bias schematic with every tail as load
   * - Model SNDR against transistor SNDR (dB)
     - at most 1.5
     - 1.16
     - 1.28
     - 1.29
     - model and transistors on the same record; ss_cold and ff_hot are
       printed only
   * - Near-Nyquist SNDR, 4096 points, stretch (dB)
     - at least 30
     - 36.43
     - 36.62
     - 34.73
     - model
   * - Power-down current at 85 C, stretch (uA)
     - at most 2
     - 0.30
     - 0.037
     - 2.85 (missed)
     - as for the power-down row
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - RTL with the model in Icarus, ideal parameters
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Setup slack, slow and fast corners with 5 % derate (ns)
     - at least 0
     - 0.875
     -
     -
     - routed logic, OpenROAD
   * - Hold slack, slow and fast corners with 5 % derate (ns)
     - at least 0
     - 0.127
     -
     -
     - routed logic, OpenROAD
   * - Detailed-route violations
     - 0
     - 0
     -
     -
     - routed logic, OpenROAD
   * - Worst DC crossing error of the folding stage (LSB)
     - at most 0.5
     - 0.20
     - 0.23
     - 0.32
     - extracted folding stage with ideal taps

Every row is met but the power-down stretch goal. The SNDR record carries
a seeded input-referred noise source of 0.99 mV, an estimate from
``.noise``, because transistor devices are silent in a transient run. The
sign-off runs the record at ss, 1.62 V and 85 C at two phases of the input,
which read 34.97 dB and 33.64 dB (rows sndr_slow_hot and
sndr_slow_hot_phase). The wake row is the worse of en rising and a
supply ramp with en high, whose six runs read 340.6 to 417.9 ns. The
staircase at ff_hot reads codes 5, 15 and 58 where it expects 4, 16 and
59. The centre-crossing offset has a folder part of 3.17 mV and a
comparator part of 2.46 mV over the 30 seeds, which add in quadrature to
4.01 mV, so the 4.59 mV of this draw sits near the limit because the two
parts add rather than cancel.

The project adds rows of its own for the blocks, on the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Transmission-gate resistance, 0.7 V to 1.3 V (ohm)
     - at most 200
     - 52.3
     - 180.1
     - 36.4
     - sample-and-hold schematic
   * - Hold error 1 ns into the hold (LSB)
     - at most 0.25
     - 0.029
     - 0.041
     - 0.030
     - sample-and-hold schematic, extracted folding stage as load
   * - Drop across a ladder power-down switch (mV)
     - at most 3.75
     - 2.63
     - 2.38
     - 2.97
     - ladder schematic
   * - Spread of the settled shares at the strobe (%)
     - at most 15
     - 3.34
     - 4.39
     - 2.73
     - model bench's block transient, extracted folding stage
   * - Wrong comparator decisions at 1 mV and 20 mV
     - 0
     - 0
     - 0
     - 0
     - comparator schematic
   * - Early rises of ready
     - 0
     - 0
     - 0
     - 0
     - transistors with the logic cells
   * - Rises of ready with the bias stuck at zero current
     - 0
     - 0
     - 0
     - 0
     - transistors, logic as XSPICE gates

Plots
-----

The plots come from ``tools/plots.py`` on the same sign-off run
(``make plots``), and the layout picture from ``tools/layout_png.py``.

.. image:: spectrum_tt.png

.. image:: dnl.png

.. image:: staircase.png

.. image:: wake.png

.. image:: folding_stage_layout.png

Using the macro
---------------

* ``spice/blendfold.spice`` holds the subcircuit ``blendfold``, with the
  ports in the order of the table above. Include the leaf cells' netlists
  (``make netlists``) and the logic's netlist (``make logic``) with it.
* ``xschem/blendfold.sym`` places the macro in an xschem schematic. Add the
  project's ``xschem`` folder to ``XSCHEM_USER_LIBRARY_PATH``.
* ``model/blendfold_model.sv`` is the real-number model with the real
  logic, for system simulations. It takes the differential input as a real
  (``vd``) with clk and en, and reads its parameters from the file named by
  ``+model_params=``, in the form that the model bench writes at each
  corner (``model_params.txt`` in its run folder). Without one it is ideal.
  Its SNDR on the 4.375 MHz record reads 1.16 dB above that of the
  transistors at tt.

Known limits
------------

* The SNDR at ss, 1.62 V and 85 C depends on where the samples fall on
  the sine. Over sixteen phases across one 5.625 degree step of the input
  the records read 32.48 to 35.47 dB, the worst at 28.59 degrees
  (``make -j 8 conversion-phases`` at commit 48d11dc).
* At the crossed corner fs, 1.98 V, 85 C with typical resistors and
  capacitors, the folding stage's worst DC crossing error is 0.508 LSB
  against 0.5, at the end folds, and 0.484 LSB at ss, 1.62 V, 85 C (the
  folding_stage bench on the layout of commit efabda9).
* The power-down current at ff_hot is 2.85 uA against the 2 uA stretch
  goal.
