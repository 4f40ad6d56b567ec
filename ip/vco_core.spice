* vco_core: the drawn, extracted cell of rufwakevco (pair, tail, varactor, bank).
* Ports as in the architecture's block table, in its order.
* Until the core is drawn, it carries its routing as a wire-load estimate: the architecture
* budgets at most 40 fF differential for the core's routing, drawn here at that budget.
.subckt vco_core TP TN VTUNE B2 B1 B0 IBIAS EN BOOST NBIAS VDD VSS
XPAIR TP TN TAIL VSS vco_pair
XTAIL IBIAS EN BOOST TAIL NBIAS VDD VSS vco_tail
XVAR TP TN VTUNE VSS vco_var
XBANK TP TN B2 B1 B0 VDD VSS vco_bank
* wire-load estimate, removed once the extracted layout is simulated: 80 fF per side to VSS
* is 40 fF differential, the architecture's routing budget
CWTP TP VSS 80f ; TP routing: 80 fF per side to VSS is 40 fF differential, the routing budget
CWTN TN VSS 80f ; TN routing: as CWTP
.ends vco_core
