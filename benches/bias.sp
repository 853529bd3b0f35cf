bias start-up bench
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice

* fourteen folder tails on one line, the measured one first
.subckt line_load line drain
XT0 drain line 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XT1 drain line 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=13 m=13
.ends

* tail drains at a folder common source
VCS cs 0 0.3
RCA cs drain_a 10
RCB cs drain_b 10

* cell A, en low for 100 ns, then a 0.5 ns edge through 50 ohm
VDDA vdd_a 0 {vdd}
VEN en_src 0 PULSE(0 {vdd} 100n 0.5n 0.5n 10u 20u)
REN en_src en_a 50
XA en_a la0 la1 la2 la3 good_a vdd_a 0 bias
CGA good_a 0 5f
XLA0 la0 drain_a line_load
XLA1 la1 drain_a line_load
XLA2 la2 drain_a line_load
XLA3 la3 drain_a line_load

* cell B, en tied to a supply that ramps over 1 us
VDDB vdd_b 0 PWL(0 0 1u {vdd})
XB vdd_b lb0 lb1 lb2 lb3 good_b vdd_b 0 bias
CGB good_b 0 5f
XLB0 lb0 drain_b line_load
XLB1 lb1 drain_b line_load
XLB2 lb2 drain_b line_load
XLB3 lb3 drain_b line_load

* cell C, en high with the core held in its zero-current state, lines unloaded
VDDC vdd_c 0 {vdd}
XC vdd_c lc0 lc1 lc2 lc3 good_c vdd_c 0 bias
CGC good_c 0 5f
RHOLD xc.pgate vdd_c 1

.control
set num_threads=1
option method=gear
* The tail current is the channel current of one tail. Its terminal current
* also carries gate-drain displacement spikes when the boost is released.
save @m.xla0.xt0.msky130_fd_pr__nfet_01v8[id] @m.xlb0.xt0.msky130_fd_pr__nfet_01v8[id] i(vdda) v(vdd_a) v(en_a) v(good_a) v(good_b) v(good_c)
echo "bias: transient of 1.6 us, cell A woken by en, cell B by the supply ramp, cell C held off"
tran 0.1n 1.6u 0 0.25n

* preset failing values, a measure that finds nothing keeps them
let off = 1e9
let on = 1e9
let supply = 0
let ten = 1e9
let tgood = 1e9
let ia_end = 0
let ia_late = 0
let ib_end = 0
let ib_late = 0
let good_off = 1e9
let ia_good = 0
meas tran off avg i(vdda) from=40n to=95n
meas tran on avg i(vdda) from=1.0u to=1.1u
meas tran supply find v(vdd_a) at=50n
let half = supply / 2
meas tran ten when v(en_a)=half rise=1
meas tran tgood when v(good_a)=half rise=1
meas tran ia_end avg @m.xla0.xt0.msky130_fd_pr__nfet_01v8[id] from=1.0u to=1.1u
meas tran ia_late avg @m.xla0.xt0.msky130_fd_pr__nfet_01v8[id] from=1.5u to=1.6u
meas tran ib_end avg @m.xlb0.xt0.msky130_fd_pr__nfet_01v8[id] from=1.5u to=1.6u
meas tran ib_late avg @m.xlb0.xt0.msky130_fd_pr__nfet_01v8[id] from=1.58u to=1.6u
meas tran good_off max v(good_a) from=0 to=95n

* find the last time each tail current is outside 1% of its final value
let ia = @m.xla0.xt0.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xlb0.xt0.msky130_fd_pr__nfet_01v8[id]
let outa = abs(ia - ia_end) gt 0.01 * abs(ia_end)
let outb = abs(ib - ib_end) gt 0.01 * abs(ib_end)
let start_en = (vecmax(time * outa) - ten) * 1e9
let start_ramp = (vecmax(time * outb) - 1u) * 1e9
if start_ramp lt 0
  let start_ramp = 0
end

* fail a dead, drifting or unsettled tail
if abs(ia_end) lt 1u or abs(ia_late - ia_end) gt 0.005 * abs(ia_end) or ten gt 1
  let start_en = 1e9
end
if abs(ib_end) lt 1u or abs(ib_late - ib_end) gt 0.005 * abs(ib_end)
  let start_ramp = 1e9
end
let startup = start_en
if start_ramp gt startup
  let startup = start_ramp
end

* bias_good must stay low while the ramped tail is under half its final current
let lowb = abs(ib) lt 0.5 * abs(ib_end)
let good_ramp = vecmax(v(good_b) * lowb)
let good_stuck = vecmax(v(good_c))

* convert the remaining figures
let tail = abs(ia_end) * 1e6
let good = 1e9
let good_at = 0
if tgood gt 0 and tgood lt 2u and ten gt 0 and ten lt 2u
  let good = (tgood - ten) * 1e9
  meas tran ia_good find @m.xla0.xt0.msky130_fd_pr__nfet_01v8[id] at=$&tgood
  let good_at = abs(ia_good / ia_end) * 100
end
let off_ua = 1e9
if off lt 0 and off gt -1m
  let off_ua = -off * 1e6
end
let supply_ua = 1e9
if on lt 0 and on gt -1m
  let supply_ua = -on * 1e6
end

echo "startup_en_ns = $&start_en"
echo "startup_ramp_ns = $&start_ramp"
echo "startup_ns = $&startup"
echo "tail_ua = $&tail"
echo "bias_good_ns = $&good"
echo "good_at_pct = $&good_at"
echo "good_off_v = $&good_off"
echo "good_ramp_v = $&good_ramp"
echo "good_stuck_v = $&good_stuck"
echo "off_ua = $&off_ua"
echo "supply_ua = $&supply_ua"
rusage
.endc
.end
