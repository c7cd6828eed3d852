* overdrive: decision time of the middle slice against overdrive, and the output kick above vdd, no mismatch

.include circuits/pam4_slicer.spice
.include benches/trim_code.spice

.include benches/output_load.spice

* trial input
.param vd=0

* held states at the start
.ic v(q_upper)=0 v(q_n_upper)={vdd}
.ic v(q_middle)=0 v(q_n_middle)={vdd}
.ic v(q_lower)={vdd} v(q_n_lower)=0

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 50

* clock, one rising edge at 2.5 ns
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 50

* input
vinp inp_source 0 {1+vd/2}
vinn inn_source 0 {1-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50

x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer

* held output loads
xload1 q_upper vdd 0 output_load
xload2 q_n_upper vdd 0 output_load
xload3 q_middle vdd 0 output_load
xload4 q_n_middle vdd 0 output_load
xload5 q_lower vdd 0 output_load
xload6 q_n_lower vdd 0 output_load

.save v(vdd) v(x1.latch) v(x1.outp_middle) v(x1.outn_middle)

.control
let supply = 0
let latch_level = 0
let half_supply = 0
let overdrives = vector(7)
let overdrives[0] = 3e-3
let overdrives[1] = 1e-3
let overdrives[2] = 3e-4
let overdrives[3] = 1e-4
let overdrives[4] = 3e-5
let overdrives[5] = 1e-5
let overdrives[6] = 3e-6
let index = 0
let sign = 0
let vtest = 0
let opened = 0
let closed = 0
let parted = 0
let decide_ns = 0
let window_ns = 0
let overdrive_uv = 0
let peak_p = 0
let peak_n = 0
let kick_mv = 0

* supply from the operating point
op
let supply = v(vdd)
let latch_level = 0.9 * supply
let half_supply = supply / 2
destroy all

* A trial that has not parted by vdd/2 when latch falls back through 90% of vdd
* is printed with a decision time of 99 ns, which marks it undecided.
while index < 7
  let sign = 1
  while sign > -2
    let vtest = sign * overdrives[index]
    set vtest_value = "$&vtest"
    alterparam vd = $vtest_value
    reset
    tran 2p 5.4n

    * latch window
    let opened = -1
    let closed = -1
    meas tran opened when v(x1.latch)=$&latch_level rise=1 > /dev/null
    meas tran closed when v(x1.latch)=$&latch_level fall=1 > /dev/null
    if opened < 0 | closed < 0
      echo "overdrive: latch window not found"
      quit 1
    end

    * first parting by vdd/2
    let split = abs(v(x1.outp_middle) - v(x1.outn_middle))
    let parted = 99e-9
    meas tran parted when split=$&half_supply rise=1 from=$&opened > /dev/null
    if parted > closed
      let parted = 99e-9
    end
    let decide_ns = (parted - opened) * 1e9
    let window_ns = (closed - opened) * 1e9
    let overdrive_uv = vtest * 1e6

    * kick of the outputs above vdd as latch rises
    let peak_p = -1
    let peak_n = -1
    meas tran peak_p max v(x1.outp_middle) from=2.3n to=$&closed > /dev/null
    meas tran peak_n max v(x1.outn_middle) from=2.3n to=$&closed > /dev/null
    if peak_p < 0 | peak_n < 0
      echo "overdrive: output peak not found"
      quit 1
    end
    let kick_mv = peak_p
    if peak_n > peak_p
      let kick_mv = peak_n
    end
    let kick_mv = (kick_mv - supply) * 1000

    echo "trial_uv = $&overdrive_uv"
    echo "decide_ns = $&decide_ns"
    echo "kick_mv = $&kick_mv"
    destroy all
    let sign = sign - 2
  end
  let index = index + 1
end
echo "window_ns = $&window_ns"
quit 0
.endc

.end
