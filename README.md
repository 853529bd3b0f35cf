# blendfold

blendfold is a 6-bit, 40 MS/s folding-and-interpolating ADC hard macro in SKY130 for the burst-mode supervisory channel of a microcontroller. It converts a differential input of 1.0 V peak-to-peak around 1.0 V into an offset-binary code, powers down to microamps between bursts, and raises ready once its codes are valid after enable.

```
 inp, inn ──► sample_hold ──► folding_stage ──┬─► 16 fine comparators ──┐
                                   ▲   ▲      └─► 3 coarse comparators ─┤
 reft, refb ─► reference_ladder ───┘   │                               ├─► blendfold_logic ─► code[5:0], ready
 en ─────────► bias ──── tail lines ───┘── bias_good ──────────────────┤
 clk, en ────► clock_phases ──► track, comparator clock, logic clock ──┘
```

A transmission-gate sample-and-hold drives the gates of a base-4 folding stage directly. Four folders of seven differential-difference cells and a resistive interpolator give sixteen fine zero crossings per fold, and three cells of the first folder give the coarse signals, so coarse and fine crossings come from the same devices. Nineteen StrongARM comparators decide about 3 ns after the rising clock edge (4.3 ns at ss_cold), so the folding stage settles for about 15 ns, and one synthesised SystemVerilog block turns their code into six bits and a ready flag on the logic clock's falling edge, which follows clk by the same delay.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | in | Differential input, 1.0 V peak-to-peak around 1.0 V |
| reft, refb | in | Reference top (1.375 V) and bottom (0.625 V), from a buffered source |
| clk | in | 40 MHz clock, high for at least 12 ns. The input is held on the falling edge |
| en | in | Enable. Low switches off every bias, tail and ladder current and clears the logic |
| code[5:0] | out | Offset-binary code, 0 while ready is low, changes about 3 ns (tt) to 5 ns (ss_cold) after the falling edge of clk |
| ready | out | High from the sixteenth falling edge of the logic clock (clk delayed by 2.4 to 4.5 ns) after en rises, once the bias is good |

## Results

Every figure below comes from the whole `make check` run of commit 33cf86e on a clean clone with an empty HOME (`signoff run signoff/blendfold.toml`), except the worst SNDR of the sixteen input phases at ss, 1.62 V and 85 C, which comes from `make -j 8 conversion-phases` at commit 48d11dc. The folding stage is simulated from its extracted layout in every whole-converter bench, in the offset bench and in the model bench's block runs, and the other blocks from their schematics, with the kit's models. The active, power-down and wake benches run the logic's kit cells as transistors. The SNDR, staircase and stuck-bias benches run the same synthesised cells as XSPICE gates, each input loaded with the cells' pin capacitance, and start converting with the bias at its operating point. The datasheet (`doc/datasheet.rst`) lists every row with its source.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| SNDR, 4.375 MHz, 64 points (dB) | at least 32 | 36.01 | 35.95 | 35.13 | transistors | met |
| SNDR at ss, 1.62 V and 85 C, with the high resistors and capacitors of ss_cold, worst of sixteen input phases (dB) | at least 32 | | 32.48 | | transistors | met (34.97 and 33.64 dB on the two records of the sign-off) |
| Code error over the staircase (LSB) | at most 1 | 0 | 0 | 1 | transistors | met |
| DNL, sine histogram (LSB) | at most 0.5 | 0.21 | 0.17 | 0.24 | model | met |
| Missing codes | 0 | 0 | 0 | 0 | model | met |
| Offset of the centre crossing, sigma of 30 seeds (mV) | at most 4.7 | 4.59 | | | transistors | met |
| Active current at 40 MS/s (uA) | at most 1000 | 854.1 | | | transistors | met |
| Power-down current at 85 C, worse of 1.62 V and 1.98 V (uA) | at most 10 | 0.30 | 0.037 | 2.85 | transistors | met (the 2 uA stretch goal is missed at ff_hot) |
| Wake, en rising to ready (ns) | at most 500 | 391.2 | 417.9 | 380.3 | transistors | met (worse of en rising and a supply ramp with en high) |
| First code after ready against the settled code (LSB) | at most 1 | 0 | 0 | 0 | transistors | met |
| Bias start-up to 99 % of the tail current (ns) | at most 200 | 103.1 | 89.3 | 59.5 | bias schematic | met |
| Model SNDR against transistor SNDR (dB) | at most 1.5 | 1.16 | 1.28 | 1.29 | model and transistors | met (ss_cold and ff_hot are printed only) |
| Near-Nyquist SNDR, 4096 points, stretch (dB) | at least 30 | 36.43 | 36.62 | 34.73 | model | met |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus | met |
| Setup and hold slack at the slow and fast corners (ns) | at least 0 | 0.875, 0.127 | | | routed logic | met |
| Detailed-route violations | 0 | 0 | | | routed logic | met |

The offset's folder and comparator parts are 3.17 mV and 2.46 mV over the 30 seeds, which add in quadrature to 4.01 mV, so the 4.59 mV of this draw sits near the limit because the two parts add rather than cancel. The staircase at ff_hot reads codes 5, 15 and 58 where it expects 4, 16 and 59. The whole run took 44 min 51 s of wall time and 259.2 CPU-minutes on eight cores, and all three planted faults of `signoff/blendfold.toml` and the layout fault of `signoff/folding_stage.toml` were caught.

The SNDR record carries a seeded input-referred noise source of 0.99 mV, an estimate from `.noise` on the extracted folding stage, the hold capacitors' kT/C and the comparators' own noise, because transient devices are silent in ngspice. Rows that are missed stand in `signoff/pending` with their figures. The design notes keep the sizing runs, the model's parameters, the CPU time of each bench and each design failure with its cause and fix.

## Folding stage layout

The folding stage is drawn by a short Magic script, `layout/folding_stage.tcl`, which places the input and reference pairs in common-centroid rows with dummies, the tails in a matched array, and the load, interpolation and coarse resistors as equal unit segments in one orientation. The coarse resistors and their weak reset switches stand above the three coarse cells of F0, so that the coarse nodes stay small, and a grounded shield separates the output band from the reset rail. `make layout` draws it, writes the GDS, and extracts it with capacitances to substrate and between wires, merging the parallel fingers of each device so that the whole-converter benches run about five times faster than with one device per finger. The core measures 613 um by 150 um (92,100 um2).

![Folding stage layout](doc/folding_stage_layout.png)

`signoff/folding_stage.toml` signs the drawn core off on its own: DRC, LVS against the schematic less its estimated wire loads, the extraction, and the worst DC crossing error of the sixteen fine signals against ideal taps (at most 0.5 LSB, 0.20, 0.23 and 0.32 LSB at tt, ss_cold and ff_hot in the same run). `make layout-picture` redraws the picture, with a Python that has the klayout module.

## Using the project

The project needs the `signoff` command, the project's sign-off tool, which is installed on this machine and is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, with its reason.

It also needs ngspice, xschem, Magic, Netgen, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. `make plots` also needs matplotlib, which `make check` does not use.

Convert the 4.375 MHz sine once at the typical corner:

    make conversion

Convert a 19.375 MHz sine (31 periods in 64 samples) on the transistors and on the model at the typical corner. No row judges this run:

    make conversion-nyquist

Convert at ss, 1.62 V and 85 C with the high resistors and capacitors at sixteen phases across one 5.625 degree step of the input, and print the worst record. Each of the sixteen runs takes about 10 CPU-minutes, so give it the cores:

    make -j 8 conversion-phases

Run the tests and the whole sign-off, as CI does:

    make check

`make check` netlists the xschem schematics, synthesises the logic onto sky130_fd_sc_hd and writes its transistor netlist and an XSPICE netlist of the same cells, places and routes the logic with the stock OpenROAD flow (`flow/run.sh`), draws and extracts the folding stage, runs the unit tests, the Icarus test of the logic on its RTL and on its flattened gates and the netlist test of the macro's symbol, and then runs `signoff run` on each configuration in `signoff/` (the whole converter and the folding stage on its own) and prints the pending list.

Draw the datasheet's plots from a finished sign-off run:

    make plots

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf-cell schematics, the generators that write them, and the macro's symbol |
| spice | The hand-written top level |
| rtl, synth | The encoder and ready logic and its synthesis scripts |
| flow | The OpenROAD flow script and constraints of the logic |
| model | The real-number model of the converter |
| layout | The Magic scripts that draw and extract the folding stage |
| benches | ngspice testbenches, and the Icarus testbenches of the model and the logic |
| tools | Measurement scripts and the netlist writers |
| tests | Unit tests, the logic testbench and planted faults |
| signoff | The sign-off configurations, the locked limits and the pending list |
| doc | The datasheet, the design review, the design notes and the plots |
