Design review
=============

The plan was reviewed before design work, against the specification, the plan, the locked rows and the tool notes alone. Each finding was worked as a concrete failing case, and the plan was changed as the fix column says. A second reading of the plan added S1 to S5, and a reading of the first circuit, netlist by netlist with short runs of single benches, added C1 to C8. Readings of the signed-off macro, of the sleep mode and of the third stage's plan added D1 to D5, E1 to E5, F1 to F7 and G1 to G11, each listed here once the work it concerns is built, and a reading of the supply bench added H1. The last column names the bench, row or test that covers each case, or the work that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ff_1v98_m40 the isolation conducts while SAE falls and the amplifier's low node is pulled up before the output latch closes, so Q flips 1 to 2 ns after the access.
     - serious
     - Q comes from a NAND set-reset latch on the two amplifier nodes, set or reset only while SAE is high. The isolation stays closed while SAE or WREN is high.
     - readwrite, checkerboard and checkerboard_inverse at every corner check Q at 5 ns after the edge and again 0.2 ns before the next edge.
   * - R2
     - Pins A[4:1] reach the decoder unregistered, so an address that changes 0.3 ns after the edge opens the next row or two rows.
     - serious
     - The decoder and the column mux take the registered address (RA, SEL).
     - readwrite changes every input 0.5 ns after each edge, at every corner.
   * - R3
     - A symmetric cell sits at its trip point after the operating point, so a read gives no split and 240 cells draw crowbar current.
     - serious
     - Every macro bench holds RST_N low from time zero and sets each cell, dummy cell, bitline and output latch by .ic. Idle and leakage currents come from transients.
     - Every macro bench stops with an error if a cell node lies between 20% and 80% of VDD when its window opens (7 ns), and again at its end. leakage averages a 200 ns transient.
   * - R4
     - Every checkerboard word is 0x00 or 0xFF, so an alias of A[2] or a short between neighbouring data bits passes.
     - serious
     - readwrite writes and reads words 0, 1, 2, 4, 8, 16 and 31 with 0x55, 0xAA, 0x33, 0xCC, 0x0F, 0xF0 and 0x96.
     - readwrite, and its final check of all 256 cells against the expected contents.
   * - R5
     - The drawn array holds the replica column, so LVS against a 16 x 16 schematic finds 128 extra devices.
     - serious
     - The array subcircuit contains the replica column (RBL) and the dummy row (RWL).
     - The array's LVS in signoff/icemargin_array.toml, which matches the drawn array, with its replica column and dummy row, to its schematic (2,304 devices), and the planted layout fault that it catches.
   * - R6
     - Ten checkerboard runs and eight-code trim sweeps cannot finish in the CI aim, and saving every node needs 52 GB.
     - serious
     - The trim search starts at code 0 and stops at the first code that meets, one read a code from .ic states. Benches save only the nodes their figures need.
     - The measured cost of each macro bench is in the datasheet.
   * - R7
     - The bitlines swing fully, so the split passes 90 mV within 60 ps and the trim returns code 0 everywhere.
     - serious
     - Full swing is budgeted. No planted fault is aimed at taps 1 to 7.
     - trim at every corner prints the code and the split.
   * - R8
     - Where the access devices are slow and the pull-ups fast and cold (fs_1v62_m40), a write pulse set by the read trim may end before the cell flips.
     - serious
     - A write ends on LAST, the last tap of the chain, whatever TRIM says.
     - checkerboard, checkerboard_inverse and readwrite at fs_1v62_m40, which start every written cell at the complement of its first write.
   * - R9
     - RWL, lightly loaded, falls ahead of the selected row, so precharge fights open cells.
     - minor
     - RWL drives a dummy row with the gates and wire of a real row.
     - The macro benches print wl_off_to_pch_ns, from the last wordline or RWL to stop conducting to the precharge starting to conduct, smallest over the accesses, and stop below its floor (C1).
   * - R10
     - The control path was under-counted in the access budget.
     - minor
     - PCH_N and WLEN launch from the access register, and their order is measured.
     - The macro benches print pch_off_to_wl_ns and stop below its floor (C1). checkerboard at ss_1v62_85 prints access_ns.
   * - R11
     - Signed figures meet one-sided limits by their sign.
     - minor
     - The split is signed in the direction of the data read, so a wrong split is negative. Currents are printed as positive numbers.
     - tests/test_waveform.py, with both signs of split and current.
   * - R12
     - Standby leakage with minimum pull-ups was estimated near 400 nA against 100 nA.
     - minor
     - None needed. The schematic leakage at ff, 1.98 V and 85 C is far below the estimate.
     - leakage at ff_1v98_m40, 85 C (stretch row).
   * - R13
     - RST_N released just before an edge can leave the access register metastable.
     - minor
     - Release passes through a two-flop synchroniser, and assertion stays asynchronous.
     - logic_bench releases RST_N 1 ps after, 1 ps before and exactly at a rising edge of CLK, and checks the accesses that follow.
   * - R14
     - A one-finger cell still reads and writes without mismatch, so the finger fault moves no binding row.
     - serious
     - The finger fault is aimed at an own test that holds the two-finger cell's read SNM above the one-finger sizing's at nominal devices.
     - tests/test_cell_study.py holds that inequality on each lobe, and fault_finger, which leaves one finger off, makes it fail.
   * - S1
     - A reset during a read of word 31 clears the address register while WLEN is still high, so row 0 opens on row 15's bitlines and is overwritten. In a write, clearing A[0] moves the drivers to the neighbouring word.
     - serious
     - Only the access register and the reset synchroniser are reset. The address, data and WE registers hold until the next edge.
     - readwrite asserts RST_N from 1 ns to 3 ns into a read of word 31 and into a write of word 2, then checks every cell of the array at its end.
   * - S2
     - Cells that start at the pattern to be written hide a driver that cannot write one polarity.
     - serious
     - checkerboard, checkerboard_inverse and readwrite start every written cell at the complement of the first data written to it.
     - Those three benches at every corner.
   * - S3
     - After a read, a write of the complement pulls a data line low while the isolation reopens, and Q takes the written data.
     - serious
     - The output latch can be set or reset only while SAE is high, and SAE stays low in a write.
     - readwrite reads word 1 (0xAA) and then writes 0x55 to it, checking Q at 5 ns and just before the next edge.
   * - S4
     - WREN or WLEN can rise ahead of SEL and RA from the same edge, so a write driver discharges the previous column or the previous row pulses.
     - serious
     - WLEN passes through three kit delay cells after the access register (two in the first plan, see C5), and WREN is gated from WLEN. The flow keeps those cells, the sequencing gates and the select register as they were synthesised, and places no port buffers on RA or WD.
     - The macro benches print settle_to_wlen_ns and settle_to_wren_ns, from the last of RA, SEL, SEL_N and WD to settle to WLEN or WREN starting to conduct, and stop below their floors (C1), on the routed control netlist with its extracted wire loads at every corner.
   * - S5
     - An access presented on the first edges after reset release is dropped with no sign.
     - minor
     - The port table states that the first two rising edges after release are ignored.
     - readwrite offers a write on both ignored edges and checks that the word keeps its data. logic_bench checks that the first two edges after release are ignored and that the third performs an access.
   * - C1
     - The sequencing separations could not fail. The settle time looked for RA, SEL and WD crossings only up to the enable's rise, so a signal that settled after WLEN or WREN was left out (RA at 1.0 ns, WLEN at 2.0 ns and SEL at 2.5 ns gave +1.0 ns where the truth is -0.5 ns). Nothing bounded any separation, and the precharge separations were taken at 50% of VDD, 43 to 60 ps kinder than at the devices' thresholds at ff_1v98_m40.
     - serious
     - Each separation is signed and taken over the whole access window, from its edge to the next, where the devices start to conduct: a wordline or enable above 0.40 V, the precharge below VDD less 0.30 V, and a launched signal from the last time it enters the band of its final level. Both levels lie below the thresholds of the 0.42/0.15 devices at every corner. Each separation has a floor of 50 ps, and a macro bench that measures one below its floor stops with an error naming the separation, the access and the value.
     - tests/test_waveform.py (a signal that settles after WLEN gives -0.5 ns, precharge that overlaps an open wordline at either end, thresholds against 50% on 1 ns edges, a missing signal) and tests/test_macro_bench.py (the smallest access in both orders, a bench stopped by a floor). readwrite at ff_1v98_m40 and fs_1v62_m40 prints every separation with its floor.
   * - C2
     - The skewed corners were named the wrong way round. In this kit sf has faster NMOS and slower PMOS than tt, so the weakest read (slow pull-up, hot) and the weakest write (slow access devices, cold) were never run. cell_snm at sf, 1.62 V and 85 C gives a read SNM mean minus 4 sigma of 142.2 mV, against the 184.8 mV that had been quoted as the worst.
     - serious
     - The locked corners are sf_1v62_85 for the weakest read and fs_1v62_m40 for the weakest write. sf at -40 C, fs at 85 C and ss at -40 C are crossings, run outside CI one bench at a time.
     - Every row at sf_1v62_85 and fs_1v62_m40, with cell_snm, cell_write and sense_offset at 100 samples on both.
   * - C3
     - CI did not fit a two-core machine. The sign-off took about 260 CPU-minutes, and readwrite at tt spent most of its time points on a 0.2 ns maximum step while nothing moved.
     - serious
     - The sign-off's total CPU time is held under 200 CPU-minutes, measured as a sum over its runs, with no row, corner, sample, cycle or check dropped and every figure compared before and after.
     - The datasheet's cost table. The CI run on the synthesised control netlist took 174.1 CPU-minutes, summed by .ci/run over every run. With the routed control netlist it took 259.0, and 201.3 once the macro benches' tolerances were loosened. With sleep, the leaner read and the shielded array it took 293.7 CPU-minutes and 56.1 minutes of wall time on 8 cores (CI run at 5414bd4): the hold bench added 27.7, the sleep benches 8.9, readwrite from sleep about 14 and the checkerboards about 40. The budget is missed by 93.7 CPU-minutes, so a 2-core machine would need about 147 minutes, and C3 stays open. The same benches took 371.4 CPU-minutes and 71.0 minutes of wall time in the CI run at 4303907 on another machine of the same kind (a checkerboard at tt_1v80_25 took 20.1 minutes against 15.5), where a 2-core machine would need about 212 minutes (the CPU sum over two, plus the longest run of 26.5 minutes): not met. No lever of the solver cut the iterations without widening the band (G4). With the control logic's clock tree and hold cells gone, the CI run at 10973f5 took 261.0 CPU-minutes and 49.9 minutes of wall time, with the longest run 16.8 minutes, so a 2-core machine would need about 147 minutes: still not met.
   * - C4
     - The leakage figure left out a path. It was the array supply alone (13.48 nA at ff, 1.98 V and 85 C), while the precharged bitlines leak another 4.77 nA through 272 access devices into the stored zeros.
     - minor
     - leakage prints the array's whole standby current as idd_na, the array supply and the bitline leakage fed through the precharge devices, with both parts beside it.
     - leakage at ff_1v98_m40, 85 C (the stretch row standby_leakage).
   * - C5
     - SEL and SEL_N came from two registers, one behind an inverter on A[0], so an A[0] that changed within that inverter's delay of the edge left them equal for a cycle. Both columns of every pair then sat on the data line, and a write also wrote the unaddressed word.
     - minor
     - SEL and SEL_N come from the two outputs of one dfxbp_2, each through an inv_4. WLEN waits behind a third delay cell, because with two the rise of SEL settled 26 ps after WLEN started to conduct at ff_1v98_m40.
     - settle_to_wlen_ns and settle_to_wren_ns in every macro bench at every corner, against their floors.
   * - C6
     - The replica bit tied its storage node to VSS, which shorted its pull-down pair, so RBL fell through an access device whose source sat at 0 V, faster than any bitline, and the drawn replica would have differed from the drawn cell.
     - minor
     - Each replica bit is a real cell whose state is set by tying its other node high, so RBL falls through the same devices as a bitline.
     - The array's LVS, which matches every drawn replica bit to the cell's devices.
   * - C7
     - RA, WD, SEL and SEL_N have no reset, on purpose (S1), so after RST_N falls they stay unknown until a clock edge, and a reset test that fails on any unknown output would fail.
     - minor
     - The port table states when each output is known after reset: WLEN and WREN at once, PCH_N and SAE once RWL and TAP have fallen, RA, WD, SEL and SEL_N from the first rising edge of CLK, and Q from the first read.
     - logic_reset, the Icarus reset test of the gate-level netlist with the kit's cell models around the real-number model, which counts every output that is unknown at a time the port table says it is known.
   * - C8
     - The fault that types the sense amplifier's latch pair at minimum size is caught by sense_offset_sigma, a short bench that needs no model, yet it was listed as waiting for the model.
     - minor
     - It is planted with the circuit's faults as fault_sense_latch, aimed at sense_offset_sigma.
     - The faults check of the sign-off, which plants it in a copy and reruns sense_offset_sigma at every corner.
   * - D1
     - The replica timing had no authority. Over the reads of the CI checkerboards the worst bit's split passed 90 mV at most 0.273 ns after the selected wordline's 50% point at ss_1v62_85, while SAE came at least 1.042 ns after it, and the wordline closed only through the access register's clear, so every column swung nearly fully.
     - serious
     - SAE is made from TAP and READ by a driver beside the sense amplifiers, a read's TAP closes the wordlines at once through the WLEN gate, and more replica bits on RWL with a shorter tap 0 cut the replica path. The trim stays as the guard for a replica that fires early.
     - Every macro bench prints wl_to_sae_ns, the worst wordline-to-SAE time over its reads, and the split at the code picked. The project's rows wordline_to_sae (at most 0.58 ns), access_time_lean (at most 3.3 ns) at ss_1v62_85 and supply_current_lean (at most 120 uA) at tt_1v80_25, with every locked row.
   * - D2
     - Mirrored columns put two bitlines 0.56 um apart at every column edge, and each such pair shared 46% of a bitline's wire capacitance, so a half-selected column and RBL swinging fully pulled the selected high side down by a data-dependent amount.
     - serious
     - A met2 VSS shield runs at all seventeen column edges, BL15 beside RBL included, at the same 2.84 um pitch, with the bitline vias 0.06 um inward.
     - The array configuration's row bitline_coupling (at most 10%), read by layout/bitline_coupling.py from the extracted array, which ``make layout`` also runs.
   * - D3
     - The corners' passives never reached the macro: the locked high and low passives switch only the kit's resistor and capacitor devices, and every extracted and estimated wire capacitance was plain and nominal at every corner.
     - minor
     - The macro benches scale every capacitor of the extracted array, the schematic blocks, the routed control netlist and the macro's own wires by one factor, 1.09 at high passives (ss_1v62_85) and 0.89 at low (ff_1v98_m40), the spread of a dense met2 line over substrate in the kit's extraction rules.
     - tests/test_macro_bench.py (every capacitor form scaled and nothing else, the corners' settings read from the locked limits, an unknown corner refused), and each macro bench's log line naming the count and the factor.
   * - D4
     - The precharge comment sized its pull-up for about 15 fF, six times below its real load.
     - minor
     - The comment states the real load, about 91.5 fF of bitline, data line and sense node, restored from 0 to 1.54 V within 0.70 ns at ss_1v62_85.
     - The precharge netlist.
   * - D5
     - The whole macro, awake and idle, drew 240 times the array's current, almost all of it the off current of minimum-length pfet_01v8 in the decoder, the sense amplifiers and the replica timing.
     - serious
     - Every PMOS of the periphery that is off with the supply across it while idle is a pfet_01v8_hvt, resized where the speed needs it, and a footer lets the array's sources rise to a retention bias in sleep.
     - The project's rows idle_current (at most 300 nA) and sleep_current (at most 30 nA) at ff_1v98_m40 and 85 C, sleep_array_current (at most 5 nA), and the benches sleep_idle and sleep_macro, which print every block's own supply at ff_1v98_m40, 85 C and at tt_1v80_25.
   * - E1
     - VSSA carries about 1 pF charged only by the cells' leakage, so a sleep bench that starts awake ends before VSSA has moved, checks cells still in awake hold, and reads charging current as leakage.
     - serious
     - icemargin/sleep_solve.py solves the array, its bitline paths and the footer in sleep at the bench's corner and gives VSSA's capacitance. Every sleep bench and readwrite start from that solution by .ic, and each fails if C dV/dt on VSSA exceeds 0.5 nA when its window opens.
     - sleep_array, sleep_idle, sleep_macro and readwrite at every corner they run, each of which prints its charging current.
   * - E2
     - The CPU budget was already spent, and sleep benches, a hold bench and extracted blocks would add to it.
     - serious
     - readwrite carries retention and wake: it starts asleep from the solved bias with the clock stopped for 1 us, checks every cell before the waking edge, and reads two words that the sleep held first. The sleep currents come from the solve decks. The cost table in the datasheet is kept.
     - readwrite's sleep_errors at every corner (the project's row sleep_retention), and the datasheet's cost table with C3.
   * - E3
     - TAP fires in every access, so an SAE beside the amplifiers taken from TAP alone fires in writes, and one gated with WREN pulses at the end of every write.
     - serious
     - SAE is TAP and READ, where READ is the control logic's registered read flag, which holds SAE low through a write.
     - readwrite reads word 1 and then writes 0x55 to it, checking Q at access time and before the next edge, at every corner.
   * - E4
     - The access target did not add up, because the wordline's fall on TAP comes after SAE, so only the wordline-to-SAE cut shortens the access.
     - minor
     - The target is SAE within 0.58 ns of the selected wordline's 50% point at ss_1v62_85, a cut of at least 0.46 ns, from more replica bits on RWL and a shorter tap 0.
     - The project's row wordline_to_sae at ss_1v62_85, and wl_to_sae_ns printed by every macro bench at every corner.
   * - E5
     - The shield list missed the BL(2i+1) and BL(2i+2) pairs, and the dummy row's pins filled both bitline tracks above the array, leaving no room there for the precharge.
     - minor
     - A shield runs at every column edge, and the precharge will sit between the array and the mux when the periphery is drawn.
     - bitline_coupling in the array configuration, which reads every bitline against every other column's bitline and RBL.
   * - F1
     - The sign-off failed on a busy machine. Each macro bench had a 25-minute time-out, and the checkerboards took 15.3 to 21.0 minutes on a quiet 8-core machine. A clean clone's sign-off that shared the machine with two more macro runs took about 24 minutes a checkerboard, and five of the ten were cut off at 25 minutes: SIGNOFF FAIL, 81.5 minutes of wall time, 315.8 CPU-minutes.
     - serious
     - Every time-out is at least twice its bench's longest run on a loaded machine, and the figure stands beside each ``minutes`` key (60 minutes for the checkerboards, 40 for readwrite and the model). Each macro deck ends with ``rusage all``, each bench log prints ngspice's account of every run, and each bench prints its own ``cpu_s`` and ``wall_s``. A checkerboard's analysis took about the same time alone and with five others beside it, so ``.ci/run`` keeps one run a core, as many as the memory holds.
     - The loaded CI run at a2fa358, with one more macro run beside the sign-off the whole time: SIGNOFF OPEN with only the pending row open, the longest run 26.7 minutes (checkerboard at ff_1v98_m40), and the extra runs 26.1 and 26.9 minutes. The CI run at 4303907 without it: the longest run 26.5 minutes. The datasheet's cost table.
   * - F3
     - The solver's error was not stated. With the macro decks' settings (gear, trtol 10, bypass, vntol 0.1 mV, abstol 10 pA, a 2 ns step cap), the trim read at ss_1v62_85 put CLK to the wordline at 2.292 ns against 2.179 ns with reltol 1e-4, default truncation, no bypass and a 10 ps step cap, the split at 431.4 against 425.3 mV, and CLK to the last Q at 3.196 against 3.066 ns (+4.2%), and the model was fitted to the looser runs.
     - minor
     - ``make band CORNER=...`` runs the trim read with both settings and prints each timing figure, the split and the read's three sequence separations from both runs with their differences (icemargin/band.py). The datasheet's Solver error section gives the band at ss_1v62_85 and ff_1v98_m40, and every timing table quotes it beside its figures.
     - tests/test_band.py (known crossings and separations, unequal differences in both signs, a separation below its floor, a missing signal, a garbled or missing run, settings that are not the named ones). ``make band`` at ss_1v62_85 (CLK to Q +0.130 ns, split +6.1 mV) and ff_1v98_m40 (+0.032 ns, +21.3 mV).
   * - F4
     - The awake standby figure carried the solver's junction floor. leakage printed 18.7 nA for the awake array at ff_1v98_m40 and 85 C with ngspice's default gmin, while sleep_idle printed 11.58 nA for the same array with gmin = 1e-15, and the datasheet set sleep's 3.48 nA against the 18.7.
     - minor
     - The leakage bench uses the sleep decks' floors (gmin = 1e-15, abstol = 1e-14), and the datasheet compares sleep and awake on the same footing.
     - leakage at ff_1v98_m40 and 85 C (the stretch row standby_leakage): 15.33 nA, 11.58 nA of array supply, as sleep_idle's array, and 3.75 nA of bitline leakage.
   * - G4
     - The cost levers could not reach 200 CPU-minutes. One process a bench saves about 3 minutes in all, memory and time-outs cut no CPU, and the rest needs about half the Newton iterations, while the loosenings tried so far moved pch_off_to_wl by 36 to 71 ps.
     - serious
     - Each lever was measured on one checkerboard's account at tt_1v80_25 first, and kept only where it did not widen the band. None was kept (design notes, "Newton iterations follow the step, not the tolerances"), and C3 stays open with the measured account and no claim of a 2-core fit.
     - The checkerboard's account at tt_1v80_25 in the datasheet (12,449 points, 2,823 rejected, 63,640 iterations), and the lever table in the design notes: trapezoidal integration saved 19% of the analysis but put CLK to Q 186 ps above the tight run against 41 ps. The wrapper and its coverage get their lines in the cost table when they are built.
   * - H1
     - Kit cells without junctions or wiring hid the control's charge. With them, toggling pairs drew 195.9 uA against 180.
     - serious
     - Cells extracted from their layouts, no clock tree or hold cells, a shorter WLEN chain.
     - supply_current_toggle, tests/test_kit_cells.py.
