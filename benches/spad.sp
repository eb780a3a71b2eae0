* Haitz equivalent circuit of the off-cell SPAD

.subckt spad cath arr on params: vbrk=1.5 cj=250f rd=200 ilatch=100u

* hold the anode below breakdown
* Move the anode with V_BD(T) so that breakdown stays at cath = vbrk at every temperature.
* V_BD(T) follows "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), section 2.4.2.
banode anode 0 V = {vbrk} - (10.4 + 6.9m * (temper - 25))
cjunction cath anode {cj}

* switch the avalanche through rd and V_BD
* The branch is the Haitz model of the same thesis, section 2.3.3.
bbreakdown knee anode V = 10.4 + 6.9m * (temper - 25)
bavalanche cath knee I = v(close) * v(cath, knee) / {rd}

* set on an arrival above breakdown
* Test for breakdown 1 mV high so that an arrival right at breakdown is lost.
bset 0 state I = 2m * (1 - v(state))
+ * 0.5 * (1 + tanh((v(arr) - 0.5) / 50m))
+ * 0.5 * (1 + tanh((v(cath, knee) - 1m) / 0.25m))

* reset below the latching current
* I_LATCH follows Cova et al., "Avalanche photodiodes and quenching circuits for single-photon
* detection", Applied Optics, 1996. Set is four times stronger, so an arrival wins a tie.
breset state 0 I = 0.5m * v(state)
+ * 0.5 * (1 + tanh(({ilatch} - v(cath, knee) / {rd}) / (0.05 * {ilatch})))

* keep the state at 0 or 1 between events
* Use a keeper rather than a leak resistor, because the tails of the set term would charge
* the state through a leak at the operating point and close the switch before any arrival.
cstate state 0 50f
bkeep 0 state I = 0.1m * (v(close) - v(state))

* close the switch at half state
bclose close 0 V = 0.5 * (1 + tanh((v(state) - 0.5) / 50m))
eon on 0 close 0 1
.ends
