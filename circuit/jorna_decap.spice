* jorna_decap: the core's own supply decoupling, 57.5 pF of MIM from vdd to vss (51.7 pF at the kit's low
* capacitance corner, area -10 %). Fed through a bond wire of 1 nH, vdd must hold Mc1's gates, the coils'
* common end and the follower's drain at RF ground: 50 pF on vdd gives back G6 (Pads, supply and ground).
* Top plate on vdd, bottom plate on vss or on its array's damping resistor (below); the Metal5 plate's own load
* lands on that net.
* Plates are no larger than the PCell's 8 pF; each instance is one drawn plate, in four groups.
* DAMPING: with the package's wires (0.55 to 2.2 nH in the loop, 1.1 nH stated) 57.5 pF rang at a Q near 30
* (563 MHz with a 0.2 nH down-bond, |S11| above 1). The plates of the left and right arrays (49.7 pF) reach vss
* through one resistor an array, sized so that both act as 49.7 pF in series with 4 ohm (R C = 199 ps): the
* wires' resonance then has a Q, from its bandwidth, of 0.5 / 1.1 / 1.8 at 0.55 / 1.1 / 2.2 nH (a lumped
* estimate: these capacitors, the wires and 0.15 ohm of wire alone; stability_spread runs the IP). The cascode's
* and the tap's plates (7.8 pF) stay straight across, beside the RF currents; the tanks close on their own
* capacitors at vdd (jorna_tank), so no tank current crosses the resistors.
.subckt jorna_decap vdd vss
* A: THE CASCODE, over its vdd tab and the vb2 bypass plate
XCa1 vdd vss cap_cmim w=56.4u l=76.8u    ; 6.51 pF: the space between the tank and the vdd lane
* B: THE COILS' TAP, at the vdd pin between tank_s and tank_p
XCb1 vdd vss cap_cmim w=13.6u l=61.8u    ; 1.27 pF: between the tank columns, under the pin
XCb2 vdd dec_l cap_cmim w=53.6u l=78u      ; 6.28 pF: left of tank_s
XCb3 vdd dec_r cap_cmim w=62.4u l=78u      ; 7.31 pF: right of tank_p
* C: THE FOLLOWER'S DRAIN, over the buffer's vdd bus
XCc1 vdd dec_r cap_cmim w=62.4u l=78u      ; 7.31 pF
XCc2 vdd dec_r cap_cmim w=62.4u l=78u      ; 7.31 pF
* D: OVER THE INPUT, joined to B through the plates
XCd1 vdd dec_l cap_cmim w=53.6u l=78u      ; 6.28 pF
XCd2 vdd dec_l cap_cmim w=53.6u l=78u      ; 6.28 pF
XCd3 vdd dec_l cap_cmim w=53.6u l=36.8u    ; 2.97 pF: the lower row fills the space above the input
XCd4 vdd dec_l cap_cmim w=53.6u l=36.8u    ; 2.97 pF
XCd5 vdd dec_l cap_cmim w=53.6u l=36.8u    ; 2.97 pF
* DAMPING RESISTORS: silicided poly, 7 ohm a square, low in area and in its own inductance
XRdl dec_l vss vss rsil w=10u l=9u b=0        ; 7.19 ohm against the left array's 27.76 pF (XCd1-5, XCb2)
XRdr dec_r vss vss rsil w=10u l=11.7u b=0     ; 9.07 ohm against the right array's 21.93 pF (XCb3, XCc1, XCc2)
.ends
