* blendfold centre-crossing offset testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vd=0

* The ladder, the bias, the folding stage and all nineteen comparators, with
* the held input driven through 50 ohm. clock_phases releases the output
* short and strobes the comparators as in the converter, so the S0
* comparator decides on the share of its input that has settled by then.
* The sample-and-hold only loads the track phases; its input and output are
* apart from the held input.
vdd vdd 0 {vdd}
vinp hp_source 0 {1.0 + vd / 2}
binn hn_source 0 v={2.0 - v(hp_source)}
rinp hp_source hp 50
rinn hn_source hn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
ven en_source 0 {vdd}
ren en_source en 50

* clk is low in the DC sweep, so the outputs are released there. Each
* transient starts in track with the outputs shorted, holds at 1 ns and
* strobes on the next rising edge.
vclk clk_source 0 dc 0 pulse({vdd} 0 1n 0.5n 0.5n 12n 25n)
rclk clk_source clk 50

xclock clk en cclk track trackb trackd rstb lclk enbuf enb vdd 0 clock_phases
xladder reft refb enbuf enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder
xbias enbuf tail0 tail1 tail2 tail3 bias_good vdd 0 bias
xfold hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n rstb vdd 0 folding_stage
xfine0 s0p s0n cclk fine0 vdd 0 comparator
cin_fine1p s1p 0 31f
cin_fine1n s1n 0 31f
cin_fine2p s2p 0 31f
cin_fine2n s2n 0 31f
cin_fine3p s3p 0 31f
cin_fine3n s3n 0 31f
cin_fine4p s4p 0 31f
cin_fine4n s4n 0 31f
cin_fine5p s5p 0 31f
cin_fine5n s5n 0 31f
cin_fine6p s6p 0 31f
cin_fine6n s6n 0 31f
cin_fine7p s7p 0 31f
cin_fine7n s7n 0 31f
cin_fine8p s8p 0 31f
cin_fine8n s8n 0 31f
cin_fine9p s9p 0 31f
cin_fine9n s9n 0 31f
cin_fine10p s10p 0 31f
cin_fine10n s10n 0 31f
cin_fine11p s11p 0 31f
cin_fine11n s11n 0 31f
cin_fine12p s12p 0 31f
cin_fine12n s12n 0 31f
cin_fine13p s13p 0 31f
cin_fine13n s13n 0 31f
cin_fine14p s14p 0 31f
cin_fine14n s14n 0 31f
cin_fine15p s15p 0 31f
cin_fine15n s15n 0 31f
cin_coarse0p c0p 0 31f
cin_coarse0n c0n 0 31f
cin_coarse1p c1p 0 31f
cin_coarse1n c1n 0 31f
cin_coarse2p c2p 0 31f
cin_coarse2n c2n 0 31f
cfine0 fine0 0 5f

* Start the outputs near their level and every comparator output low, so
* that each operating point converges by Newton steps and no latch starts
* at its midpoint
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
.ic v(fine0)=0

.option klu
.control
set num_threads=1
save v(fine0) v(s0p) v(s0n) v(hp_source) v(cclk) v(vdd)

* Find the folder's own crossing at S0 from three DC points, which the
* folder's near-linear slope lets a straight line join. A crossing outside
* the 16 mV either side of zero fails the run.
dc vinp 0.992 1.008 8m
let s0 = v(s0p) - v(s0n)
let vd_sweep = 2 * (v(hp_source) - 1.0)
let lower = 0
if s0[1] * s0[2] <= 0
  let lower = 1
end
if s0[0] * s0[1] > 0
  if s0[1] * s0[2] > 0
    let lower = 9
  end
end
let folder_crossing = 1
if lower < 2
  let folder_crossing = vd_sweep[lower] - s0[lower] * (vd_sweep[lower + 1] - vd_sweep[lower]) / (s0[lower + 1] - s0[lower])
end

* Keep the results in the constants plot, which every later plot can read
setplot const
let folder_offset = 1000 * dc1.folder_crossing
echo "folder_offset_mv = $&folder_offset"

* Bisect the input that flips the S0 comparator at the strobe after the
* reset release, in 16 mV either side of the folder's crossing: nine steps
* resolve 63 uV. Each decision is read 2.5 ns after the strobe.
let low = dc1.folder_crossing - 16m
let high = dc1.folder_crossing + 16m
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 0.1n 22n
  let half = v(vdd)[0] / 2
  let strobe = 1
  meas tran strobe when v(cclk)=$&half rise=1
  let read = strobe + 2.5n
  let decision = 0.5
  meas tran decision find v(fine0) at=$&read
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 500 * (low + high)
let comparator_part = offset - folder_offset

* A crossing at the edge of the window was not found, so fail it
if abs(offset - folder_offset) > 15.9
  let offset = 1e9
end
echo "offset_mv = $&offset"
echo "comparator_part_mv = $&comparator_part"
.endc
.end
