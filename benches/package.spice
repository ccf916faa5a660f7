* package: the bond wires between the board and the IP's supply and ground pads
* Every RF bench feeds the IP through these; the board side is the ideal source and node 0.
* Stated package: the supply's bond wire 1 nH with 0.1 ohm, and four down-bonds to the paddle in parallel,
* 0.1 nH with 0.05 ohm. Its spread: half to twice each inductance, the supply 0.5 to 2 nH and the ground
* 0.05 to 0.2 nH (mutual coupling between down-bonds, a longer wire, fewer bonds); the stability bench
* judges the stated values and the spread bench the four ends, through lsup and lgnd.
* The mixer is the next block on the same die, straight on the out node: its return is vss, not the board.
.subckt jorna_package vdd_board vdd vss lsup=1n lgnd=0.1n

* SUPPLY BOND WIRE
Lvdd vdd_board vdd_wire {lsup}
Rvdd vdd_wire vdd 0.1

* GROUND: four down-bonds to the paddle in parallel
Lvss vss vss_wire {lgnd}
Rvss vss_wire 0 0.05

.ends
