Input quad device
=================

Each slice has an input quad of four equal devices, M1 (gate refn) and M2 (gate inp) from node A left to vss, and M3 (gate inn) and M4 (gate refp) from node A right to vss. The threshold equals refp - refn only while all four stay in triode. We hold node A below half the smallest quad overdrive at the slope instant at ss_cold, which leaves margin against the device that saturates first. The quad is nfet_01v8, 10/0.8 um.

Headroom bench
--------------

``benches/headroom.sp`` holds the upper slice at its threshold (inp - inn = +133.3 mV at 1.0 V common mode, through 50 ohm), so the quad gates sit near 1.067 V and 0.933 V. At the slope instant, when the latch line crosses 90% of vdd on its rise, it reads both node A voltages, the four gate voltages and the threshold of each quad device at its operating point. It prints the larger node A voltage, the smallest overdrive and headroom_ratio, which is node A over half the smallest overdrive. The rule holds below 1, and the project's own row ``headroom`` holds it at every corner.

All figures are from ``signoff sim signoff/slicer.toml headroom`` on the schematic.

=========  ==============  ==================  ==========================  ================
Quad       Corner          Node A (mV)         Smallest overdrive (mV)     headroom_ratio
=========  ==============  ==================  ==========================  ================
8/0.8      ss_cold         143.4               261.2                       1.098
8/0.8      tt              185.9               338.1                       1.100
10/0.8     ss_cold         123.1               261.8                       0.941
10/0.8     tt              160.7               338.8                       0.949
10/0.8     ff_hot          195.6               407.8                       0.959
=========  ==============  ==================  ==========================  ================

The first cut at 8/0.8 um failed the rule by 10%. Widening the quad to 10/0.8 um lowers node A and meets it at every corner.

Choice of nfet_01v8
-------------------

A one-device operating point at ss_cold, at W = 8 um and L = 0.8 um and biased as M1 at the slope instant (gate 0.935 V, drain 0.143 V), gives a threshold of 0.674 V for nfet_01v8 and 0.571 V for nfet_01v8_lvt. The LVT device would gain about 100 mV of overdrive and meet the rule with more margin. It matches worse, though. The kit gives it 5.456 mV um with no geometry factor, against 3.36 mV um times a geometry factor near 1.07 for nfet_01v8 at this size, so equal Vt sigma needs 2.3 times the area. A larger overdrive also raises G_A/Gm2 at a given node A voltage, which amplifies the latch devices' mismatch at the input (see the offset contribution note). nfet_01v8 meets the headroom rule at 10/0.8 um, so we keep it.
