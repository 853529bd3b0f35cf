* blendfold folding stage reset release testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param x=1.5
.param lsb=15.625m

* The folding stage with ideal taps and tails and all nineteen comparators
* in reset as its load, the held input at x (LSB above code 0) through
* 50 ohm. rstb releases the output short at 10 ns, and the bench reads how
* far S0, S1 and S4 have settled 11 ns later against their values at 40 ns.
vdd vdd 0 {vdd}
vr0 r0 0 {1.0 + (0 - 12) * 31.25m}
vr1 r1 0 {1.0 + (1 - 12) * 31.25m}
vr2 r2 0 {1.0 + (2 - 12) * 31.25m}
vr3 r3 0 {1.0 + (3 - 12) * 31.25m}
vr4 r4 0 {1.0 + (4 - 12) * 31.25m}
vr5 r5 0 {1.0 + (5 - 12) * 31.25m}
vr6 r6 0 {1.0 + (6 - 12) * 31.25m}
vr7 r7 0 {1.0 + (7 - 12) * 31.25m}
vr8 r8 0 {1.0 + (8 - 12) * 31.25m}
vr9 r9 0 {1.0 + (9 - 12) * 31.25m}
vr10 r10 0 {1.0 + (10 - 12) * 31.25m}
vr11 r11 0 {1.0 + (11 - 12) * 31.25m}
vr12 r12 0 {1.0 + (12 - 12) * 31.25m}
vr13 r13 0 {1.0 + (13 - 12) * 31.25m}
vr14 r14 0 {1.0 + (14 - 12) * 31.25m}
vr15 r15 0 {1.0 + (15 - 12) * 31.25m}
vr16 r16 0 {1.0 + (16 - 12) * 31.25m}
vr17 r17 0 {1.0 + (17 - 12) * 31.25m}
vr18 r18 0 {1.0 + (18 - 12) * 31.25m}
vr19 r19 0 {1.0 + (19 - 12) * 31.25m}
vr20 r20 0 {1.0 + (20 - 12) * 31.25m}
vr21 r21 0 {1.0 + (21 - 12) * 31.25m}
vr22 r22 0 {1.0 + (22 - 12) * 31.25m}
vr23 r23 0 {1.0 + (23 - 12) * 31.25m}
vr24 r24 0 {1.0 + (24 - 12) * 31.25m}
itail0 0 tail0 9u
xd0 tail0 tail0 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
itail1 0 tail1 9u
xd1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
itail2 0 tail2 9u
xd2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
itail3 0 tail3 9u
xd3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vinp inp_source 0 {1.0 + (x - 32) * lsb / 2}
vinn inn_source 0 {1.0 - (x - 32) * lsb / 2}
rinp inp_source inp 50
rinn inn_source inn 50
vrst rstb 0 pwl(0 0 10n 0 10.3n {vdd})
vclk clk 0 0

xfold inp inn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n rstb vdd 0 folding_stage
xfine0 s0p s0n clk fine0 vdd 0 comparator
xfine1 s1p s1n clk fine1 vdd 0 comparator
xfine2 s2p s2n clk fine2 vdd 0 comparator
xfine3 s3p s3n clk fine3 vdd 0 comparator
xfine4 s4p s4n clk fine4 vdd 0 comparator
xfine5 s5p s5n clk fine5 vdd 0 comparator
xfine6 s6p s6n clk fine6 vdd 0 comparator
xfine7 s7p s7n clk fine7 vdd 0 comparator
xfine8 s8p s8n clk fine8 vdd 0 comparator
xfine9 s9p s9n clk fine9 vdd 0 comparator
xfine10 s10p s10n clk fine10 vdd 0 comparator
xfine11 s11p s11n clk fine11 vdd 0 comparator
xfine12 s12p s12n clk fine12 vdd 0 comparator
xfine13 s13p s13n clk fine13 vdd 0 comparator
xfine14 s14p s14n clk fine14 vdd 0 comparator
xfine15 s15p s15n clk fine15 vdd 0 comparator
xcoarse0 c0p c0n clk coarse0 vdd 0 comparator
xcoarse1 c1p c1n clk coarse1 vdd 0 comparator
xcoarse2 c2p c2n clk coarse2 vdd 0 comparator

.option klu method=gear
.control
set num_threads=1
save v(s0p) v(s0n) v(s1p) v(s1n) v(s4p) v(s4n)
tran 0.05n 40n

* Read each output 11 ns after the release and at the end
let ds0 = v(s0p) - v(s0n)
meas tran early_s0 find ds0 at=21n
meas tran final_s0 find ds0 at=39.9n
let share_s0 = 100 * early_s0 / final_s0
echo "s0_settled_pct = $&share_s0"
let ds1 = v(s1p) - v(s1n)
meas tran early_s1 find ds1 at=21n
meas tran final_s1 find ds1 at=39.9n
let share_s1 = 100 * early_s1 / final_s1
echo "s1_settled_pct = $&share_s1"
let ds4 = v(s4p) - v(s4n)
meas tran early_s4 find ds4 at=21n
meas tran final_s4 find ds4 at=39.9n
let share_s4 = 100 * early_s4 / final_s4
echo "s4_settled_pct = $&share_s4"
.endc
.end
