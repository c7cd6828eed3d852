* trim_cell: gate capacitance of one trim cell from the kit's model, source and drain low and high

* cell sizes and bias
.param width=0.42 length=0.15 gate=0 drive=0

* The gate takes node A's place, the tied source and drain the inverter's output.
vgate gate 0 dc {gate} ac 1
vdrive drive 0 {drive}
vwell well 0 {vdd}
xcell drive gate drive well sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1 AD={width*0.29} AS={width*0.29} PD={2*width+0.58} PS={2*width+0.58}

.control
* Small-signal capacitance at 1 MHz, where the gate current is all displacement current.
* Vectors made before the first analysis live in the constants plot.
let supply = 0
let size = 0
let state = 0
let point = 0
let level = 0
op
let supply = v(well)
destroy all
while size < 2
  if size = 0
    alterparam length = 0.15
  else
    alterparam length = 0.5
  end
  let state = 0
  while state < 2
    if state = 0
      alterparam drive = 0
    else
      set drive_value = "$&supply"
      alterparam drive = $drive_value
    end
    * node A from reset to its level at the slope instant
    let point = 0
    while point < 3
      let level = point * 0.125
      set gate_value = "$&level"
      alterparam gate = $gate_value
      reset
      ac lin 1 1e6 1e6
      let capacitance = -imag(i(vgate)) / (2 * 3.14159265358979 * 1e6) * 1e15
      if capacitance <= 0
        echo "trim_cell: no positive gate capacitance"
        quit 1
      end
      if size = 0 & state = 0
        echo "minimum_off_ff = $&capacitance"
      end
      if size = 0 & state = 1
        echo "minimum_on_ff = $&capacitance"
      end
      if size = 1 & state = 0
        echo "long_off_ff = $&capacitance"
      end
      if size = 1 & state = 1
        echo "long_on_ff = $&capacitance"
      end
      destroy all
      let point = point + 1
    end
    let state = state + 1
  end
  let size = size + 1
end
quit 0
.endc

.end
