"""rufwakevco inductor sizer: modified Wheeler L, pi-model Q, MADS + SLSQP search.

Modules: model (the equations), problem (a coil's evaluation and the
constraints), case (case files and input checks), kit (the kit's inductor
rules), mads (mesh-adaptive direct search), search (the multi-level search and
enumeration), netlist (ip/vco_coil.spice), cli (command line), bench
(`make sizer-bench`).
"""
