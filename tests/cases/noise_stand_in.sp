* Stand-in slicer for the noise measure

* A test input, not part of the IP. A 10 kOhm resistor carries the differential input
* to a noiseless amplifier of gain 2 around mid, and the ladder is 18 plain 1 kOhm
* resistors, noisy or silent. The test writes the title line and the parameters mid,
* imbalance and ladder_noisy before this file, and the .control block after it.

vsupply vdd 0 1.8
vreference vref_source 0 dc 1.2 ac 1
rreference vref_source vref 50

* ladder
r1 n1 0 1k noisy={ladder_noisy}
r2 n2 n1 1k noisy={ladder_noisy}
r3 n3 n2 1k noisy={ladder_noisy}
r4 n4 n3 1k noisy={ladder_noisy}
r5 n5 n4 1k noisy={ladder_noisy}
r6 n6 n5 1k noisy={ladder_noisy}
r7 n7 n6 1k noisy={ladder_noisy}
r8 n8 n7 1k noisy={ladder_noisy}
r9 n9 n8 1k noisy={ladder_noisy}
r10 n10 n9 1k noisy={ladder_noisy}
r11 n11 n10 1k noisy={ladder_noisy}
r12 n12 n11 1k noisy={ladder_noisy}
r13 n13 n12 1k noisy={ladder_noisy}
r14 tap_n n13 1k noisy={ladder_noisy}
r15 tap_c tap_n 1k noisy={ladder_noisy}
r16 tap_p tap_c 1k noisy={ladder_noisy}
r17 n17 tap_p 1k noisy={ladder_noisy}
r18 vref n17 1k noisy={ladder_noisy}

* input and amplifier
vdifferential differential 0 dc 0 ac 1
rinput differential input 10k
vmid mid 0 {mid}
eoutp outp_middle mid input 0 1
eoutn outn_middle mid_n input 0 -1
vimbalance mid_n mid {imbalance}

* circuit temperature as a voltage
btemperature temperature 0 v = temper
