* blendfold code staircase probe
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/blendfold.spice
.include build/logic/blendfold_logic.spice

* KLU with gear integration and device bypass (design notes, Solver and time step)
.option klu method=gear bypass=1
.param vdd=1.8

* One level per clock at the centre of a code, from the shared stimulus
.param early=0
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

* Keep the held input, the comparator clock, every comparator input and output
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ready) v(xdut.hp) v(xdut.hn) v(xdut.cclk) v(xdut.rstb)
save v(xdut.s0p) v(xdut.s0n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n) v(xdut.s4p) v(xdut.s4n) v(xdut.s5p) v(xdut.s5n)
save v(xdut.s6p) v(xdut.s6n) v(xdut.s7p) v(xdut.s7n) v(xdut.s8p) v(xdut.s8n) v(xdut.s9p) v(xdut.s9n) v(xdut.s10p) v(xdut.s10n) v(xdut.s11p) v(xdut.s11n)
save v(xdut.s12p) v(xdut.s12n) v(xdut.s13p) v(xdut.s13n) v(xdut.s14p) v(xdut.s14n) v(xdut.s15p) v(xdut.s15n) v(xdut.c0p) v(xdut.c0n) v(xdut.c1p) v(xdut.c1n)
save v(xdut.c2p) v(xdut.c2n)
save v(xdut.fine0) v(xdut.fine1) v(xdut.fine2) v(xdut.fine3) v(xdut.fine4) v(xdut.fine5) v(xdut.fine6) v(xdut.fine7) v(xdut.fine8) v(xdut.fine9)
save v(xdut.fine10) v(xdut.fine11) v(xdut.fine12) v(xdut.fine13) v(xdut.fine14) v(xdut.fine15) v(xdut.coarse0) v(xdut.coarse1) v(xdut.coarse2)
tran 25n 1400n 0 0.5n
write codes_probe.raw
.endc
.end
