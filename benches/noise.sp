* blendfold input-referred noise estimate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Hold capacitance per side: the 1.8 pF MIM capacitor, about 1.7 pF of
* folder gates at mid-scale and the wire estimate
.param chold=3.5p
.csparam hold_capacitance={chold}

* The folding stage at the centre crossing (vd = 0), with the ladder, the
* bias and all nineteen comparators in reset as its load
vdd vdd 0 {vdd}
vinp hp_source 0 dc 1.0 ac 1
vinn hn_source 0 1.0
rinp hp_source hp 50
rinn hn_source hn 50
vreft reft_source 0 1.375
rreft reft_source reft 10
vrefb refb_source 0 0.625
rrefb refb_source refb 10
ven en 0 {vdd}
venb enb 0 0
vclk cclk 0 0
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

xladder reft refb en enb r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vdd 0 reference_ladder
xbias en tail0 tail1 tail2 tail3 bias_good vdd 0 bias
xfold hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ tail0 tail1 tail2 tail3 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c0p c0n c1p c1n c2p c2n vdd vdd 0 folding_stage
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

.control
set num_threads=1

* Read the temperature, then take the gain to S0 at low frequency
op
let kelvin = 273.15 + v(temperature)
ac lin 1 1k 1k
let gain = abs(v(s0p) - v(s0n))
let gain_value = gain

* Integrate the output noise over the whole band the comparator sees
noise v(s0p, s0n) vinp dec 20 1k 10g
setplot noise2
let folding = 1e6 * onoise_total / ac1.gain_value
let ktc = 1e6 * sqrt(2 * 1.380649e-23 * op1.kelvin / hold_capacitance)
let total = sqrt(folding * folding + ktc * ktc)
echo "gain_s0 = $&ac1.gain_value"
echo "folding_noise_uv = $&folding"
echo "hold_ktc_uv = $&ktc"
echo "input_noise_uv = $&total"
.endc
.end
