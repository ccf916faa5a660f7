// Jorna behavioural model: the dual-band LNA from the source to the loaded output, with its test-mode detector.

`include "constants.vams"
`include "disciplines.vams"

// Signal-level model. Every node is a deviation from its operating point. The IP's ground vss returns to the
// board's ground, the ports' reference, through the package's down-bond lg + rg, and its supply d (vdd) through
// the supply's bond wire ls + rs to the board's source; the on-chip decoupling joins d to vss, cu straight and
// cdamp through its damping resistor rdamp. The input network returns to vss and the tank's coils hang from d,
// as on the chip; C11 and C22 return to d as well, with the tank nodes' and x's loads, as the model bench
// measures them.
// Ports: rfin (the input pad, against the board's ground), out (an on-die net into the mixer, no pad) and vss
// (the IP's ground, where the mixer's load returns: the gain is v(out) - v(vss)), det and rep (the detector's
// and replica's outputs, each taken from its idle level, so that det - rep = step(amplitude) - vthr - offset).
// Leave vss to the load alone: the model returns it to the board itself (lg = rg = 0 ties it there).
// Parameters come from the model bench's block runs (jorna/model.py writes one card a code); the defaults are
// a typical set for reading.

module jorna_lna(rfin, out, vss, det, rep);
    inout rfin, out, vss, det, rep;
    electrical rfin, out, vss, det, rep;
    electrical pad, l1m, lb, lbm, b, bq, bi, ei, ew, e, lem, x, pm, p, sm, s, sfo, d, dm;
    electrical pq, sq, hp1, hp2, hs1, hs2;

    // COILS (lumped, outside the core): Q = q at f1 and f2
    parameter real l1 = 2.1n;       // pad shunt
    parameter real lbase = 1.21n;   // base coil
    parameter real le = 0.25n;      // emitter degeneration
    parameter real l11 = 1.9n;      // primary, 6 GHz
    parameter real l22 = 3.0n;      // secondary, 2.45 GHz
    parameter real k = 0.6;         // coupling of L11 and L22
    parameter real q = 10;
    parameter real f1 = 2.45e9;
    parameter real f2 = 6e9;

    // PACKAGE AND DECOUPLING: the down-bonds from vss to the board, the supply's bond wire, the on-chip
    // decoupling from vdd to vss, straight (cu) and damped (cdamp in series with rdamp); none by default, the
    // model bench's cards give the package's and the core's
    parameter real lg = 0;
    parameter real rg = 0;
    parameter real ls = 0;
    parameter real rs = 0;
    parameter real cu = 0;
    parameter real cdamp = 0;
    parameter real rdamp = 4 from (0:inf);

    // PAD, SHUNT AND DC BLOCK
    parameter real cpad = 30.7f;    // rfin's bondpad, and its substrate loss
    parameter real rsub = 865;
    parameter real cin = 0.8p;      // C1 with the core's own load at rfin
    parameter real cdc = 6p;

    // INPUT DEVICE
    parameter real rwb = 0.085;     // drawn base and emitter straps
    parameter real rwe = 0.174;
    parameter real rb = 5;          // base resistance of Q1
    parameter real re = 1;          // emitter resistance of Q1
    parameter real cpi = 0.3p;      // B-E capacitance of Q1, behind rb
    parameter real cbe = 1.0p;      // Cx, across the core's b and e ports
    parameter real cb = 50f;        // base node to ground
    parameter real cmu = 50f;       // B-C capacitance of Q1
    parameter real ic = 5.5m;       // collector current at the operating point
    parameter real nvt = 27m;       // ic / gm
    parameter real beta = 400;
    parameter real rbias = 3k;      // base feed from the bias mirror

    // STEERING CASCODES, AT THIS CARD'S CODE
    parameter real g1 = 0.1;        // Mc1 transconductance, into the primary
    parameter real g2 = 0.05;       // Mc2 transconductance, into the secondary
    parameter real cg1 = -40f;      // the channel's delay, g1 tau
    parameter real cg2 = -20f;
    parameter real gd1 = 1m;        // Mc1 drain to source
    parameter real cd1 = 30f;
    parameter real gd2 = 1m;        // Mc2 drain to source
    parameter real cd2 = 30f;
    parameter real cx = 0.3p;       // cascode node to vdd, less Q1's collector side
    parameter real gx = 1m;
    parameter real cxv = 0.15p;     // cascode node to vss: the cascodes' source junctions, Q1's collector-substrate
    parameter real gxv = 0;
    parameter real gb1 = 10m;       // body transconductances, their bulk on vss: they act on v(x, vss)
    parameter real gb2 = 5m;

    // TANK NODES: C11, C22 (on vdd) with their devices' and wiring's load
    parameter real cp = 0.5p;
    parameter real gp = 0.2m;
    parameter real cs = 1.0p;
    parameter real gs = 0.1m;
    parameter real cpv = 80f;       // tank nodes to vss: the cascodes' drain junctions, the follower's gate, wiring
    parameter real csv = 80f;
    parameter real cps = 25f;       // primary to secondary, through the core's wiring
    parameter real gps = 0;
    // what the lumped loads miss of the held tank runs: a conductance that rises with frequency, through a series
    // R C to d (rq, cq), or one that falls, through a two-pole high pass of time constant tw (gw: its value far
    // above the bands, where it turns back to a loss); and a one-way transconductance from each node's voltage
    // into the other node (the other cascode's channel through x, the follower's current through vss and vdd)
    parameter real rqp = 1 from (0:inf);
    parameter real cqp = 0;
    parameter real gwp = 0;
    parameter real rqs = 1 from (0:inf);
    parameter real cqs = 0;
    parameter real gws = 0;
    parameter real tw = 5p from (0:inf);
    parameter real gsp = 0;         // drawn from tank_p: -(gsp v(s) + csp dv(s)/dt)
    parameter real csp = 0;
    parameter real gpt = 0;         // drawn from tank_s: -(gpt v(p) + cpt dv(p)/dt)
    parameter real cpt = 0;

    // FOLLOWER
    parameter real gmf = 0.1;       // gate transconductance
    parameter real gsf = 0.14;      // source conductance: gm + gmb + gds of the follower and its sink
    parameter real csf = 0.3p;      // source node to ground
    parameter real cout = 2p;
    parameter real idf = 3m;        // follower current: the negative swing cuts off at -2 idf / gm of overdrive

    // DETECTOR AND REPLICA
    parameter real cdin = 28f;      // detector input load on out
    parameter real kc = 0.95;       // Cc divider onto the follower's base
    parameter real nvd = 27m;       // emitter junction, n VT
    parameter real isk = 5u;        // detector sink
    parameter real ch = 0.5p;       // hold capacitor
    parameter real vthr = 86m;      // tester threshold, forced between vbd and vbr
    parameter real voff = 0;        // replica and comparator offset, referred to det - rep

    real w1, w2, m, wq, vbe, icq, isig, wf;

    branch (l1m, vss) bl1;
    branch (lb, lbm) blb;
    branch (lem, vss) ble;
    branch (pm, d) bl11;
    branch (sm, d) bl22;
    branch (vss) bvss;
    branch (d) bs;

    analog begin
        w1 = `M_TWO_PI * f1;
        w2 = `M_TWO_PI * f2;
        m = k * sqrt(l11 * l22);

        // COIL LOSS: series rs = L w1 w2 / (q (w1 + w2)), parallel rp = L q (w1 + w2)
        wq = w1 * w2 / (q * (w1 + w2));

        // GROUND RETURN
        V(bvss) <+ lg * ddt(I(bvss)) + rg * I(bvss);
        V(bs) <+ ls * ddt(I(bs)) + rs * I(bs);
        I(d, vss) <+ cu * ddt(V(d, vss));
        I(d, dm) <+ cdamp * ddt(V(d, dm));
        I(dm, vss) <+ V(dm, vss) / rdamp;

        // PAD AND INPUT NETWORK
        I(rfin, pad) <+ cpad * ddt(V(rfin, pad));
        I(pad, vss) <+ V(pad, vss) / rsub;
        I(rfin, vss) <+ cin * ddt(V(rfin, vss));
        V(bl1) <+ l1 * ddt(I(bl1));
        I(l1m, rfin) <+ V(l1m, rfin) / (l1 * wq);
        I(rfin, vss) <+ V(rfin, vss) / (l1 * q * (w1 + w2));
        I(rfin, lb) <+ cdc * ddt(V(rfin, lb));
        V(blb) <+ lbase * ddt(I(blb));
        I(lbm, b) <+ V(lbm, b) / (lbase * wq);
        I(lb, b) <+ V(lb, b) / (lbase * q * (w1 + w2));

        // INPUT DEVICE: exponential core, so that it compresses
        I(b, bq) <+ V(b, bq) / rwb;
        I(bq, vss) <+ cb * ddt(V(bq, vss)) + V(bq, vss) / rbias;
        I(bq, bi) <+ V(bq, bi) / rb;
        vbe = V(bi, ei);
        icq = ic * (limexp(vbe / nvt) - 1);
        I(bi, ei) <+ cpi * ddt(vbe) + icq / beta;
        I(x, ei) <+ icq;
        I(bi, x) <+ cmu * ddt(V(bi, x));
        I(ei, ew) <+ V(ei, ew) / re;
        I(bq, ew) <+ cbe * ddt(V(bq, ew));
        I(ew, e) <+ V(ew, e) / rwe;
        V(ble) <+ le * ddt(I(ble));
        I(e, lem) <+ V(e, lem) / (le * wq);
        I(e, vss) <+ V(e, vss) / (le * q * (w1 + w2));

        // SPLIT: Mc1 and Mc2 (gates on vdd and on vb2, bypassed to vdd) draw from the tank the current that Q1 pulls
        // out of x; their bulk on vss adds -gb v(x, vss). x and the tank nodes load vss as well as d.
        I(x, d) <+ cx * ddt(V(x, d)) + gx * V(x, d);
        I(x, vss) <+ cxv * ddt(V(x, vss)) + gxv * V(x, vss);
        I(p, x) <+ -g1 * V(x, d) - cg1 * ddt(V(x, d)) + gd1 * V(p, x) + cd1 * ddt(V(p, x)) - gb1 * V(x, vss);
        I(s, x) <+ -g2 * V(x, d) - cg2 * ddt(V(x, d)) + gd2 * V(s, x) + cd2 * ddt(V(s, x)) - gb2 * V(x, vss);

        // COUPLED TANK, thesis eq. (5.1a) and (5.1b); both coils hang from the supply, dotted there
        V(bl11) <+ l11 * ddt(I(bl11)) + m * ddt(I(bl22));
        V(bl22) <+ l22 * ddt(I(bl22)) + m * ddt(I(bl11));
        I(pm, p) <+ V(pm, p) / (l11 * wq);
        I(p, d) <+ V(p, d) / (l11 * q * (w1 + w2));
        I(sm, s) <+ V(sm, s) / (l22 * wq);
        I(s, d) <+ V(s, d) / (l22 * q * (w1 + w2));
        I(p, d) <+ cp * ddt(V(p, d)) + gp * V(p, d);
        I(s, d) <+ cs * ddt(V(s, d)) + gs * V(s, d);
        I(p, s) <+ cps * ddt(V(p, s)) + gps * V(p, s);
        I(p, vss) <+ cpv * ddt(V(p, vss));
        I(s, vss) <+ csv * ddt(V(s, vss));
        I(p, pq) <+ cqp * ddt(V(p, pq));
        I(pq, d) <+ V(pq, d) / rqp;
        I(s, sq) <+ cqs * ddt(V(s, sq));
        I(sq, d) <+ V(sq, d) / rqs;
        I(hp1) <+ V(hp1) + tw * ddt(V(hp1)) - tw * ddt(V(p, d));
        I(hp2) <+ V(hp2) + tw * ddt(V(hp2)) - tw * ddt(V(hp1));
        I(p, d) <+ gwp * V(hp2);
        I(hs1) <+ V(hs1) + tw * ddt(V(hs1)) - tw * ddt(V(s, d));
        I(hs2) <+ V(hs2) + tw * ddt(V(hs2)) - tw * ddt(V(hs1));
        I(s, d) <+ gws * V(hs2);
        I(p, d) <+ -gsp * V(s, d) - csp * ddt(V(s, d));
        I(s, d) <+ -gpt * V(p, d) - cpt * ddt(V(p, d));

        // FOLLOWER: drain on vdd, square law about idf; the device cuts off where the load asks more than idf
        isig = gmf * V(p, vss) - gsf * V(sfo, vss);
        wf = max(1 + isig / (2 * idf), 0);
        I(d, sfo) <+ idf * (wf * wf - 1);
        I(sfo, vss) <+ csf * ddt(V(sfo, vss));
        I(sfo, out) <+ cout * ddt(V(sfo, out));
        I(out, vss) <+ cdin * ddt(V(out, vss));

        // DETECTOR: emitter follower onto the hold capacitor against its sink
        I(det, vss) <+ ch * ddt(V(det, vss)) - isk * (limexp((kc * V(out, vss) - V(det, vss)) / nvd) - 1);
        V(rep, vss) <+ vthr + voff;
    end
endmodule
