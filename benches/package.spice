* package: the bond wires between the board and the IP's supply and ground pads
* Every RF bench feeds the IP through these; the board side is the ideal source and node 0.
.subckt jorna_package vdd_board vdd vss

* SUPPLY BOND WIRE
Lvdd vdd_board vdd_wire 1n
Rvdd vdd_wire vdd 0.1

* GROUND: four down-bonds to the paddle in parallel
Lvss vss vss_wire 0.1n
Rvss vss_wire 0 0.05

.ends
