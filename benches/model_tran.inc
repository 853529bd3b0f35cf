* blendfold model parameters, hold and comparator part

* Supply, references and clock as in the whole-converter benches
vdd vdd 0 {vdd}
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 50
ven en_source 0 {vdd}
ren en_source en 50

* The parameter script adds the input source vvd (a held level each clock,
* then a ramp) and sets the stop time from its own list of levels
vcm cm 0 1.0
einp inp_source cm vd 0 0.5
einn inn_source cm vd 0 -0.5
rinp inp_source inp 50
rinn inn_source inn 50

* Converter without its logic
xclock clk en cclk track trackb trackd rstb lclk enbuf enb vdd 0 clock_phases
xhold inp inn track trackb trackd hp hn vdd 0 sample_hold
xladder reft refb enbuf enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder
xbias enbuf tail0 tail1 tail2 tail3 bias_good vdd 0 bias
xfold hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n rstb vdd 0 folding_stage
xfine0 s0p s0n cclk fine0 vdd 0 comparator
xfine1 s1p s1n cclk fine1 vdd 0 comparator
xfine2 s2p s2n cclk fine2 vdd 0 comparator
xfine3 s3p s3n cclk fine3 vdd 0 comparator
xfine4 s4p s4n cclk fine4 vdd 0 comparator
xfine5 s5p s5n cclk fine5 vdd 0 comparator
xfine6 s6p s6n cclk fine6 vdd 0 comparator
xfine7 s7p s7n cclk fine7 vdd 0 comparator
xfine8 s8p s8n cclk fine8 vdd 0 comparator
xfine9 s9p s9n cclk fine9 vdd 0 comparator
xfine10 s10p s10n cclk fine10 vdd 0 comparator
xfine11 s11p s11n cclk fine11 vdd 0 comparator
xfine12 s12p s12n cclk fine12 vdd 0 comparator
xfine13 s13p s13n cclk fine13 vdd 0 comparator
xfine14 s14p s14n cclk fine14 vdd 0 comparator
xfine15 s15p s15n cclk fine15 vdd 0 comparator
xcoarse0 c0p c0n cclk coarse0 vdd 0 comparator
xcoarse1 c1p c1n cclk coarse1 vdd 0 comparator
xcoarse2 c2p c2n cclk coarse2 vdd 0 comparator
cfine0 fine0 0 5f
cfine1 fine1 0 5f
cfine2 fine2 0 5f
cfine3 fine3 0 5f
cfine4 fine4 0 5f
cfine5 fine5 0 5f
cfine6 fine6 0 5f
cfine7 fine7 0 5f
cfine8 fine8 0 5f
cfine9 fine9 0 5f
cfine10 fine10 0 5f
cfine11 fine11 0 5f
cfine12 fine12 0 5f
cfine13 fine13 0 5f
cfine14 fine14 0 5f
cfine15 fine15 0 5f
ccoarse0 coarse0 0 5f
ccoarse1 coarse1 0 5f
ccoarse2 coarse2 0 5f

* One more comparator on cclk, fed from ideal levels at the fine common
* mode: -0.6, -0.2, +0.2 and +0.6 mV at the edges from 25 ns
.param vcm={vdd - 0.56}
vdiff diff 0 pwl(0 -0.6m 27n -0.6m 27.2n -0.2m 52n -0.2m 52.2n 0.2m 77n 0.2m 77.2n 0.6m)
eoffsetp offset_p 0 vol='vcm + v(diff) / 2'
eoffsetn offset_n 0 vol='vcm - v(diff) / 2'
xoffset offset_p offset_n cclk offset_out vdd 0 comparator
coffset offset_out 0 5f

* Device bypass is left off, because at tt it moved the shares at the strobe
* by up to 0.04 and the offsets by up to 1.5 mV. A 1 Tohm shunt on every
* node lets the operating point converge at every corner, where without it
* gmin and source stepping fail at ss_cold and at ss, 1.62 V and 85 C, and
* the transient operating point runs for over 20 minutes.
.option klu method=gear rshunt=1e12
.control
set num_threads=1
save v(vd) v(clk) v(cclk) v(hp) v(hn) v(offset_out) v(diff)
save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)
echo "model: hold and comparator transient"
tran 25p {stop} 0 0.1n
let held = v(hp) - v(hn)
let d0 = v(s0p) - v(s0n)
let d1 = v(s1p) - v(s1n)
let d2 = v(s2p) - v(s2n)
let d3 = v(s3p) - v(s3n)
let d4 = v(s4p) - v(s4n)
let d5 = v(s5p) - v(s5n)
let d6 = v(s6p) - v(s6n)
let d7 = v(s7p) - v(s7n)
let d8 = v(s8p) - v(s8n)
let d9 = v(s9p) - v(s9n)
let d10 = v(s10p) - v(s10n)
let d11 = v(s11p) - v(s11n)
let d12 = v(s12p) - v(s12n)
let d13 = v(s13p) - v(s13n)
let d14 = v(s14p) - v(s14n)
let d15 = v(s15p) - v(s15n)
linearize v(vd) v(clk) v(cclk) held v(offset_out) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
wrdata model_tran.txt v(vd) v(clk) v(cclk) held v(offset_out) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
echo "model: transient done"
.endc
