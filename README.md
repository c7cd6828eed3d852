# anoffset-slicer

anoffset-slicer is the PAM4 decision stage of a 200 MBd optical-link receiver on SKY130 (sky130A). Three Lewis-Gray dynamic comparators compare the differential input with thresholds of +133, 0 and -133 mV on every rising clock edge, and a NAND SR latch per slice holds each decision for a full period. The three held outputs form a thermometer code. Everything is transistor-level SPICE on the kit's devices, supplied at 1.8 V (1.62 to 1.98 V) from -40 to 85 C.

The comparator is the Lewis-Gray structure with a triode NMOS input quad, carried from its published 0.6 um, 3 V form to 1.8 V. Its outputs carry matched 20 fF MIM loads, and a balanced-mode model predicts the offset that an imbalance between them causes (J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of Capacitive-Mismatch-Induced Offset in Dynamic Comparators", Sections II and III).

```
vref 1.2 V --> threshold_ladder --> tap_p 1.0667 V, tap_c 1.0000 V, tap_n 0.9333 V and the nodes around them
                                          |
calibrate, code_k[5:0] --> reference_trim --> refp_k, refn_k
                                          |
inp, inn (CM 1.0 V) --> comparator_bank (3 x lg_comparator) --> outp_k, outn_k
                                          ^                           |
clk 200 MHz --> clock_buffer --> latch ---+               sr_latch x 3 --> q_upper, q_middle, q_lower
```

## Blocks

| Cell | File | Ports |
| --- | --- | --- |
| threshold_ladder | circuits/threshold_ladder.spice | vref ladder_67 to ladder_84 (tap_n is 70, tap_c 75, tap_p 80) vss |
| reference_trim | circuits/reference_trim.spice | calibrate code_upper_5 to code_lower_0, ladder_67 to ladder_84, refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower vdd vss |
| lg_comparator | circuits/lg_comparator.spice | inp inn refp refn latch outp outn vdd vss |
| comparator_bank | circuits/comparator_bank.spice | inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss |
| nand2 | circuits/nand2.spice | a b y vdd vss |
| sr_latch | circuits/sr_latch.spice | set_n reset_n q q_n vdd vss |
| clock_buffer | circuits/clock_buffer.spice | clk latch vdd vss |
| pam4_slicer | circuits/pam4_slicer.spice | vdd vss vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 ... code_upper_0 code_middle_5 ... code_middle_0 code_lower_5 ... code_lower_0 |

q of a slice is high when inp - inn is above its threshold. Each slice's threshold moves by its 6-bit trim code less 32, in steps of about 1.67 mV, and calibrate puts both references of the outer slices on tap_c for the trim search (datasheet, Offset trim). circuits/reference_trim.py writes the ladder and the trim, which repeat one device many times. comparator_bank is drawn by ``layout/draw_bank.py`` (below), and every row of the slicer's configuration simulates its extracted netlist with the ladder, the reference trim, the clock buffer and the hold latches as schematics.

![Drawn comparator bank](doc/layout.png)

## Results

The datasheet, doc/datasheet.rst, gives every row with its range over the corners, its limit and its view, the plots and the port from the published comparator.

Figures from one `.ci/run` on a fresh clone of commit af6e9e0 with an empty HOME (4929 s), whose `signoff run` of each configuration gives them (that run failed only on its pending list and on a planted fault's patch that no longer applied, both mended since), at the worst of the four corners (tt, ss_cold at 1.62 V and -40 C, ss_hot at 1.62 V and 85 C, ff_hot at 1.98 V and 85 C). Mismatch rows use 30 fixed-seed samples at tt. Every figure comes from the extracted bank, with the ladder, the reference trim, the clock buffer and the hold latches simulated from their schematics, and the capmodel and loading_offset figures come from the model, read along the extracted bank's balanced trajectory.

| Row | Specification | Figure | Worst corner | Status |
| --- | --- | --- | --- | --- |
| function_typical | 300 correct decisions at tt | 300 | tt | met |
| function_corners | 300 at every corner | 300 | all | met |
| delay | at most 2.0 ns | 1.953 ns | ss_hot | met |
| offset_sigma_upper | at most 7 mV | 10.57 mV | tt | pending |
| offset_sigma_middle | at most 7 mV | 7.89 mV | tt | pending |
| offset_sigma_lower | at most 7 mV | 9.17 mV | tt | pending |
| ripple | at most 4 mV | 2.25 mV | tt, ss_cold | met |
| power | at most 1.0 mW at tt | 0.914 mW | tt | met |
| ladder_current | at most 50 uA | 42.6 uA | ff_hot | met |
| capmodel | within 25% | 27.8% | ff_hot | pending |
| node_ranking (stretch) | same order | none | ss_cold | not measured, printed |
| bank_offset_sigma (bank configuration) | at most 7 mV | 10.31 mV | tt | pending |

The project adds rows of its own.

| Row | Limit | Figure | Worst corner | Status |
| --- | --- | --- | --- | --- |
| triode_edge | node A below the smallest quad overdrive (ratio at most 1) | 0.66 | ss_cold | met |
| threshold_error, each slice | within 1 mV with no mismatch | -0.40 mV | ss_hot | met |
| common_mode_move, outer slices | within 5 mV for input common mode 0.95 and 1.05 V | 5.86 mV | ff_hot | pending |
| loading_offset | model's offset of the middle slice for its own output load difference within 0.5 mV | -0.054 mV | ss_hot | met |
| glitch_margin | at least 0.2 V | 0.204 V | ss_cold | met |
| reset_residual | at most 0.1 mV | 0.051 mV | ss_hot | met |
| hysteresis | within 1 mV | 0.35 mV | tt | met |
| trim_residual, each slice | each slice's threshold at its trimmed code within one step of its own taps, every one of 30 samples at tt | -1.16 steps | tt (middle) | pending for the middle slice, met for the outer ones |
| trim_range, each slice | search ends within one step of an input held at 49.56 mV of either sign | 0.88 steps | ss_hot | met |

One project row came after that run. reference_error bounds each reference's distance from its tap at code 32 to 0.1 mV in one operating point, so that a planted fault in the trim's decoder is caught without a calibration. `signoff sim signoff/slicer.toml references --corner tt,ss_cold,ss_hot,ff_hot` gives 0.0029 mV at worst (ss_cold), with the ladder and trim from their schematics.

The bank passes DRC in KLayout and Magic and matches in LVS, and each slice's extracted outputs differ by 0.005 fF, within the plan's 0.03 fF, and the layout note lists the wiring budgets that the drawing still exceeds. The offset rows miss because the offset squared times the bank's power is about fixed at this node A and wiring, and 7 mV would need about 1.13 mW in all, and the common-mode rows pull against the offset rows. node_ranking has no figure at ss_cold, where the capnodes bench's bracket of three times the model's figure did not hold one node's threshold. The design notes give the sweeps and the analysis.

## Use

`make layout` draws the bank into build/gds/comparator_bank.gds. `make sim` runs the PAM4 bench at the typical corner. `make test` runs the known-answer tests of the measurement code (pytest), draws the bank, then runs the whole sign-off of each configuration in signoff/: `signoff run signoff/bank.toml` (the drawn bank alone, with DRC, LVS, extraction and its offset row) and `signoff run signoff/slicer.toml` (every row of the slicer on the extracted bank). Longer runs are make targets outside CI: `sizing`, `offset_corners`, `contributions`, `overdrive`, `capsweep`, `crossings` and `symbol_errors`, the model's million-symbol records at each corner. `make plots` draws the datasheet's plots from those runs' folders, and `make datasheet_table RUN=...` writes the datasheet's table from the folders that a whole sign-off leaves in build/signoff.

The project needs `signoff`, its sign-off tool, installed on the machine along with ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not yet built.

`.ci/run` installs the packages it uses, prints `signoff/pending`, runs `make test`, prints each bench's share of the sign-off's run minutes from build/signoff (`python3 -m measure.share build/signoff`) whether or not make test passed, and fails when that table cannot be made, accepts only a PASS or OPEN verdict from every configuration, and prints its own wall time.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits | one block a file |
| benches | ngspice decks, the shared threshold search, the command benches and the sizing driver |
| measure | the waveform reader, edge and slope extractors, trial decisions, the node ranking, the PAM4 checker and the netlist reader that the benches use |
| model | the balanced-mode equations, read along the balanced trajectory, and the error model of the symbol records |
| layout | the drawing script of the bank, its imbalance measurement and its plot |
| signoff | the locked limits, the two configurations and the pending list |
| tests | known-answer tests, their cases and the planted faults |
| doc | the datasheet and its plots, the design review table, design notes, the layout, the offset search, the contribution table and the corner crossings |
