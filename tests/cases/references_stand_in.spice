* Stand-in for the slicer in the references bench's tests, not part of the IP

* Each tap and reference is a source to ground, at the parameters that the test
* writes before this file, tap_p, tap_c and tap_n, and the six references.
.subckt references_stand_in vss
vtap_p tap_p vss {tap_p}
vtap_c tap_c vss {tap_c}
vtap_n tap_n vss {tap_n}
vrefp_upper refp_upper vss {refp_upper}
vrefn_upper refn_upper vss {refn_upper}
vrefp_middle refp_middle vss {refp_middle}
vrefn_middle refn_middle vss {refn_middle}
vrefp_lower refp_lower vss {refp_lower}
vrefn_lower refn_lower vss {refn_lower}
.ends

x1 0 references_stand_in
