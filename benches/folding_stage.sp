folding_stage block bench
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/folding_stage.spice

* Supply
Vvdd vdd 0 {vdd}

* Ladder taps, r[k] = 1.0 V + (k - 12) x 31.25 mV
Vr0 r0 0 0.625
Vr1 r1 0 0.65625
Vr2 r2 0 0.6875
Vr3 r3 0 0.71875
Vr4 r4 0 0.75
Vr5 r5 0 0.78125
Vr6 r6 0 0.8125
Vr7 r7 0 0.84375
Vr8 r8 0 0.875
Vr9 r9 0 0.90625
Vr10 r10 0 0.9375
Vr11 r11 0 0.96875
Vr12 r12 0 1.0
Vr13 r13 0 1.03125
Vr14 r14 0 1.0625
Vr15 r15 0 1.09375
Vr16 r16 0 1.125
Vr17 r17 0 1.15625
Vr18 r18 0 1.1875
Vr19 r19 0 1.21875
Vr20 r20 0 1.25
Vr21 r21 0 1.28125
Vr22 r22 0 1.3125
Vr23 r23 0 1.34375
Vr24 r24 0 1.375

* Tail lines, each from its own diode branch at 9 uA
Itail0 0 tail0 9u
Itail1 0 tail1 9u
Itail2 0 tail2 9u
Itail3 0 tail3 9u
XD0 tail0 tail0 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=7.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Differential input about 1.0 V through 50 ohm. The DC value of Vvd is swept,
* the PWL steps vd from -8 to +0.5 LSB about centre at 1 ns.
Vcm cm 0 1.0
Vvd vd 0 dc -0.125 pwl(0 -0.125 1n -0.125 1.02n 0.0078125)
Einp inp_source cm vd 0 0.5
Einn inn_source cm vd 0 -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

X1 inp inn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n vdd vdd 0 folding_stage

* Comparator inputs, 60 fF each (estimate)
Cs0p s0p 0 60f
Cs0n s0n 0 60f
Cs1p s1p 0 60f
Cs1n s1n 0 60f
Cs2p s2p 0 60f
Cs2n s2n 0 60f
Cs3p s3p 0 60f
Cs3n s3n 0 60f
Cs4p s4p 0 60f
Cs4n s4n 0 60f
Cs5p s5p 0 60f
Cs5n s5n 0 60f
Cs6p s6p 0 60f
Cs6n s6n 0 60f
Cs7p s7p 0 60f
Cs7n s7n 0 60f
Cs8p s8p 0 60f
Cs8n s8n 0 60f
Cs9p s9p 0 60f
Cs9n s9n 0 60f
Cs10p s10p 0 60f
Cs10n s10n 0 60f
Cs11p s11p 0 60f
Cs11n s11n 0 60f
Cs12p s12p 0 60f
Cs12n s12n 0 60f
Cs13p s13p 0 60f
Cs13n s13n 0 60f
Cs14p s14p 0 60f
Cs14n s14n 0 60f
Cs15p s15p 0 60f
Cs15n s15n 0 60f
Cc0p c0p 0 60f
Cc0n c0n 0 60f
Cc1p c1p 0 60f
Cc1n c1n 0 60f
Cc2p c2p 0 60f
Cc2n c2n 0 60f

* Start every output near its level. In HSPICE compatibility mode each DC sweep
* point is solved from a cold start, which otherwise falls back to gmin stepping
* for most points with |vd| > 0.3 V and makes the sweep ten times slower.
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

* Tighter than the default so that the node error stays well below 1/16 LSB x gain
.options reltol=1e-4

.control
set num_threads=1

* Sweep vd over x = -8 to 72 in steps of 1/16 LSB
save v(vd) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n)
save v(s6p) v(s6n) v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n)
save v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)
save v(c0p) v(c0n) v(c1p) v(c1n) v(c2p) v(c2n)
echo "folding_stage: DC sweep"
dc Vvd -0.625 0.625 0.0009765625

let lsb = 0.015625
let x = v(vd) / lsb + 32
let points = length(x)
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
let coarse0 = v(c0p) - v(c0n)
let coarse1 = v(c1p) - v(c1n)
let coarse2 = v(c2p) - v(c2n)

* Find, for every transition, the sign change of its fine signal nearest x = j
let crossing_error = 0
let j = 1
while j < 64
  let signal = j - 16 * floor(j / 16)
  set signal_name = "$&signal"
  let d = d$signal_name
  let best = 1e9
  let centre = (j + 8) * 16
  let k = centre - 128
  if k < 0
    let k = 0
  end
  let last = centre + 128
  if last > points - 2
    let last = points - 2
  end
  while k <= last
    if d[k] * d[k + 1] <= 0
      if d[k] ne d[k + 1]
        let found = x[k] + (x[k + 1] - x[k]) * d[k] / (d[k] - d[k + 1])
        if abs(found - j) < abs(best - j)
          let best = found
        end
      end
    end
    let k = k + 1
  end
  let error = abs(best - j)
  if error > crossing_error
    let crossing_error = error
  end
  let j = j + 1
end
echo "folding_stage: fine crossings checked"

* Every coarse signal must cross exactly once, rising, at 16 (b + 1)
let coarse_error = 0
let b = 0
while b < 3
  set coarse_name = "$&b"
  let d = coarse$coarse_name
  let count = 0
  let found = 1e9
  let k = 0
  while k < points - 1
    if d[k] * d[k + 1] <= 0
      if d[k] ne d[k + 1]
        let count = count + 1
        let found = x[k] + (x[k + 1] - x[k]) * d[k] / (d[k] - d[k + 1])
      end
    end
    let k = k + 1
  end
  let error = abs(found - 16 * (b + 1))
  if count ne 1
    let error = 1e9
  end
  if d[points - 1] < 0
    let error = 1e9
  end
  if error > coarse_error
    let coarse_error = error
  end
  let b = b + 1
end

* Slope of S0 at x = 32, and its settled value at x = 32.5
let middle = 40 * 16
let gain = (d0[middle + 1] - d0[middle - 1]) / (x[middle + 1] - x[middle - 1]) / lsb
let final = d0[middle + 8]

echo "crossing_error_lsb = $&crossing_error"
echo "coarse_error_lsb = $&coarse_error"
echo "gain_s0 = $&gain"

setplot const
let lsb = 0.015625
let gain_s0 = dc1.gain
let final_s0 = dc1.final

* Step from x = 24 to 32.5 at 1 ns, settle to 1/4 LSB of S0 (scaled by its gain)
destroy all
save v(s0p) v(s0n) i(Vvdd)
echo "folding_stage: step response"
tran 10p 51n 0 20p
let error_s0 = abs(v(s0p) - v(s0n) - const.final_s0)
let tolerance = 0.25 * const.lsb * abs(const.gain_s0)

* A failed meas keeps the old value, so preset both to failing ones
let settle_time = 1
meas tran settle_time when error_s0=tolerance cross=last
let settle = (settle_time - 1n) * 1e9
if settle_time > 51n
  let settle = 1e9
end
if error_s0[length(error_s0) - 1] > tolerance
  let settle = 1e9
end
let supply_current = 1
meas tran supply_current avg i(Vvdd) from=41n to=51n
let supply = -supply_current * 1e6
if supply_current > 0
  let supply = 1e9
end

echo "settle_ns = $&settle"
echo "supply_ua = $&supply"
.endc

.end
