* blendfold conversion testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice
.include build/logic/blendfold_logic.spice
.param vdd=1.8

* Input: 4.375 MHz at -0.5 dBFS, 7 periods in 64 samples at 40 MS/s
.param fin=4.375meg
.param peak={0.25 * pwr(10, -0.5 / 20)}

* Input-referred noise, an estimate: transient devices are silent, so the
* noise bench's figure at tt (1.17 mV from .noise on the folding stage and
* 0.05 mV of kT/C on the hold capacitors) is added here as one seeded
* differential source. It takes a new value 5 ns after each rising clock
* edge, clear of the edges, so each sample sees its own draw. The
* comparators' own noise is not included.
.param noise_rms=1.17m

vdd vdd 0 {vdd}
vinp inp_source 0 sin(1.0 {peak} {fin} 0 0 30)
vinn inn_source 0 sin(1.0 {-peak} {fin} 0 0 30)
vnoise inp_noisy inp_source dc 0 trrandom(2 25n 5n {noise_rms} 0)
rinp inp_noisy inp 50
rinn inn_source inn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 2n 0 2.5n {vdd})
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
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
tran 25n 2110n 0 0.2n
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
wrdata conversion_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
.endc
.end
