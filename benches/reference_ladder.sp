* reference_ladder testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/reference_ladder.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
ven en 0 {vdd}
venb enb 0 0
xladder reft refb en enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder

.control
set num_threads=1
op
let span = v(r20) - v(r4)
let span_error_pct = 100 * (span / 0.5 - 1)
let mid_error_lsb = (v(r12) - 1.0) / 0.015625
let ladder_ua = -1e6 * i(vreft)
let top_drop = 1000 * (v(reft) - v(r24))
let bottom_drop = 1000 * (v(r0) - v(refb))
let switch_drop = top_drop
if bottom_drop > top_drop
  let switch_drop = bottom_drop
end
echo "span_error_pct = $&span_error_pct"
echo "mid_error_lsb = $&mid_error_lsb"
echo "ladder_ua = $&ladder_ua"
echo "switch_drop_mv = $&switch_drop"
.endc
.end
