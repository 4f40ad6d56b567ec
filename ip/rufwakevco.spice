* rufwakevco: the macro. vco_core (drawn) + vco_coil (sizer's pi-model, outside the drawn
* core) + vco_oneshot + vco_buf. Ports as in the architecture's block table, in its order.
* VTUNE 0 to 1.08 V; IBIAS 50 uA sunk from the receiver's bias generator, settled before EN rises.
.subckt rufwakevco VDD VSS EN B2 B1 B0 VTUNE IBIAS OUTP OUTN
XCORE TP TN VTUNE B2 B1 B0 IBIAS EN BOOST NBIAS VDD VSS vco_core
* centre tap on VDD: the tank's common mode is the supply; substrate terminal on VSS
XCOIL TP TN VDD VSS vco_coil
XOS EN BOOST VDD VSS vco_oneshot
XBUF TP TN OUTP OUTN NBIAS EN VDD VSS vco_buf
.ends rufwakevco
