* blendfold code staircase testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice
* The logic as XSPICE gates from the kit cells' functions, with their pin loads
.include build/logic/blendfold_logic.xspice.spice

* KLU with gear integration and device bypass (design notes, Solver and time step)
.option klu method=gear bypass=1
.param vdd=1.8

* One level per clock at the centre of a code, from the shared stimulus,
* 11 clocks earlier than after the wake-up because en is high from the start
.param early=11
.include benches/staircase.inc
binn inn_source 0 v={2.0 - v(inp_source)}
rinp inp_source inp 50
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
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready) v(inp_source) v(inn_source)
tran 25n 1125n 0 0.5n
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready) v(inp_source) v(inn_source)
let vd = v(inp_source) - v(inn_source)
wrdata codes_record.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready) vd
.endc
.end
