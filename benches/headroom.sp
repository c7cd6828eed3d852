* headroom: node A against the smallest quad overdrive at the slope instant, upper slice at its threshold

.include circuits/pam4_slicer.spice

.include benches/output_load.spice

* upper threshold, common mode 1.0 V
.param threshold = {2*1.2/18}
.param common = 1.0

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 50

* clock
* One rising edge, 50% point at 2.5 ns.
vclock clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclock clk_source clk 50

* input held at the upper threshold
vinp inp_source 0 {common + threshold/2}
vinn inn_source 0 {common - threshold/2}
rinp inp_source inp 50
rinn inn_source inn 50

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower pam4_slicer

* held output loads
xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

.control
save v(vdd) v(x1.latch) v(inp) v(inn) v(x1.tap_p) v(x1.tap_n)
save v(x1.xbank.xupper.a_left) v(x1.xbank.xupper.a_right)
save @m.x1.xbank.xupper.xm1.msky130_fd_pr__nfet_01v8[vth]
save @m.x1.xbank.xupper.xm2.msky130_fd_pr__nfet_01v8[vth]
save @m.x1.xbank.xupper.xm3.msky130_fd_pr__nfet_01v8[vth]
save @m.x1.xbank.xupper.xm4.msky130_fd_pr__nfet_01v8[vth]
tran 2p 3.5n


* slope instant
let level = 0.9*v(vdd)[0]
let t_found = -1
meas tran t_found when v(x1.latch)=$&level rise=1 > /dev/null
let t_slope = t_found
if t_slope < 2.5n
  echo "error: latch line does not reach 90% of vdd after the clock edge"
  quit 1
end

* node A
let v_found = -1e3
meas tran v_found find v(x1.xbank.xupper.a_left) at=$&t_slope > /dev/null
let a_left = v_found
let v_found = -1e3
meas tran v_found find v(x1.xbank.xupper.a_right) at=$&t_slope > /dev/null
let a_right = v_found

* quad gates
* M1 takes refn (tap_n), M2 inp, M3 inn, M4 refp (tap_p); every source is on vss.
let v_found = -1e3
meas tran v_found find v(x1.tap_n) at=$&t_slope > /dev/null
let gate1 = v_found
let v_found = -1e3
meas tran v_found find v(inp) at=$&t_slope > /dev/null
let gate2 = v_found
let v_found = -1e3
meas tran v_found find v(inn) at=$&t_slope > /dev/null
let gate3 = v_found
let v_found = -1e3
meas tran v_found find v(x1.tap_p) at=$&t_slope > /dev/null
let gate4 = v_found

* quad thresholds
let v_found = -1e3
meas tran v_found find @m.x1.xbank.xupper.xm1.msky130_fd_pr__nfet_01v8[vth] at=$&t_slope > /dev/null
let vth1 = v_found
let v_found = -1e3
meas tran v_found find @m.x1.xbank.xupper.xm2.msky130_fd_pr__nfet_01v8[vth] at=$&t_slope > /dev/null
let vth2 = v_found
let v_found = -1e3
meas tran v_found find @m.x1.xbank.xupper.xm3.msky130_fd_pr__nfet_01v8[vth] at=$&t_slope > /dev/null
let vth3 = v_found
let v_found = -1e3
meas tran v_found find @m.x1.xbank.xupper.xm4.msky130_fd_pr__nfet_01v8[vth] at=$&t_slope > /dev/null
let vth4 = v_found

let readings = vector(10)
let readings[0] = a_left
let readings[1] = a_right
let readings[2] = gate1
let readings[3] = gate2
let readings[4] = gate3
let readings[5] = gate4
let readings[6] = vth1
let readings[7] = vth2
let readings[8] = vth3
let readings[9] = vth4
if vecmin(readings) < -100
  echo "error: a reading at the slope instant is missing"
  quit 1
end

* overdrives and ratio
let overdrive = vector(4)
let overdrive[0] = gate1 - vth1
let overdrive[1] = gate2 - vth2
let overdrive[2] = gate3 - vth3
let overdrive[3] = gate4 - vth4
let smallest = vecmin(overdrive)
if smallest <= 0
  echo "error: a quad device is below threshold at the slope instant"
  quit 1
end
let nodes = vector(2)
let nodes[0] = a_left
let nodes[1] = a_right
let node_a = vecmax(nodes)
let va_mv = node_a*1e3
let min_overdrive_mv = smallest*1e3
let headroom_ratio = node_a/(smallest/2)
echo "va_mv = $&va_mv"
echo "min_overdrive_mv = $&min_overdrive_mv"
echo "headroom_ratio = $&headroom_ratio"
.endc

.end
