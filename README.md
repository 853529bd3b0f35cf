# blendfold

blendfold is a 6-bit, 40 MS/s folding-and-interpolating ADC hard macro in SKY130 for the burst-mode supervisory channel of a microcontroller. It converts a differential input of 1.0 V peak-to-peak around 1.0 V into an offset-binary code, powers down to microamps between bursts, and raises ready once its codes are valid after enable.

```
 inp, inn ──► sample_hold ──► folding_stage ──┬─► 16 fine comparators ──┐
                                   ▲   ▲      └─► 3 coarse comparators ─┤
 reft, refb ─► reference_ladder ───┘   │                               ├─► blendfold_logic ─► code[5:0], ready
 en ─────────► bias ──── tail lines ───┘── bias_good ──────────────────┤
 clk, en ────► clock_phases ──► track, comparator clock, logic clock ──┘
```

A transmission-gate sample-and-hold drives the gates of a base-4 folding stage directly. Four folders of seven differential-difference cells and a resistive interpolator give sixteen fine zero crossings per fold, and three cells of the first folder give the coarse signals, so coarse and fine crossings come from the same devices. Nineteen StrongARM comparators decide at the rising clock edge, and one synthesised SystemVerilog block turns their code into six bits and a ready flag on the falling edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | in | Differential input, 1.0 V peak-to-peak around 1.0 V |
| reft, refb | in | Reference top (1.375 V) and bottom (0.625 V), from a buffered source |
| clk | in | 40 MHz clock. The input is held on the falling edge |
| en | in | Enable. Low switches off every bias, tail and ladder current and clears the logic |
| code[5:0] | out | Offset-binary code, 0 while ready is low, changes after the falling edge of clk |
| ready | out | High from the sixteenth falling clk edge after en rises, once the bias is good |

## Results

Every figure below comes from one whole `make check` run on a clean clone (the sign-off run `signoff run signoff/blendfold.toml`), on the schematic netlists of every block with the kit's models. No block is drawn yet, so no figure is from an extracted layout, and the real-number model is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| SNDR, 4.375 MHz, 64 points (dB) | at least 32 | 36.4 | 26.3 | 36.5 | missed at ss_cold |
| Code error over the staircase (LSB) | at most 1 | 1 | 2 | 1 | met at tt, missed at ss_cold |
| Offset of the centre crossing, sigma of 30 seeds (mV) | at most 4.7 | 6.97 | | | missed |
| Active current at 40 MS/s (uA) | at most 1000 | 836 | | | met |
| Power-down current at 85 C, worse of 1.62 V and 1.98 V (uA) | at most 10 | 0.31 | 0.038 | 2.95 | met (the 2 uA stretch goal is missed at ff_hot) |
| Wake, en rising to ready (ns) | at most 500 | 413.6 | 439.2 | 378.2 | met (worse of en rising and a supply ramp with en high) |
| First code after ready against the settled code (LSB) | at most 1 | 0 | 1 | 0 | met |
| Bias start-up to 99 % of the tail current (ns) | at most 200 | 50.4 | 97.9 | 70.0 | met |
| DNL, missing codes, model agreement, Nyquist SNDR | | | | | not built (model) |
| Logic bench, reset test, slack, routing | | | | | not built (logic bench and flow) |

The SNDR record carries a seeded input-referred noise source of 1.17 mV, an estimate from `.noise` on the folding stage and the hold capacitors' kT/C at tt, because transient devices are silent in ngspice. Rows that are missed stand in `signoff/pending` with their figures. The design notes in `doc/design_notes.rst` keep the sizing runs, the CPU time of each bench and each design failure with its cause and fix.


## Using the project

The project needs the `signoff` command, the project's sign-off tool, which is installed on this machine and is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, with its reason.

It also needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`.

Convert the 4.375 MHz sine once at the typical corner:

    make conversion

Run the tests and the whole sign-off, as CI does:

    make check

`make check` netlists the xschem schematics, synthesises the logic onto sky130_fd_sc_hd and writes its transistor netlist, runs the unit tests and the Icarus test of the logic, and then runs `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf-cell schematics and the generators that write them |
| spice | The hand-written top level |
| rtl, synth | The encoder and ready logic and its synthesis script |
| benches | ngspice testbenches |
| tools | Measurement scripts and the netlist writer |
| tests | Unit tests, the logic testbench and planted faults |
| signoff | The sign-off configuration, its locked limits and the pending list |
| doc | The design review and the design notes |
