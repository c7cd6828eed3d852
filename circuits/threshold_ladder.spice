* Threshold ladder of 18 equal high-resistance poly units from vref to vss
* Unit 1.41 x 6.5 um is 1.78 kOhm at 325 ohm/sq with its contact head, so 32 kOhm in all
* and 37.5 uA from 1.2 V. 1.41 um holds the outer thresholds to about 0.8 mV of unit mismatch.

.subckt threshold_ladder vref tap_p tap_c tap_n vss

* resistor string
XR1 n1 vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR2 n2 n1 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR3 n3 n2 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR4 n4 n3 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR5 n5 n4 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR6 n6 n5 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR7 n7 n6 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR8 n8 n7 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR9 n9 n8 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR10 n10 n9 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR11 n11 n10 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR12 n12 n11 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR13 n13 n12 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR14 tap_n n13 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR15 tap_c tap_n vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR16 tap_p tap_c vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR17 n17 tap_p vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XR18 vref n17 vss sky130_fd_pr__res_high_po W=1.41 L=6.5

* tap decoupling
* Equal 2 pF on every tap turns the kickback of a decision into common mode on the
* threshold pairs. 31.5 um square MIM.
XC1 tap_p vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC2 tap_c vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC3 tap_n vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.ends threshold_ladder
