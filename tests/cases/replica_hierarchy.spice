* Three levels for the replica tests, with a continuation line and an inline comment

.subckt leaf inp refn latch outp vdd vss
XM1 a_left refn vss vss fake_nfet W=10 L=1
XM2 a_left inp
+ vss vss fake_nfet W = 4 L=2
XM5 b_left outp a_left vss fake_nfet w=8 l=0.5 ; latch device
R1 b_left latch 1k
.ends leaf

.subckt bank inp tap latch out vdd vss
xone inp tap latch out vdd vss leaf
.ends bank

.subckt top vdd vss inp clk out
xbank inp tap clk out vdd vss bank
rtap vdd tap 1k
.ends top
