* blendfold model parameters, DC part

* Supply and references
vdd vdd 0 {vdd}
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
ven en 0 {vdd}
venb enb 0 0

* Ladder under its own switches, unloaded as the folder gates leave it
xladder reft refb en enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder

* Ideal taps for the folding stage, so that its fit is its own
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

* Tail lines at 9 uA, each from its own diode branch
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

* Differential input about 1.0 V through 50 ohm
vcm cm 0 1.0
vvd vd 0 0
einp inp_source cm vd 0 0.5
einn inn_source cm vd 0 -0.5
rinp inp_source inp 50
rinn inn_source inn 50

xfold inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ tail0 tail1 tail2 tail3
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n vdd vdd 0 folding_stage

* Start every output near its level, or each point of the sweep falls back
* to gmin stepping
.nodeset
+ v(s0p)={vdd-0.55} v(s0n)={vdd-0.55} v(s1p)={vdd-0.55} v(s1n)={vdd-0.55}
+ v(s2p)={vdd-0.55} v(s2n)={vdd-0.55} v(s3p)={vdd-0.55} v(s3n)={vdd-0.55}
+ v(s4p)={vdd-0.55} v(s4n)={vdd-0.55} v(s5p)={vdd-0.55} v(s5n)={vdd-0.55}
+ v(s6p)={vdd-0.55} v(s6n)={vdd-0.55} v(s7p)={vdd-0.55} v(s7n)={vdd-0.55}
+ v(s8p)={vdd-0.55} v(s8n)={vdd-0.55} v(s9p)={vdd-0.55} v(s9n)={vdd-0.55}
+ v(s10p)={vdd-0.55} v(s10n)={vdd-0.55} v(s11p)={vdd-0.55} v(s11n)={vdd-0.55}
+ v(s12p)={vdd-0.55} v(s12n)={vdd-0.55} v(s13p)={vdd-0.55} v(s13n)={vdd-0.55}
+ v(s14p)={vdd-0.55} v(s14n)={vdd-0.55} v(s15p)={vdd-0.55} v(s15n)={vdd-0.55}
+ v(c0p)={vdd-0.65} v(c0n)={vdd-0.65} v(c1p)={vdd-0.65} v(c1n)={vdd-0.65}
+ v(c2p)={vdd-0.65} v(c2n)={vdd-0.65}

.options reltol=1e-4

.control
set num_threads=1

* Read the ladder taps
op
echo "model: ladder taps"
wrdata model_taps.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12)
+ v(r13) v(r14) v(r15) v(r16) v(r17) v(r18) v(r19) v(r20) v(r21) v(r22) v(r23) v(r24)

* Sweep vd from -40 to +40 LSB in steps of 1/4 LSB
echo "model: folding stage sweep"
dc vvd -0.625 0.625 0.00390625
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
let e0 = v(c0p) - v(c0n)
let e1 = v(c1p) - v(c1n)
let e2 = v(c2p) - v(c2n)
wrdata model_sweep.txt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 e0 e1 e2
echo "model: DC done"
.endc
