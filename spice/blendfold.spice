* blendfold top level

.subckt blendfold vdd vss inp inn reft refb clk en code0 code1 code2 code3 code4 code5 ready

* clocks, enable and sample-and-hold
xclock clk en cclk track trackb trackd rstb lclk enbuf enb vdd vss clock_phases
xhold inp inn track trackb trackd hp hn vdd vss sample_hold

* references and bias
xladder reft refb enbuf enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd vss reference_ladder
xbias enbuf tail0 tail1 tail2 tail3 bias_good vdd vss bias

* folding and interpolation
xfold hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n rstb vdd vss folding_stage

* comparators
xfine0 s0p s0n cclk fine0 vdd vss comparator
xfine1 s1p s1n cclk fine1 vdd vss comparator
xfine2 s2p s2n cclk fine2 vdd vss comparator
xfine3 s3p s3n cclk fine3 vdd vss comparator
xfine4 s4p s4n cclk fine4 vdd vss comparator
xfine5 s5p s5n cclk fine5 vdd vss comparator
xfine6 s6p s6n cclk fine6 vdd vss comparator
xfine7 s7p s7n cclk fine7 vdd vss comparator
xfine8 s8p s8n cclk fine8 vdd vss comparator
xfine9 s9p s9n cclk fine9 vdd vss comparator
xfine10 s10p s10n cclk fine10 vdd vss comparator
xfine11 s11p s11n cclk fine11 vdd vss comparator
xfine12 s12p s12n cclk fine12 vdd vss comparator
xfine13 s13p s13n cclk fine13 vdd vss comparator
xfine14 s14p s14n cclk fine14 vdd vss comparator
xfine15 s15p s15n cclk fine15 vdd vss comparator
xcoarse0 c0p c0n cclk coarse0 vdd vss comparator
xcoarse1 c1p c1n cclk coarse1 vdd vss comparator
xcoarse2 c2p c2n cclk coarse2 vdd vss comparator

* encoder and ready
xlogic lclk enbuf bias_good fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
+ code0 code1 code2 code3 code4 code5 ready vdd vss blendfold_logic

.ends blendfold
