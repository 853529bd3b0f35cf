* blendfold wake-up testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice
.include build/logic/blendfold_logic.spice

* KLU with gear integration and device bypass (design notes, Solver and time step)
.option klu method=gear bypass=1
.param vdd=1.8

* Input at the centre of code 32 (vd = +0.5 LSB), so the settled code is defined
.param lsb=15.625m
.csparam supply={vdd}

vdd vdd 0 pwl(0 {vdd} 1u {vdd})
vinp inp_source 0 {1.0 + lsb / 4}
vinn inn_source 0 {1.0 - lsb / 4}
rinp inp_source inp 50
rinn inn_source inn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 10n 0 10.5n {vdd})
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
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready) v(en)

* Raise en 2.5 ns before a falling clock edge; ready rises near 390 ns at
* every corner, and the run ends four clocks later for the settled code
tran 25n 500n 0 0.5n
wrdata wake_en_ready.txt v(ready) v(en)
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
wrdata wake_en_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)

* Ramp the supply in 100 ns with en following it; ready rises by 490 ns at
* ss_cold, three clocks before the end
let ramp = vector(4) * 0
let ramp[2] = 100n
let ramp[3] = supply
alter @vdd[pwl] = ramp
alter @ven[pwl] = ramp
tran 25n 575n 0 0.5n
wrdata wake_ramp_ready.txt v(ready) v(en)
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
wrdata wake_ramp_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready)
.endc
.end
