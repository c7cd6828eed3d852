# anoffset-slicer

anoffset-slicer is the PAM4 decision stage of a 200 MBd optical-link receiver on SKY130 (sky130A). Three Lewis-Gray dynamic comparators compare the differential input with thresholds of +133, 0 and -133 mV on every rising clock edge, and a NAND SR latch per slice holds each decision for a full period. The three held outputs form a thermometer code. Everything is transistor-level SPICE on the kit's devices, supplied at 1.8 V (1.62 to 1.98 V) from -40 to 85 C.

The comparator is the Lewis-Gray structure with a triode NMOS input quad, carried from its published 0.6 um, 3 V form to 1.8 V. Its outputs carry matched 20 fF MIM loads, and a balanced-mode model predicts the offset that an imbalance between them causes (J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of Capacitive-Mismatch-Induced Offset in Dynamic Comparators", Sections II and III).

```
vref 1.2 V --> threshold_ladder --> tap_p 1.0667 V, tap_c 1.0000 V, tap_n 0.9333 V
                                          |
inp, inn (CM 1.0 V) --> comparator_bank (3 x lg_comparator) --> outp_k, outn_k
                                          ^                           |
clk 200 MHz --> clock_buffer --> latch ---+               sr_latch x 3 --> q_upper, q_middle, q_lower
```

## Blocks

| Cell | File | Ports |
| --- | --- | --- |
| threshold_ladder | circuits/threshold_ladder.spice | vref tap_p tap_c tap_n vss |
| lg_comparator | circuits/lg_comparator.spice | inp inn refp refn latch outp outn vdd vss |
| comparator_bank | circuits/comparator_bank.spice | inp inn tap_p tap_c tap_n latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss |
| nand2 | circuits/nand2.spice | a b y vdd vss |
| sr_latch | circuits/sr_latch.spice | set_n reset_n q q_n vdd vss |
| clock_buffer | circuits/clock_buffer.spice | clk latch vdd vss |
| pam4_slicer | circuits/pam4_slicer.spice | vdd vss vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower |

q of a slice is high when inp - inn is above its threshold. The comparator bank is not drawn yet, so every figure below comes from the schematic, with junction areas and estimated wire loads.

## Results

Figures from one `signoff run signoff/slicer.toml` (the run that `.ci/run` makes) on the schematic, at the worst of the three corners (tt, ss_cold at 1.62 V and -40 C, ff_hot at 1.98 V and 85 C) unless a corner is named. Mismatch rows use 30 fixed-seed samples at tt.

| Row | Specification | Figure | Bench | Status |
| --- | --- | --- | --- | --- |
| function_typical | 300 correct decisions at tt | 300 | pam4 | met |
| function_corners | 300 at every corner | 300 | pam4 | met |
| delay | at most 2.0 ns | 1.82 ns (ss_cold) | delay | met |
| offset_sigma_upper | at most 7 mV | 13.3 mV | offset | pending |
| offset_sigma_middle | at most 7 mV | 14.4 mV | offset | pending |
| offset_sigma_lower | at most 7 mV | 13.3 mV | offset | pending |
| ripple | at most 4 mV | 0.375 mV (ff_hot) | ripple | met |
| power | at most 1.0 mW at tt | 0.735 mW | pam4 | met |
| ladder_current | at most 50 uA | 42.3 uA (ff_hot) | pam4 | met |
| capmodel | within 25% | 52.6% (ff_hot), 30.9% at tt | capmodel | pending |
| node_ranking (stretch) | same order | not built | capnodes | pending |

The offset and capmodel misses are explained in the design notes.

## Use

`make sim` runs the PAM4 bench at the typical corner. `make test` runs the known-answer tests of the measurement code (pytest), then the whole sign-off, `signoff run signoff/slicer.toml`.

The project needs `signoff`, its sign-off tool, installed on the machine along with ngspice 45 and the sky130A kit under `$PDK_ROOT`. The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not yet built.

`.ci/run` installs the packages it uses, prints `signoff/pending`, runs `make test` and prints its own wall time.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits | one block a file |
| benches | ngspice decks, the PAM4 pattern generator and the capmodel command bench |
| model | the slope, trial, decision and balanced-mode code that the benches use |
| signoff | the locked limits, the configuration and the pending list |
| tests | known-answer tests, their cases and the planted faults |
| doc | the design review table and design notes |
