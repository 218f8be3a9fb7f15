# Gate netlist net named 0

After `rename -enumerate` Yosys names internal nets `_0_`, `_1_` and so on. The first version of flow/gates_to_spice.py stripped the underscores, which made the reset net of every flop the SPICE ground node 0. The generator now keeps the underscores and prefixes any name that does not start with a letter with `n`, so the net is `n_0_`. It was caught by reading build/logic/vco_wake_gates.spice before any simulation.

The figures here come from plain-ngspice development runs of the block benches on the schematic netlists, not from a signoff run.
