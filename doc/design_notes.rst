Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and its fix.

Macro transient far slower than the plan's estimate
---------------------------------------------------

The first trim read (15 ns of transient at tt_1v80_25) took 69 s of analysis, about 4.6 CPU-seconds a nanosecond against the plan's 0.64. ngspice had chosen its Sparse 1.3 solver for the 3,700-device netlist. The macro benches now set ``.options klu``, which cut the same run to 41 s. A plain run of the same deck outside signoff, with no compatibility mode set, spent 388 s reading the netlist before the transient, so any own deck of the macro needs ``set ngbehavior=hsa`` in its .spiceinit, as signoff's runs have.

Cell states lost to the save list
---------------------------------

The first macro deck saved only the bench's waveforms, so every ``meas`` of a cell node at the window's opening failed with "no such vector". The bench caught it (a missing measure is an error), and the cell nodes are now saved as well. Saving the 512 storage nodes costs little, because a 15 ns run has only about 360 time points.
