Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and its fix. Every figure here is from the schematic, in the run or bench that its entry names.

Macro transient far slower than the plan's estimate
---------------------------------------------------

The first trim read (15 ns of transient at tt_1v80_25) took 69 s of analysis, about 4.6 CPU-seconds a nanosecond against the plan's 0.64. ngspice had chosen its Sparse 1.3 solver for the 3,700-device netlist. The macro benches now set ``.options klu``, which cut the same run to 41 s. A plain run of the same deck outside signoff, with no compatibility mode set, spent 388 s reading the netlist before the transient, so any own deck of the macro needs ``set ngbehavior=hsa`` in its .spiceinit, as signoff's runs have.

Cell states lost to the save list
---------------------------------

The first macro deck saved only the bench's waveforms, so every ``meas`` of a cell node at the window's opening failed with "no such vector". The bench caught it (a missing measure is an error), and the cell nodes are now saved as well. Saving the 512 storage nodes costs little, because a 15 ns run has only about 360 time points.

Sense latch that would not resolve at sf, -40 C
-----------------------------------------------

With latch loads of W = 2 um and L = 0.5 um, every one of 100 sense_offset samples at sf_1v62_m40 failed to resolve in 4.5 ns, and 3 of 10 still failed in 12 ns. At 1.62 V and -40 C both latch devices sit below threshold at the trip point (0.12 uA through the latch inverter in a DC run), so the latch hangs near 0.57 V. Three sizings were tried at sf_1v62_m40 on the same seeds: all four latch devices at 6.5/0.15 (100 of 100 resolved, 6.87 mV sigma), the input pair alone at 6.5/0.15 (5.30 mV, but only 0.28 uA at the trip point), and the loads alone at 6.5/0.15 (100 of 100 resolved, 5.47 mV, 4.2 uA). The loads alone were kept. They have the same area as before, and a 0.5 mV input now resolves to Q in 1.05 ns at ss_1v62_85 against 2.20 ns.

Replica wordline falling ahead of the selected row
--------------------------------------------------

In a decoder run with the full array at tt_1v80_25, RWL fell 19 ps before the selected wordline at 50%, so precharge could turn on while a cell was still open. The replica row's predecode line drove two NOR inputs against four on a real line, so its row switched earlier. Two dummy NOR-input loads now sit on the replica predecode line, and the RWL driver's pull-down is 1.26 um against 1.89 um on a row. RWL now falls 49 ps after the slowest wordline at ss_1v62_85 and 26 ps after it at ff_1v98_m40.

Replica detector late and trim codes uneven
-------------------------------------------

At ss_1v62_85 the first replica took 0.958 ns from RWL to TAP at code 0 and 0.953 ns at code 1, with steps alternating between 0.07 and 0.16 ns. The detector had a weak pull-up, so it tripped low and fired only once RBL was near 0 V, and it also drove the three-level pass-gate tree whenever TRIM0 was low. Swapping the detector's strengths alone gave 0.713 ns at code 0. With the tree replaced by one level of pass gates under a static decode of TRIM, code 0 takes 0.501 ns and each code adds about 0.11 ns at ss. This is still 50 ps over the 0.45 ns line of the access budget, and the access time is met with margin.

Column select settling as the wordline opened
---------------------------------------------

SEL came from the A[0] register through a buf_4, and SEL_N through one more inverter. At tt_1v80_25 the last of RA, SEL and WD settled only 2 ps before WLEN reached 10%, and at ff_1v98_m40 11 ps after it. SEL and SEL_N now come straight from their own dfxtp_4 registers, with A[0] inverted ahead of the SEL_N register, which gives 85 ps at tt and 68 ps at ff (macro runs on the schematic with a 50 ps time step).

Checkerboard over its time limit at ff_1v98_m40
-----------------------------------------------

In the first whole sign-off run, checkerboard at ff_1v98_m40 had not finished after 25 minutes, while the same bench took 12 to 13 minutes at tt, ss and fs. Two causes were found on the trim read at ff_1v98_m40. The operating point with the .ic states took about 140 s of gmin stepping at -40 C against about 20 s at tt, and it is paid twice in every macro bench (trim read and main run). Trapezoidal integration also rang on the fast kit-cell edges. The macro benches now start the transient from the .ic states without an operating point (``uic``), since RST_N holds the logic for the first 7 ns while the rest settles, and they integrate with gear. The trim read at ff_1v98_m40 fell from 238 s to 35 s, with the same split within 0.5 mV and every cell in its stored state.

Runs killed for memory
----------------------

A macro run holds about 2.9 GB. Two readwrite runs and two checkerboard_inverse runs of the first sign-off run were killed (ngspice exit -9) while extra trial runs shared the machine with its six macro runs. The sign-off runs six jobs at a time, which needs about 18 GB, and nothing else heavy may run beside it.

Waveform time axis repeating a point
------------------------------------

readwrite at ff_1v98_m40 stopped with "waves.txt has a time axis that does not increase". The waveform table was written with seven significant digits, and two time steps near an edge at 127.6 ns were 32 fs apart, so they printed as the same time. The macro benches now write 12 digits. The table reader still rejects a repeated time, because a garbled table must fail.
