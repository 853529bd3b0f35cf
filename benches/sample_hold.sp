* sample_hold switch resistance testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Track phase, 10 uA drawn through each switch from 0.7 V to 1.3 V
vdd vdd 0 {vdd}
vtrack track 0 {vdd}
vtrackb trackb 0 0
vtrackd trackd 0 {vdd}
vin inp 0 1.0
vinn inn 0 1.0
iload hp 0 10u
iloadn hn 0 0
xhold inp inn track trackb trackd hp hn vdd 0 sample_hold

.control
set num_threads=1
dc vin 0.7 1.3 0.01
let resistance = (v(inp) - v(hp)) / 10u
let worst = vecmax(resistance)
echo "switch_ohm = $&worst"
.endc
.end
