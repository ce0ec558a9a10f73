* bond wires and pads, 1 nH with 0.377 ohm (q of 20 at 1.2 GHz) and 80 fF a pad
.subckt bondwire board chip
lwire board mid 1n
rwire mid chip 0.377
.ends bondwire

.subckt package in_board out_board vdd_board vddo_board vss_board test_board det_board
+ in out vdd vddo vss test det

* signal pins
xin in_board in bondwire
cpin in vss 80f
xout out_board out bondwire
cpout out vss 80f
xtest test_board test bondwire
cptest test vss 80f
xdet det_board det bondwire
cpdet det vss 80f

* supplies
xvdd1 vdd_board vdd bondwire
xvdd2 vdd_board vdd bondwire
cpvdd vdd vss 160f
xvddo vddo_board vddo bondwire
cpvddo vddo vss 80f

* ground return, four wires in parallel
xvss1 vss_board vss bondwire
xvss2 vss_board vss bondwire
xvss3 vss_board vss bondwire
xvss4 vss_board vss bondwire
.ends package
