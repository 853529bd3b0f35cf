* comparator testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/comparator.spice
.param vdd=1.8
.param vcm={vdd - 0.45}

* Power the clock driver apart, so that supply_ua is the cell alone
vdd vdd 0 {vdd}
vclock clock_supply 0 {vdd}

* Drive clk from two inverters, rising at 12.5 ns + k * 25 ns
vphase phase 0 pulse(0 {vdd} 12.45n 0.3n 0.3n 12.2n 25n)
xclock1p phase_n phase clock_supply clock_supply sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
xclock1n phase_n phase 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
xclock2p clk phase_n clock_supply clock_supply sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
xclock2n clk phase_n 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1

* Step the differential input 2 ns after each rising edge, as the
* sample-and-hold returns to track. Decisions 9 and 10 are the 0.1 mV pair
* and are left out of wrong_decisions.
vdiff diff 0 pwl(
+ 0 20m 14.5n 20m
+ 15n -1m 39.5n -1m
+ 40n 1m 64.5n 1m
+ 65n -1m 89.5n -1m
+ 90n 1m 114.5n 1m
+ 115n -20m 139.5n -20m
+ 140n 20m 164.5n 20m
+ 165n -20m 189.5n -20m
+ 190n 1m 214.5n 1m
+ 215n -0.1m 239.5n -0.1m
+ 240n 0.1m 264.5n 0.1m
+ 265n -1m 320n -1m)
esourcep source_p 0 vol='vcm + v(diff) / 2'
esourcen source_n 0 vol='vcm - v(diff) / 2'

* Load each input like a folder output
rsourcep source_p inp 5k
rsourcen source_n inn 5k
cinp inp 0 50f
cinn inn 0 50f

xcomparator inp inn clk out vdd 0 comparator
* Load out like one logic input and its wire
cload out 0 5f

.control
set num_threads=1
save v(clk) v(out) v(inp) v(inn) v(source_p) v(source_n) v(diff) i(vdd)
tran 10p 312n

* Take the logic threshold from the supply in use
meas tran supply_v find v(clk) at=20n
let half = supply_v / 2

* List the expected out per edge and the class of each input
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0
compose counted values 1 1 1 1 1 1 1 1 1 0 0 1
compose millivolt values 0 1 1 1 1 0 0 0 1 0 0 1
compose tenth values 0 0 0 0 0 0 0 0 0 1 1 0

* Compare each input with its source
let kick_p_abs = abs(v(inp) - v(source_p))
let kick_n_abs = abs(v(inn) - v(source_n))
let kick_diff_abs = abs(v(inp) - v(inn) - v(diff))

let wrong = 0
let delay_worst = 0
let delay_tenth_worst = 0
let settle_worst = 0
let kick_worst = 0
let kick_diff_worst = 0
let index = 0
while index lt 12
  let edge = index + 1

  * Find the clock edge
  let edge_time = 1
  meas tran edge_time when v(clk)=$&half rise=$&edge
  let hold_time = edge_time + 11.5n
  let reset_time = edge_time + 24n

  * Check out before clk falls and before the next rising edge
  let out_hold = -1
  let out_reset = -1
  meas tran out_hold find v(out) at=$&hold_time
  meas tran out_reset find v(out) at=$&reset_time
  let bit_hold = out_hold gt half
  let bit_reset = out_reset gt half
  let correct = 1
  if (bit_hold ne expected[index]) | (bit_reset ne expected[index])
    let correct = 0
    echo "decision $&index wrong: out $&out_hold V held, $&out_reset V in reset"
  end
  if counted[index] gt 0.5
    if correct lt 0.5
      let wrong = wrong + 1
    end
  end

  * Time out against clk at half supply
  let out_time = 1
  meas tran out_time when v(out)=$&half cross=1 td=$&edge_time
  let delay = (out_time - edge_time) * 1e9

  * Time out to within 10% of its rail
  let settle_level = 0.1 * supply_v
  if expected[index] gt 0.5
    let settle_level = 0.9 * supply_v
  end
  let settle_time = 1
  meas tran settle_time when v(out)=$&settle_level cross=1 td=$&edge_time
  let settle = (settle_time - edge_time) * 1e9

  * Report no delay for a wrong decision
  if correct lt 0.5
    let delay = 1e9
    let settle = 1e9
  end

  * Keep the worst delays
  if millivolt[index] gt 0.5
    if delay gt delay_worst
      let delay_worst = delay
    end
    if settle gt settle_worst
      let settle_worst = settle
    end
  end
  if tenth[index] gt 0.5
    if delay gt delay_tenth_worst
      let delay_tenth_worst = delay
    end
  end

  * Measure kickback before the input moves
  let window_start = edge_time - 0.2n
  let window_stop = edge_time + 1.9n
  let kick_p = 1
  let kick_n = 1
  let kick_diff = 1
  meas tran kick_p max kick_p_abs from=$&window_start to=$&window_stop
  meas tran kick_n max kick_n_abs from=$&window_start to=$&window_stop
  meas tran kick_diff max kick_diff_abs from=$&window_start to=$&window_stop
  if kick_p gt kick_worst
    let kick_worst = kick_p
  end
  if kick_n gt kick_worst
    let kick_worst = kick_n
  end
  if kick_diff gt kick_diff_worst
    let kick_diff_worst = kick_diff
  end

  * Report this decision
  let diff_now = 1
  meas tran diff_now find v(diff) at=$&edge_time
  let diff_mv = 1000 * diff_now
  echo "decision $&index: $&diff_mv mV, out $&out_hold V, delay $&delay ns, settled $&settle ns"
  let index = index + 1
end

* Average the supply over eleven whole periods
let supply = -1
meas tran supply avg i(vdd) from=25n to=300n
let supply_ua = -1e6 * supply
let kickback_mv = 1000 * kick_worst
let kickback_diff_mv = 1000 * kick_diff_worst

echo "delay_ns = $&delay_worst"
echo "settle_ns = $&settle_worst"
echo "delay_100uv_ns = $&delay_tenth_worst"
echo "wrong_decisions = $&wrong"
echo "supply_ua = $&supply_ua"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
rusage time
.endc
.end
