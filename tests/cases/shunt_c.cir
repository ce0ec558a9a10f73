5 pF shunt capacitor on the node that both 50 ohm ports share, S-parameters
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
c1 p1 0 5p
v2 p1 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 100 0.1e9 10e9
wrdata shunt_c_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
