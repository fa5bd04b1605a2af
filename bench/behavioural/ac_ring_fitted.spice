* Ring and divider fitted at one corner, for the loop's settling run

* The model's ring on B-sources. PH counts the ring's half periods from the moment MUX takes REFBD's
* edge, one volt each, at the band's tuning curve for the stages' bias, which trails VCTRL through
* the branch's mirror gate. LINE's compared rise comes 2N half periods on, less LINE's own lead on
* MUX, and ARMF marks the arming fall of LINE one half period before it. LINE stays high through
* the injection until the injected edge has gone once round the stages, as on the ring, and its
* other edges are left out because SEL keeps them from FB.
*
* CLR is a pulse that ends where MUX takes each REFBD edge. Its times come from the testbench's
* reference source, so that they are breakpoints: a clear timed from REFBD itself was stepped over
* and left PH partly charged. Every REFBD rise is injected, so the ring is taken to wait at the
* mux, and the testbench checks that from ARMF and REFB.
.subckt ac_ring_fitted CLR VCTRL LINE ARMF VDD VSS
+ n=8 lag=1n linemux=110p flock=800meg ramp=40e-12
+ v0=0.55 v1=0.65 v2=0.75 v3=0.85 v4=0.95 v5=1.05 v6=1.15 v7=1.25
+ f0=500meg f1=550meg f2=600meg f3=650meg f4=700meg f5=750meg f6=800meg f7=850meg

* stage bias
evst vin VSS VCTRL VSS 1
rlag vin vst 1k
clag vst VSS {lag / 1000}

* half periods since the injection
bph VSS ph i = 2p * pwl(V(vst), v0, f0, v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6, v7, f7) * (1 - V(CLR)) - V(CLR) * V(ph)
cph ph VSS 1p

* compared LINE rise, its fall after the injection and the arming fall, as ramps of one edge time
bline lineraw VSS v = V(VDD) * (min(max((V(ph) - (2 * n - 2 * flock * linemux)) / (2 * flock * ramp) + 0.5, 0), 1)
+ + min(max(0.5 - (V(ph) - (1 - 2 * flock * linemux)) / (2 * flock * ramp), 0), 1))
rline lineraw LINE 1k
cline LINE VSS 10f
barm armraw VSS v = V(VDD) * min(max((V(ph) - (2 * n - 1 - 2 * flock * linemux)) / (2 * flock * ramp) + 0.5, 0), 1)
rarm armraw ARMF 1k
carm ARMF VSS 10f
.ends
