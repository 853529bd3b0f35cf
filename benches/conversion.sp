* blendfold conversion testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice
* The logic as XSPICE gates from the kit cells' functions, with their pin loads
.include build/logic/blendfold_logic.xspice.spice

* KLU with gear integration and device bypass (design notes, Solver and time step)
.option klu method=gear bypass=1
.param vdd=1.8

* Input: 4.375 MHz at -0.5 dBFS, 7 periods in 64 samples at 40 MS/s
.param fin=4.375meg
.param peak={0.25 * pwr(10, -0.5 / 20)}

* Input-referred noise, an estimate: transient devices are silent, so the
* noise is added as one seeded differential source. The noise bench gives
* 0.823 mV at tt from .noise on the extracted folding stage with the hold
* capacitors' kT/C, and the comparator_noise bench 198 uV at a comparator
* input at tt. That one is referred to the input through the loaded gain at
* S0 (0.45) times the share of the hold that the folder settles by the
* strobe (about 0.8), 0.55 mV, so the source carries
* sqrt(0.823^2 + 0.55^2) = 0.99 mV. It takes a new value 5 ns after each
* rising clock edge, clear of the edges, so each sample sees its own draw.
* The whole SNDR figure is an estimate.
.param noise_rms=0.99m

vdd vdd 0 {vdd}
* The record starts at clock 10. The phase at t = 0 is record_phase plus 11
* clocks of the input, so the samples fall where they fall in a record that
* starts at clock 21 after the sixteen-clock wake-up.
.param record_phase=30
.param phase={record_phase + 360 * fin * 11 * 25n}
vinp inp_source 0 sin(1.0 {peak} {fin} 0 0 {phase})
vinn inn_source 0 sin(1.0 {-peak} {fin} 0 0 {phase})
vnoise inp_noisy inp_source dc 0 trrandom(2 25n 5n {noise_rms} 0)
rinp inp_noisy inp 50
rinn inn_source inn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 50
* en high from the start: the bias starts from its operating point and the
* logic's edge counter from full, so ready rises within a few clocks
ven en_source 0 {vdd}
ren en_source en 50

xdut vdd 0 inp inn reft refb clk en code0 code1 code2 code3 code4 code5 ready blendfold
cload0 code0 0 50f
cload1 code1 0 50f
cload2 code2 0 50f
cload3 code3 0 50f
cload4 code4 0 50f
cload5 code5 0 50f
cloadr ready 0 50f

.control
set num_threads=1

* Keep the transient tolerance that ngspice otherwise lowers from 7 to 1 for
* any XSPICE device, which doubles the time points
set xtrtol=7
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
tran 25n 1835n 0 0.5n
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
wrdata conversion_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
.endc
.end
