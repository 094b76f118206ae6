* vanlume_wires: estimated wire capacitance inside the core, to vss, until the core is drawn.
* Ports: the core's. Each value is an estimate of the net's wiring (about 0.1 fF/um of
* Metal3-Metal5 over the substrate, times the length that a compact floor plan gives the net).
.subckt vanlume_wires rfin n_in g1 d1 s2 x g2 d2 y g3 d3 rfout vdd vss
Crfin rfin vss 8f
Cnin  n_in vss 8f
Cg1   g1 vss 15f
Cd1   d1 vss 15f
Cs2   s2 vss 10f
Cx    x vss 8f
Cg2   g2 vss 15f
Cd2   d2 vss 20f
Cy    y vss 8f
Cg3   g3 vss 15f
Cd3   d3 vss 25f
Crfo  rfout vss 10f
.ends vanlume_wires
