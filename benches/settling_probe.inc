* blendfold settling probe, transient part

* Supply and clock as in the whole-converter benches. The taps and tails are
* ideal, as in the DC sweep, so that the sweep is the settled value of every
* signal at the held input.
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 50
ven en 0 {vdd}

vt0 t0 0 0.625
vt1 t1 0 0.65625
vt2 t2 0 0.6875
vt3 t3 0 0.71875
vt4 t4 0 0.75
vt5 t5 0 0.78125
vt6 t6 0 0.8125
vt7 t7 0 0.84375
vt8 t8 0 0.875
vt9 t9 0 0.90625
vt10 t10 0 0.9375
vt11 t11 0 0.96875
vt12 t12 0 1.0
vt13 t13 0 1.03125
vt14 t14 0 1.0625
vt15 t15 0 1.09375
vt16 t16 0 1.125
vt17 t17 0 1.15625
vt18 t18 0 1.1875
vt19 t19 0 1.21875
vt20 t20 0 1.25
vt21 t21 0 1.28125
vt22 t22 0 1.3125
vt23 t23 0 1.34375
vt24 t24 0 1.375

itail0 0 tail0 9u
itail1 0 tail1 9u
itail2 0 tail2 9u
itail3 0 tail3 9u
xdiode0 tail0 tail0 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdiode1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdiode2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdiode3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Input through 50 ohm; the probe writes the vd source with its levels
vcm cm 0 1.0
einp inp_source cm vd 0 0.5
einn inn_source cm vd 0 -0.5
rinp inp_source inp 50
rinn inn_source inn 50

* Clock phases, hold, folding stage and every comparator
xclock clk en cclk track trackb trackd rstb lclk enbuf enb vdd 0 clock_phases
xhold inp inn track trackb trackd hp hn vdd 0 sample_hold
xfold hp hn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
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

.option klu method=gear
.control
set num_threads=1
save v(vd) v(clk) v(cclk) v(rstb) v(track) v(hp) v(hn)
save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n)
save v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)
save v(c0p) v(c0n) v(c1p) v(c1n) v(c2p) v(c2n)
save v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9) v(fine10) v(fine11)
save v(fine12) v(fine13) v(fine14) v(fine15) v(coarse0) v(coarse1) v(coarse2)
save v(xfine0.set) v(xfine1.set) v(xfine2.set) v(xfine3.set) v(xfine4.set) v(xfine5.set) v(xfine6.set) v(xfine7.set)
save v(xfine8.set) v(xfine9.set) v(xfine10.set) v(xfine11.set) v(xfine12.set) v(xfine13.set) v(xfine14.set) v(xfine15.set)
save v(xfine0.reset) v(xfine1.reset) v(xfine2.reset) v(xfine3.reset) v(xfine4.reset) v(xfine5.reset) v(xfine6.reset)
save v(xfine7.reset) v(xfine8.reset) v(xfine9.reset) v(xfine10.reset) v(xfine11.reset) v(xfine12.reset)
save v(xfine13.reset) v(xfine14.reset) v(xfine15.reset)
echo "settling_probe: transient"
tran 25p {stop} 0 0.05n
write settling_probe.raw
echo "settling_probe: transient done"
.endc
