* Three matched comparator slices on the ladder taps

.subckt comparator_bank inp inn tap_p tap_c tap_n latch outp_upper outn_upper outp_middle outn_middle outp_lower outn_lower vdd vss

* upper slice, threshold tap_p - tap_n
xupper inp inn tap_p tap_n latch outp_upper outn_upper vdd vss lg_comparator

* middle slice, threshold 0
xmiddle inp inn tap_c tap_c latch outp_middle outn_middle vdd vss lg_comparator

* lower slice, threshold tap_n - tap_p
xlower inp inn tap_n tap_p latch outp_lower outn_lower vdd vss lg_comparator

.ends comparator_bank
