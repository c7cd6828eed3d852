* Cross-coupled NAND set-reset latch

.subckt sr_latch set_n reset_n q q_n vdd vss

* set side, q high on set_n low
xset set_n q_n q vdd vss nand2

* reset side, q_n high on reset_n low
xreset reset_n q q_n vdd vss nand2

.ends sr_latch
