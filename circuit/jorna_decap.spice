* jorna_decap: the core's own supply decoupling, 57.5 pF of MIM from vdd to vss (51.7 pF at the kit's low
* capacitance corner, area -10 %). Fed through a bond wire of 1 nH, vdd must hold Mc1's gates, the coils'
* common end and the follower's drain at RF ground: 50 pF on vdd gives back G6 (Pads, supply and ground).
* Top plate on vdd, bottom plate on vss (the substrate's net, so the Metal5 plate's own load lands on vss).
* Plates are no larger than the PCell's 8 pF; each instance is one drawn plate, in four groups.
.subckt jorna_decap vdd vss
* A: THE CASCODE, over its vdd tab and the vb2 bypass plate
XCa1 vdd vss cap_cmim w=56.4u l=76.8u    ; 6.51 pF: the space between the tank and the vdd lane
* B: THE COILS' TAP, at the vdd pin between tank_s and tank_p
XCb1 vdd vss cap_cmim w=13.6u l=61.8u    ; 1.27 pF: between the tank columns, under the pin
XCb2 vdd vss cap_cmim w=53.6u l=78u      ; 6.28 pF: left of tank_s
XCb3 vdd vss cap_cmim w=62.4u l=78u      ; 7.31 pF: right of tank_p
* C: THE FOLLOWER'S DRAIN, over the buffer's vdd bus
XCc1 vdd vss cap_cmim w=62.4u l=78u      ; 7.31 pF
XCc2 vdd vss cap_cmim w=62.4u l=78u      ; 7.31 pF
* D: OVER THE INPUT, joined to B through the plates
XCd1 vdd vss cap_cmim w=53.6u l=78u      ; 6.28 pF
XCd2 vdd vss cap_cmim w=53.6u l=78u      ; 6.28 pF
XCd3 vdd vss cap_cmim w=53.6u l=36.8u    ; 2.97 pF: the lower row fills the space above the input
XCd4 vdd vss cap_cmim w=53.6u l=36.8u    ; 2.97 pF
XCd5 vdd vss cap_cmim w=53.6u l=36.8u    ; 2.97 pF
.ends
