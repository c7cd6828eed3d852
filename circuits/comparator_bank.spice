* Three matched comparator slices, each on its own pair of references

.subckt comparator_bank inp inn refp_upper refn_upper refp_middle refn_middle refp_lower refn_lower latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss

* upper slice, threshold refp_upper - refn_upper
xupper inp inn refp_upper refn_upper latch outp_upper outn_upper vdd vss lg_comparator

* middle slice, threshold refp_middle - refn_middle
xmiddle inp inn refp_middle refn_middle latch outp_middle outn_middle vdd vss lg_comparator

* lower slice, threshold refp_lower - refn_lower
xlower inp inn refp_lower refn_lower latch outp_lower outn_lower vdd vss lg_comparator

.ends comparator_bank
