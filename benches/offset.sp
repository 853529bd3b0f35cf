* blendfold centre-crossing offset testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vd=0

* The ladder, the bias, the folding stage and the S0 comparator, with the
* held input driven through 50 ohm. The other comparators load their nodes.
vdd vdd 0 {vdd}
vinp hp_source 0 {1.0 + vd / 2}
binn hn_source 0 v={2.0 - v(hp_source)}
rinp hp_source hp 50
rinn hn_source hn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
ven en 0 {vdd}
venb enb 0 0
vclk clk_source 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n)
rclk clk_source cclk 50

xladder reft refb en enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder
xbias en tail0 tail1 tail2 tail3 bias_good vdd 0 bias
xfold hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n vdd vdd 0 folding_stage
xfine0 s0p s0n cclk fine0 vdd 0 comparator
cfine0 fine0 0 5f

.control
set num_threads=1
save v(fine0) v(s0p) v(s0n) v(hp_source)

* Bisect the input that flips the S0 comparator at the second decision
let low = -30m
let high = 30m
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 0.1n 45n
  meas tran decision find v(fine0) at=44n
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 500 * (low + high)
echo "offset_mv = $&offset"

* Find the folder's own crossing at S0 from a DC sweep
dc vinp 0.985 1.015 0.25m
let s0 = v(s0p) - v(s0n)
let vd_sweep = 2 * (v(hp_source) - 1.0)
meas dc folder_crossing find vd_sweep when s0=0
let folder_offset = 1000 * folder_crossing
echo "folder_offset_mv = $&folder_offset"
.endc
.end
