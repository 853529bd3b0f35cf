* blendfold stuck-bias testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice

* The logic as XSPICE gates from the kit cells' functions, with their pin loads
.include build/logic/blendfold_logic.xspice.spice

* KLU with gear integration and device bypass (design notes, Solver and time step)
.option klu method=gear bypass=1
.param vdd=1.8
.param lsb=15.625m

vdd vdd 0 {vdd}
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

* Hold the bias core's pmos gate at vdd, its zero-current state
rhold xdut.xbias.pgate hold 1
vhold hold 0 {vdd}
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
save v(ready) v(en) v(xdut.bias_good)

* Raise en as in the wake bench; ready would rise near 390 ns, two clocks
* before the end, if the bias were running
tran 25n 450n 0 0.5n
wrdata stuck_bias_ready.txt v(ready) v(en)
meas tran bias_good_peak max v(xdut.bias_good)
.endc
.end
