* Devices written as drawn fingers for the replica tests, with broken copies

* two devices of two fingers, one single device
* xm2's fingers are written out of order, and xm12_1 must not count as a finger of xm1.
.subckt drawn inp refn outp vdd vss
XM1_1 a_left refn vss vss fake_nfet W=5 L=1
XM1_2 a_left refn vss vss fake_nfet W=5 L=1
XM2_2 a_left inp vss vss fake_nfet W=5 L=1
XM2_1 a_left inp
+ vss vss fake_nfet W=5 L=1
XM12_1 outp inp vdd vdd fake_nfet W=5 L=1
XM5 b_left outp a_left vss fake_nfet W=8 L=0.5
.ends drawn

* second finger lost
.subckt gap inp refn vss
XM1_1 a_left refn vss vss fake_nfet W=5 L=1
XM1_3 a_left refn vss vss fake_nfet W=5 L=1
.ends gap

* a finger on the other side's node
.subckt stray inp refn vss
XM1_1 a_left refn vss vss fake_nfet W=5 L=1
XM1_2 a_right refn vss vss fake_nfet W=5 L=1
.ends stray

* a finger of another model
.subckt mixed inp refn vss
XM1_1 a_left refn vss vss fake_nfet W=5 L=1
XM1_2 a_left refn vss vss fake_pfet W=5 L=1
.ends mixed

* the device once as a whole and once as fingers
.subckt both inp refn vss
XM1 a_left refn vss vss fake_nfet W=10 L=1
XM1_1 a_left refn vss vss fake_nfet W=5 L=1
.ends both
