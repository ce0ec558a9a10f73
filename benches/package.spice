* bond wires and pads
* Each wire group's inductance and the pad capacitance are parameters, so a row
* can take them over the assembly's spread. A wire's resistance follows its
* inductance at a Q of 20 at 1.2 GHz (0.377 ohm for 1 nH).
.param l_signal=1n l_supply=1n l_ground=1n c_pad=80f

.subckt bondwire board chip l=1n
lwire board mid {l}
rwire mid chip {l*2*3.14159265*1.2e9/20}
.ends bondwire

.subckt package in_board out_board vdd_board vddo_board vss_board test_board det_board
+ in out vdd vddo vss test det

* signal pins
xin in_board in bondwire l={l_signal}
cpin in vss {c_pad}
xout out_board out bondwire l={l_signal}
cpout out vss {c_pad}
xtest test_board test bondwire l={l_signal}
cptest test vss {c_pad}
xdet det_board det bondwire l={l_signal}
cpdet det vss {c_pad}

* supplies
xvdd1 vdd_board vdd bondwire l={l_supply}
xvdd2 vdd_board vdd bondwire l={l_supply}
cpvdd vdd vss {2*c_pad}
xvddo vddo_board vddo bondwire l={l_supply}
cpvddo vddo vss {c_pad}

* ground return, four wires in parallel
xvss1 vss_board vss bondwire l={l_ground}
xvss2 vss_board vss bondwire l={l_ground}
xvss3 vss_board vss bondwire l={l_ground}
xvss4 vss_board vss bondwire l={l_ground}
.ends package
