icemargin datasheet
===================

icemargin is a 256-bit single-port synchronous 6T SRAM macro on SKY130 (sky130A), made as the retention register file of a microcontroller. It holds 32 words of 8 bits in 16 rows and 16 columns behind a 2:1 column mux, and it runs one read or one write a cycle at up to 50 MHz. Each storage node of the cell is pulled down by two separate nfet_01v8 fingers, the planar form of the two-fin driver of FinFET 6T cells, so the cell ratio is 2 and the read static noise margin is wide. The blocks are hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 under ordinary logic rules. The control logic is SystemVerilog, synthesised onto sky130_fd_sc_hd.

The array, with its replica column and dummy row, is drawn and extracted (capacitance only). Every macro bench simulates that extracted array with the routed control netlist, which carries each net's extracted capacitance and whose kit cells are extracted from their drawn layouts with their junctions and their own wiring, and with the rest of the periphery as schematics with estimated wire loads. The cell margins and the sense offset come from block benches on the schematic. Each figure below names its source and its run:

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
   * - the CI run
     - ``.ci/run`` in a clean clone at commit 10973f5 on 2026-12-27 with an empty HOME: ``signoff run`` on both configurations, six benches at once on an 8-core machine with 23 GB available. The sign-off took 261.0 CPU-minutes and 49.9 minutes of wall time
   * - the band runs
     - ``make band`` at ss_1v62_85 and at ff_1v98_m40 on commit d5c68f0, whose circuits are those of the CI run
   * - the supply split run
     - a copy of the supply bench's deck at tt_1v80_25 on the tree of commit f4b545c, whose circuits are those of the CI run, with each block and each control cell fed through its own 0 V source, run once outside CI
   * - the crossing runs
     - ``signoff sim`` of one bench at one corner with ``--at``: the block benches with 100 samples on the decks and block netlists of the CI run at d2257c2, before the sleep mode and the leaner read, and readwrite on the tree of the CI run at 2bb1b95; the sleep benches and readwrite from sleep on the tree of the CI run at 5414bd4
   * - the read path's block bench
     - a deck of the read path alone (schematic array with estimated wires, decoder, eight columns and amplifiers) at ss_1v62_85 and tt_1v80_25, run while the read path was designed, before and after
   * - ``make cell``
     - the cell study, nominal devices on the schematic, no mismatch
   * - ``make gds``
     - the array script, which also draws the bit cell alone with two and with one pull-down finger a side

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - An access starts on the rising edge. CLK drives the clock pins of the control logic's 18 registers directly, with no buffer inside the macro, about 53 fF with its wire (20.8 fF of routed wire and 32.3 fF of pins in the kit's typical Liberty), so the clock's charge is drawn by the driver outside the macro.
   * - RST_N
     - input
     - Active low. Assertion is asynchronous and returns the control logic to idle (wordlines low, precharge on, awake). Release is synchronised to CLK, and the first two rising edges after release are ignored. The array keeps its data, except in a word whose write was cut short.
   * - EN
     - input
     - Access enable, registered at the rising edge. Low means no access.
   * - SLEEP
     - input
     - Retention request, registered at the rising edge. While the registered SLEEP is high no access starts, precharge is off, every wordline is low and the array's source rail rises to its retention bias. CLK may stop after one rising edge with SLEEP high. The first rising edge with SLEEP low wakes the macro, and an access may start on the next edge.
   * - WE
     - input
     - Write enable, registered at the rising edge. 1 writes D, 0 reads.
   * - A[4:0]
     - input
     - Word address, registered at the rising edge. A[4:1] selects the row and A[0] the column of each pair.
   * - D[7:0]
     - input
     - Write data, registered at the rising edge.
   * - Q[7:0]
     - output
     - Read data. It changes only during a read and holds through writes and idle cycles until the next read.
   * - TRIM[2:0]
     - input
     - Replica delay code for reads, static. Code 0 is the shortest delay. A write always ends on the last tap.
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V.

Bit i of every word is stored in columns 2i (A[0] = 0) and 2i+1 (A[0] = 1) of the row that A[4:1] selects, as the value of the cell's left storage node.

After RST_N falls, WLEN and WREN are low and SLEEP_N is high at once, and PCH_N and SAE are low once RWL and TAP have fallen. SLEEP is taken only from the third rising edge after release. The address, data and WE registers are not reset, so an access cut short by reset never moves to another word. They load at every rising edge of CLK, in reset or not, so RA, WD, SEL, SEL_N and READ are unknown after power-up until the first rising edge, and keep their values through a reset. Q is not reset either. It holds the last word read, and after power-up it is unknown until the first read.

A, D, WE, EN and SLEEP may change from 0.5 ns after a rising edge of CLK, and must be stable 10 ns after it, half a cycle ahead of the next edge. The control logic's flow times its registers to these windows at the slow and fast corners (see Control logic).

Operation
---------

An access starts on the rising edge of CLK when EN is high. A, D and WE are registered on the same edge, and SEL and SEL_N come from one register with complementary outputs. The access register sets, PCH_N turns the bitline precharge off, and after two kit delay cells WLEN opens the addressed wordline and the replica wordline RWL together. Eight replica bits on RWL pull the replica bitline down, and its detector fires a delay chain whose tap mux gives TAP at the code on TRIM. In a read, TAP and the registered read flag READ raise SAE in a driver beside the sense amplifiers, the amplifiers resolve the data lines, and the set-reset latch behind each amplifier drives Q. The same TAP closes WLEN through one gate of the control logic, so the wordline falls without waiting for the access register. In a write, the drivers pull the data line of each 0 low while WREN is high, READ holds SAE low, and the access ends on LAST, the end of the chain, whatever TRIM says. TAP or LAST clears the access register, and precharge returns once RWL has fallen.

The diagram shows a read of word 1 (0xAA) and the write of 0x55 to the same word on the next access, traced from readwrite at tt_1v80_25 on the extracted array in the CI run by ``python3 -m icemargin.plots``. Each character is 0.1 ns, the scale gives the time after the clock edge, and a signal is drawn high above VDD/2. WL0 is the row that holds word 1, and DL0 and DLB0 are the data lines of bit 0. The testbench changes every input 0.5 ns after the edge (X).

.. include:: readwrite_timing.txt
   :literal:
   :start-line: 2

Note that the write holds its wordline longer than the read, because it waits for LAST. CLK reaches VDD/2 about 0.4 ns after the source's edge, through the testbench's input buffer, and Q0 falls to the stored 0 about 2.2 ns after that and holds through the write. In the read the wordline falls on TAP, about 0.7 ns after SAE rises.

.. figure:: readwrite.png

   readwrite at tt_1v80_25, extracted array, CI run: the same read and write as traced above. Made by ``python3 -m icemargin.plots``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 85 C
   * - Clock frequency
     -
     - 50 MHz

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
     - Why
   * - tt_1v80_25
     - tt
     - 1.80 V
     - 25 C
     - typical
     - typical
   * - ss_1v62_85
     - ss
     - 1.62 V
     - 85 C
     - high
     - access time, headroom
   * - ff_1v98_m40
     - ff
     - 1.98 V
     - -40 C
     - low
     - races and hold, and leakage at 85 C
   * - sf_1v62_85
     - sf
     - 1.62 V
     - 85 C
     - typical
     - weakest read (slow pull-up, fast access and pull-down, hot)
   * - fs_1v62_m40
     - fs
     - 1.62 V
     - -40 C
     - typical
     - weakest write (slow access devices and write drivers, fast pull-up, cold)

In this kit sf has faster NMOS and slower PMOS than tt, and fs the reverse. The combinations that these corners leave out are run as crossings (see Range crossings).

The passives column sets the kit's resistor and capacitor devices, of which the macro has none, and it also sets the macro's wires. Every macro bench scales every capacitor of the extracted array, of the schematic blocks' estimated wires, of the routed control netlist and of the macro's own wires by 1.09 at high passives and 0.89 at low. These are the spread of a met2 line at minimum spacing over substrate in the kit's OpenRCX extraction rules (maximum and minimum against nominal, 1.088 and 0.893), the widest of the dense met1 and met2 wires that the array uses. Device capacitance follows the process corner by itself.

Results by corner
-----------------

The macro rows, from the CI run on the extracted array. Every macro bench runs the trim search at its own corner first and uses the code it picks. Access time and the wordline-to-SAE time are the worst over both checkerboards. The rows that hold them at ss_1v62_85 take the checkerboard alone, 3.5977 ns and 0.5083 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_1v80_25
     - ss_1v62_85
     - ff_1v98_m40
     - sf_1v62_85
     - fs_1v62_m40
   * - Checkerboard, 32 words at 50 MHz, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Inverse checkerboard, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Write and read sequence (readwrite), bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access time, clock to data (ns)
     - at most 5 at ss_1v62_85 (the project's 3.3 there, open)
     - 2.16
     - 3.60
     - 1.48
     - 2.72
     - 2.80
   * - Solver band of the access time (ns), decks minus tight
     -
     - not run
     - +0.075
     - -0.032
     - not run
     - not run
   * - Bitline split at sense enable, trimmed code (mV)
     - at least 90
     - 566
     - 423
     - 1001
     - 780
     - 429
   * - Solver band of the split (mV), decks minus tight
     -
     - not run
     - -3.0
     - -28.7
     - not run
     - not run
   * - Selected wordline to SAE (ns)
     - at most 0.58 at ss_1v62_85 (the project's)
     - 0.327
     - 0.511
     - 0.248
     - 0.414
     - 0.421
   * - Solver band of the wordline to SAE (ns), decks minus tight
     -
     - not run
     - +0.007
     - -0.002
     - not run
     - not run
   * - Trim code (stretch)
     - no limit
     - 0
     - 0
     - 0
     - 0
     - 0

Four rows hold at one corner only. From the CI run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Result
     - Source
   * - Average supply current, 50 MHz, alternating read and write
     - at most 180 uA (the project's 120 uA, open)
     - tt_1v80_25
     - 170.1 uA
     - extracted array, routed control netlist
   * - Average supply current, 50 MHz, alternating read and write, every bit and every Q toggling (the project's)
     - at most 180 uA
     - tt_1v80_25
     - 172.8 uA
     - extracted array, routed control netlist
   * - Array standby current, with the bitlines' leakage (stretch)
     - at most 100 nA
     - ff_1v98_m40 at 85 C
     - 15.3 nA
     - extracted array
   * - Model access time against the transistors
     - within 10%
     - tt_1v80_25
     - 3.22%
     - model against the extracted array

The supply bench (supply_current) runs at 50 MHz with the testbench's input drivers on their own supply, so the charge of CLK's pins and wire (about 53 fF, 4.8 uA at 1.8 V and 50 MHz by C V f) is drawn outside the macro and is not in its figures. It runs 8 toggling write-read pairs first and then 4 alternating pairs. The toggling pairs start from the checkerboard. Each write stores the inverse checkerboard word into one of words 0 to 7, so it flips every bit of its word, and each read takes a word of 16 to 31 that returns the complement of the word read before, so every Q toggles. The address changes on every edge. Each alternating pair writes 0x5A or 0xA5 to a word and reads it back. The bench prints ``idd_toggle_ua``, the average over the toggling pairs, and ``idd_ua``, the average over the alternating pairs.

The current by block comes from the supply split run, in uA. The bench itself printed 172.63 uA and 170.30 uA on that tree, against 172.76 uA and 170.10 uA in the CI run:

.. list-table::
   :header-rows: 1

   * - Block
     - Toggling pairs
     - Alternating pairs
   * - Control logic
     - 53.7
     - 54.2
   * - Precharge
     - 49.0
     - 47.9
   * - Sense amplifiers
     - 26.8
     - 25.1
   * - Decoder
     - 21.9
     - 22.1
   * - Replica timing
     - 13.8
     - 13.9
   * - SAE driver
     - 5.5
     - 5.5
   * - Array
     - 1.5
     - 0.7
   * - Column mux and write drivers
     - 0.4
     - 0.8
   * - Sum
     - 172.6
     - 170.2

Over the toggling pairs the control logic's 18 registers draw 31.2 uA, its sequencing gates with the analog loads that they drive 18.9 uA, and the two cells of the WLEN delay chain 3.6 uA.

The standby current is the array supply (11.58 nA) and the bitline leakage through the access devices into the stored zeros (3.75 nA), fed by the precharge, averaged from 100 ns to 200 ns of a transient. The bench uses the sleep decks' junction floor (gmin = 1e-15, abstol = 1e-14), because ngspice's default gmin adds about 2 pA a junction at 1.98 V. With the default it printed 18.7 nA (13.9 and 4.8 nA).

The trim search picks code 0 at every corner. The worst bit's split passes 90 mV within about 0.14 ns of the selected wordline's 50% point at sf_1v62_85, and the shortest replica path, RWL, eight replica bits pulling RBL to the detector's trip and then five gates (detector, tap-0 NAND, TAP gate, and the SAE driver's NAND and inverter), takes 0.41 ns there and still 0.25 ns at ff_1v98_m40, so no code can fire before the split is made. The trim stays as the guard for a replica that fires early.

.. figure:: trim_by_corner.png

   Trim code and bitline split by corner, trim bench on the extracted array, CI run. Made by ``python3 -m icemargin.plots``.

Solver error
------------

Every macro figure comes from ngspice with the macro decks' transient settings: gear integration, device bypass, a truncation tolerance of 10, a 0.1 mV voltage floor, a 10 pA current floor and a 2 ns step cap (``icemargin/solver.py``). These settle each run in about a sixth of the time points of a tight run, at a cost in accuracy that ``make band`` measures. It runs the trim read at one corner with the decks' settings and again with reltol 1e-4, default truncation, no bypass and a 10 ps step cap, and prints each figure from both runs with the difference. The band is the decks' settings minus the tight run, from the band runs on the extracted array with the routed control netlist, code 0 at both:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_85, decks
     - ss_1v62_85, tight
     - ss_1v62_85, band
     - ff_1v98_m40, decks
     - ff_1v98_m40, tight
     - ff_1v98_m40, band
   * - CLK to the selected wordline (ns)
     - 2.6765
     - 2.6092
     - +0.0673
     - 1.0534
     - 1.0826
     - -0.0293
   * - Selected wordline to SAE (ns)
     - 0.5029
     - 0.4959
     - +0.0070
     - 0.2437
     - 0.2454
     - -0.0017
   * - CLK to SAE (ns)
     - 3.1794
     - 3.1051
     - +0.0743
     - 1.2971
     - 1.3280
     - -0.0309
   * - CLK to the last Q (ns)
     - 3.5767
     - 3.5014
     - +0.0753
     - 1.4760
     - 1.5081
     - -0.0321
   * - Split at SAE (mV)
     - 423.10
     - 426.09
     - -2.99
     - 1001.15
     - 1029.84
     - -28.68
   * - settle_to_wlen (ns)
     - 0.8683
     - 0.8288
     - +0.0395
     - 0.2492
     - 0.2581
     - -0.0089
   * - pch_off_to_wl (ns)
     - 1.0731
     - 1.0400
     - +0.0331
     - 0.3308
     - 0.3470
     - -0.0162
   * - wl_off_to_pch (ns)
     - 0.8885
     - 0.9034
     - -0.0149
     - 0.2756
     - 0.2894
     - -0.0138

The band does not have one sign. At ss_1v62_85 the decks' settings put every delay late, CLK to Q by 75 ps (2.1%), so the access time and the wordline-to-SAE time there are pessimistic. At ff_1v98_m40 they put every delay early, CLK to Q by 32 ps (2.1%), so the access time and the wordline-to-SAE time there are optimistic, by 32 ps and 2 ps. The split is low at both corners, by 3.0 mV at ss_1v62_85 and 28.7 mV at ff_1v98_m40, which is the safe side. The precharge's return after the wordline (wl_off_to_pch) is 15 ps short at ss_1v62_85 and 14 ps short at ff_1v98_m40, also on the safe side of its floor. The separations settle_to_wlen and pch_off_to_wl are 40 and 33 ps long at ss_1v62_85 and 9 and 16 ps short at ff_1v98_m40, and their smallest in the CI run (0.229 and 0.247 ns at ff_1v98_m40) cover their 50 ps floors many times over. The tight run takes 6 to 7 times the time points, and about 3 times the CPU time of the trim read. The model's fit decks run with their own step caps of 10 to 50 ps, and were not compared with a tight run.

Read path
---------

SAE is made beside the sense amplifiers from TAP and READ, and a read's TAP closes the wordline through one gate of the control logic. With eight replica bits on RWL in place of two and tap 0 on its own gate, the time from the selected wordline's 50% point to SAE's fell from 1.04 ns to about 0.51 ns at ss_1v62_85. Each macro bench prints the slowest wordline-to-SAE time over its reads, from the CI run:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v80_25
     - ss_1v62_85
     - ff_1v98_m40
     - sf_1v62_85
     - fs_1v62_m40
   * - checkerboard (ns)
     - 0.327
     - 0.508
     - 0.248
     - 0.414
     - 0.421
   * - checkerboard_inverse (ns)
     - 0.327
     - 0.511
     - 0.248
     - 0.414
     - 0.418
   * - readwrite (ns)
     - 0.332
     - 0.511
     - 0.248
     - 0.412
     - 0.422
   * - solver band, decks minus tight (ns)
     - not run
     - +0.007
     - -0.002
     - not run
     - not run

The cut by stage, from a block bench of the read path (schematic array with estimated wires, decoder, eight columns and amplifiers; the earlier SAE gate is a copy of the kit's and2b_4), at code 0, in ns:

.. list-table::
   :header-rows: 1

   * - Stage
     - ss_1v62_85, before
     - ss_1v62_85, after
     - tt_1v80_25, before
     - tt_1v80_25, after
   * - Wordline to RBL at 50%
     - 0.187
     - 0.084
     - 0.115
     - 0.057
   * - RBL to the detector's output
     - 0.091
     - 0.062
     - 0.062
     - 0.042
   * - Detector's output to TAP
     - 0.368
     - 0.137
     - 0.236
     - 0.087
   * - TAP to SAE
     - 0.411
     - 0.139
     - 0.272
     - 0.096
   * - Wordline to SAE
     - 1.057
     - 0.422
     - 0.685
     - 0.282

The block bench ran with the macro decks' settings of its day, and was not compared with a tight run. Eight replica bits cut about 0.13 ns at ss_1v62_85, two gates on light nodes in place of a pass gate and two inverters cut about 0.23 ns from the tap, and the driver beside the amplifiers in place of the control's and2b_4 and its routed wire cut about 0.27 ns. The wordline still falls through the control's two gates (and2b_1 and and3b_2) and the decoder's four stages, 0.76 ns after TAP at tt_1v80_25 in the model's fit (TAP to WLEN fall 0.428 ns, WLEN fall to wordline fall 0.336 ns). The bitlines therefore still swing nearly fully, and the supply current at tt_1v80_25 is 170.1 uA over the alternating pairs against the 120 uA aim (design notes, "Reads still swing the bitlines nearly fully").

Sleep
-----

In deep sleep the microcontroller stops its clock and keeps the register file. The cells' NMOS sources sit on their own rail, VSSA, while the substrate and every tap stay on VSS. A footer of sixteen slices, one under each column, joins VSSA to VSS while the macro is awake. Each slice has a switch of two 5/0.15 nfet_01v8 fingers, 160 um for the array, and a clamp, a 0.42/1 pfet_01v8 whose source and n-well sit on VSSA and whose gate and drain sit on VSS. In sleep the switch opens and the cells' own leakage lifts VSSA until the clamp carries it, which cuts that leakage three ways: reverse body bias on every pull-down, a lower drain voltage across every off device, and a negative gate drive on every access device, whose wordline stays at VSS. Every PMOS of the periphery that is off with the supply across it while idle is a pfet_01v8_hvt, so the periphery leaks little awake or asleep, and it stays powered to hold the wordlines low and Q.

Sleep is entered by holding SLEEP high at a rising edge. From that edge no access starts, whatever EN says, PCH_N turns the precharge off so the bitlines and RBL float, SLEEP_N opens the footer's switch, and CLK may stop. The first rising edge with SLEEP low closes the switch, which pulls VSSA to VSS well within the cycle, and the access offered on that edge is ignored. An access may start on the next edge. The cycle-level diagram below is drawn from the control logic's sequence, with an access in the cycle before the sleep and the clock stopped for the sleep itself:

.. code-block:: text

   edge      1         2         3         stopped 4         5         6
   CLK       /~~\______/~~\______/~~\______  ...   /~~\______/~~\______/~~\______
   SLEEP     ______/~~~~~~~~~~~~~~~~~~~~~~~ ~~~\__ ______________________________
   PCH_N     ~~~~~~\____/~~~~~~~~~~~~~~~~~~ ~~~~~~ ~\_________/~~~~~\____________
   WL        _/~~\_________________________ ______ ___________/~~\_______________
   SLEEP_N   ~~~~~~~~~~~\__________________ ______ _/~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   VSSA      _____________/~~~~~~~~~~~~~~~~ ~~~~~~ ~~\___________________________

Edge 1 performs the access offered before the sleep. Edge 2 takes SLEEP, and the accesses offered on edges 2, 3 and 4 are ignored. Edge 4 is the first with SLEEP low and wakes the macro, and edge 5 takes the first access. VSSA is drawn high for its bias, which it reaches only after microseconds. VSSA carries about 1.9 pF (extracted rail, the cells' junctions and the footer), and only the cells' leakage charges it, so it reaches its bias in tens of microseconds at ff and far more slowly at tt and cold. Its bias and every sleep figure therefore come from a solution of the sleeping array, its bitline paths and the footer at the bench's own corner (``icemargin/sleep_solve.py``), and each sleep bench starts from that solution and fails if VSSA's charging current, C dV/dt, exceeds 0.5 nA when its window opens.

The sleep figures below are from the CI run, on the extracted array with the routed control netlist and the rest of the periphery as schematics. readwrite starts every corner asleep from the solved bias with the clock stopped for 1 us, checks every cell before the waking edge, reads two words that the sleep held, and then runs its whole sequence:

.. list-table::
   :header-rows: 1

   * - readwrite
     - tt_1v80_25
     - ss_1v62_85
     - ff_1v98_m40
     - sf_1v62_85
     - fs_1v62_m40
   * - VSSA bias (mV)
     - 362.5
     - 46.2
     - 545.9
     - 262.7
     - 412.3
   * - VSSA charging current when the sleep window opens (nA, at most 0.5)
     - 0.199
     - 0.001
     - 0.380
     - 0.126
     - 0.269
   * - Bit errors of the sleep and the first two reads after wake
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Footer drop in the reads and writes (mV, at most 20)
     - 10.53
     - 8.36
     - 10.11
     - 10.66
     - 6.70

VSSA is lowest at ss_1v62_85, where the footer's own switch, off but wide, leaks as much as the cells and holds VSSA at 46 mV. The array's supply current in sleep (cells and the bitline paths, from ``sleep_array``) is 3.48 nA at ff_1v98_m40 and 85 C, where VSSA sits at 363 mV and carries 1.98 pF, against 15.3 nA for the awake array there (leakage), both with the same junction floor (gmin = 1e-15).

The whole macro's current, awake and idle (EN low, clock stopped) and asleep, with every block on its own supply (``sleep_idle`` and ``sleep_macro``) and with each block's inputs held at one idle state by ideal sources, in nA. The wired macro, driven by its own control logic, draws more. The footer has no supply of its own, and the last row is the current that it carries from VSSA to VSS, which the array's row already counts:

.. list-table::
   :header-rows: 1

   * - Block
     - Idle, ff_1v98_m40 at 85 C
     - Sleep, ff_1v98_m40 at 85 C
     - Idle, tt_1v80_25
     - Sleep, tt_1v80_25
   * - Array
     - 11.583
     - 3.400
     - 0.618
     - 0.041
   * - Precharge
     - 5.627
     - 0.343
     - 0.027
     - 0.002
   * - Decoder
     - 2.171
     - 2.171
     - 0.041
     - 0.041
   * - Column mux and write drivers
     - 0.212
     - 0.284
     - 0.006
     - 0.007
   * - Sense amplifiers
     - 2.952
     - 3.872
     - 0.081
     - 0.086
   * - Replica timing
     - 1.275
     - 1.065
     - 0.042
     - 0.042
   * - SAE driver
     - 0.117
     - 0.117
     - 0.001
     - 0.001
   * - Control logic
     - 6.585
     - 6.898
     - 0.732
     - 0.944
   * - Whole macro
     - 30.52
     - 18.15
     - 1.547
     - 1.163
   * - Footer, VSSA to VSS
     - 14.683
     - 2.429
     - 0.622
     - 0.035

Awake and idle the macro drew 4.52 uA at ff_1v98_m40 and 85 C before its idle-off PMOS became high-threshold devices, 2.48 uA of it in the decoder and 1.47 uA in the sense amplifiers. In sleep the control logic's 34 kit cells, which must keep the sleep register, are the largest part (6.90 nA at ff_1v98_m40 and 85 C), and the whole macro's 18.15 nA misses the 10 nA aim.

The hold SNM in sleep is taken on one column's slice, 18 cells and one footer slice, which sets the same VSSA as the array because the footer is built of identical slices. Each sample solves its own bias with the cell under test on VSSA, then holds the cell at that bias for its butterfly, wordline low, in 10 mV steps (design notes, "Hold bench cost"):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean minus 4 sigma (mV, at least 100)
   * - tt_1v80_25
     - 585.9
     - 29.70
     - 467.1
   * - ss_1v62_85
     - 629.1
     - 21.28
     - 544.0
   * - ff_1v98_m40
     - 559.7
     - 25.17
     - 459.1
   * - sf_1v62_85
     - 436.4
     - 30.67
     - 313.7
   * - fs_1v62_m40
     - 329.1
     - 18.91
     - 253.5

The worst is fs_1v62_m40, 253.5 mV, where slow NMOS hold the 0 side against fast pull-ups at the highest bias, 412 mV.

One slice's clamp and 18 cells spread the bias far more than the whole array's sixteen slices and 288 cells would, so these sigmas are on the safe side. At -40 C the slice's bias depends on its starting guess (design notes, "Hold bias at -40 C depends on the starting guess"), and the rows start from 0.4 V, the side that costs hold SNM.

Access sequence
---------------

Every macro bench measures four separations in every access, signed, over the whole access window from the edge to the next edge, and stops with an error when one falls below its floor. A wordline, RWL, WLEN or WREN conducts from 0.40 V, and the precharge PMOS from VDD less 0.30 V. Both levels lie below the threshold of a 0.42/0.15 device at 100 nA a square at every process from 1.62 V to 1.98 V and -40 C to 85 C (the lowest are 0.44 V for nfet_01v8 and 0.32 V for pfet_01v8, from DC sweeps of the kit's models). A launched signal (RA, SEL, SEL_N, WD) has settled once it last enters the band of its final level.

.. list-table::
   :header-rows: 1

   * - Separation
     - Floor
     - Reason for the floor
   * - settle_to_wlen_ns, RA, SEL and WD settled to WLEN conducting
     - 50 ps
     - room for the routed control netlist's wires
   * - settle_to_wren_ns, SEL and WD settled to WREN conducting, in writes
     - 50 ps
     - the same room
   * - pch_off_to_wl_ns, precharge off to the first wordline or RWL conducting
     - 50 ps
     - precharge fully off before a cell opens, with room for wire loads
   * - wl_off_to_pch_ns, the last wordline and RWL off to precharge conducting
     - 50 ps
     - every cell closed before precharge returns

The smallest of each over readwrite, both checkerboards and supply_current in the CI run, in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_to_wlen
     - settle_to_wren
     - pch_off_to_wl
     - wl_off_to_pch
   * - tt_1v80_25
     - 0.418
     - 0.770
     - 0.428
     - 0.457
   * - ss_1v62_85
     - 0.840
     - 1.368
     - 0.971
     - 0.848
   * - ff_1v98_m40
     - 0.229
     - 0.470
     - 0.247
     - 0.271
   * - sf_1v62_85
     - 0.480
     - 0.934
     - 0.478
     - 0.695
   * - fs_1v62_m40
     - 0.608
     - 1.074
     - 0.701
     - 0.552
   * - solver band at ss_1v62_85, decks minus tight
     - +0.040
     - not run (the trim read has no write)
     - +0.033
     - -0.015
   * - solver band at ff_1v98_m40, decks minus tight
     - -0.009
     - not run
     - -0.016
     - -0.014

These are measured on the routed control netlist with its extracted wire loads and its kit cells as drawn. On the synthesised netlist, in the CI run at d2257c2, the smallest at ff_1v98_m40 were 0.122, 0.303, 0.345 and 0.119 ns.

Cell margins and sense offset
-----------------------------

Read SNM is the side of the smaller lobe's largest square, with both bitlines and the wordline at VDD. Write margin is the bitline voltage at which the cell flips as one bitline falls slowly with the wordline at VDD, on the weaker side. The sense offset is the signed input offset of the untrimmed amplifier, found by bisection. Each figure is taken over 100 mismatch samples with signoff's fixed seeds, on the schematic. Sigma is the sample standard deviation (n - 1), as signoff takes it, and mean minus k sigma is computed from the two.

The limits are 60 mV for read SNM at mean minus 4 sigma, 150 mV for write margin at mean minus 4 sigma, and 12 mV for the offset sigma. Mean minus 5 sigma of read SNM is a stretch row held to 60 mV. The first five rows are from the CI run and the last four from the crossing runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM mean (mV)
     - Read SNM sigma (mV)
     - Mean minus 4 sigma (mV)
     - Mean minus 5 sigma (mV)
     - Write margin mean (mV)
     - Write margin sigma (mV)
     - Mean minus 4 sigma (mV)
     - Sense offset sigma (mV)
   * - tt_1v80_25
     - 349.6
     - 23.5
     - 255.6
     - 232.1
     - 707.2
     - 42.2
     - 538.4
     - 5.57
   * - ss_1v62_85
     - 339.0
     - 23.0
     - 246.9
     - 223.9
     - 538.4
     - 42.1
     - 369.8
     - 5.51
   * - ff_1v98_m40
     - 354.9
     - 24.3
     - 257.6
     - 233.3
     - 876.2
     - 41.5
     - 710.1
     - 5.70
   * - sf_1v62_85
     - 237.1
     - 23.7
     - 142.2
     - 118.4
     - 719.8
     - 42.1
     - 551.3
     - 5.40
   * - fs_1v62_m40
     - 379.0
     - 22.3
     - 289.8
     - 267.5
     - 471.3
     - 41.7
     - 304.6
     - 5.84
   * - sf, 1.62 V, -40 C (crossing)
     - 270.6
     - 21.5
     - 184.8
     - 163.3
     - 698.2
     - 54.9
     - 478.5
     - 5.44
   * - fs, 1.62 V, 85 C (crossing)
     - 365.8
     - 23.2
     - 272.9
     - 249.7
     - 480.7
     - 43.1
     - 308.4
     - 4.78
   * - ss, 1.62 V, -40 C (crossing)
     - 353.7
     - 21.5
     - 267.7
     - 246.3
     - 529.9
     - 40.7
     - 367.1
     - 5.58
   * - ff, 1.62 V, 85 C (crossing)
     - 273.5
     - 23.4
     - 179.9
     - 156.5
     - 651.2
     - 41.8
     - 484.0
     - 4.68

The worst of each figure over the five corners and the four crossings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Read SNM, mean minus 4 sigma
     - at least 60 mV
     - 142.2 mV
     - sf_1v62_85
   * - Read SNM, mean minus 5 sigma (stretch)
     - at least 60 mV
     - 118.4 mV
     - sf_1v62_85
   * - Write margin, mean minus 4 sigma
     - at least 150 mV
     - 304.6 mV
     - fs_1v62_m40
   * - Sense offset sigma, untrimmed
     - at most 12 mV
     - 5.84 mV
     - fs_1v62_m40

The sense offset bench caps its time step at 100 ps. When the cap was added (commit d2257c2), it moved the sigma by less than 0.05 mV at every corner.

.. figure:: butterfly_worst.png

   Read butterflies of the samples with the lowest, the median and the highest read SNM at sf_1v62_85, cell_snm on the schematic, CI run. The dashed square is the largest square of the lowest sample's smaller lobe. Made by ``python3 -m icemargin.plots``.

.. figure:: read_snm_hist.png

   Read SNM over 100 samples at sf_1v62_85, cell_snm on the schematic, CI run, with mean minus 4 and 5 sigma and the 60 mV limit. Made by ``python3 -m icemargin.plots``.

.. figure:: write_margin_hist.png

   Write margin over 100 samples at fs_1v62_m40, cell_write on the schematic, CI run, with mean minus 4 sigma and the 150 mV limit. Made by ``python3 -m icemargin.plots``.

.. figure:: sense_offset_hist.png

   Sense amplifier input offset over 100 samples at fs_1v62_m40, the worst of the five corners, sense_offset on the schematic, CI run. Made by ``python3 -m icemargin.plots``.

Range crossings
---------------

The crossings are the combinations of process, supply and temperature that no locked corner holds: sf at -40 C (slow pull-ups cold, where the first sense latch failed to resolve), fs at 85 C and ss at -40 C (slow and cold, every stack's headroom), each at 1.62 V, and ff at 1.62 V and 85 C (fast and hot at low supply). Each was run once outside CI, one bench at one corner, for example:

::

   signoff sim signoff/icemargin.toml cell_snm --corner sf_1v62_85 --at temp=-40 --samples 100 -j 1 --out build/crossings/cell_snm_sf_m40
   signoff sim signoff/icemargin.toml readwrite --corner ff_1v98_m40 --at vdd=1.62 --at temp=85 -j 1 --out build/crossings/readwrite_ff_1v62_85

The corner name sets the process and the passives, and ``--at`` moves the supply and the temperature. The block benches ran with 100 samples. The deck of sample n sets the ngspice seed to n at every corner and crossing, so each crossing draws the same 100 mismatch samples as the corners, and a rerun of cell_snm at sf_1v62_85 in the same way gave the CI run's mean and sigma to the printed digit. Their figures are in the table under Cell margins and sense offset.

readwrite, the macro bench that runs the trim search, every access type and a reset in the middle of a read and of a write, ran at each crossing on the extracted array with the routed control netlist of the CI run at 2bb1b95:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Split (mV)
     - Bit errors
     - settle_to_wlen (ns)
     - settle_to_wren (ns)
     - pch_off_to_wl (ns)
     - wl_off_to_pch (ns)
   * - sf, 1.62 V, -40 C
     - 0
     - 1359.6
     - 0
     - 0.399
     - 0.714
     - 0.729
     - 0.322
   * - fs, 1.62 V, 85 C
     - 0
     - 1153.0
     - 0
     - 0.418
     - 0.702
     - 0.746
     - 0.201
   * - ss, 1.62 V, -40 C
     - 0
     - 1358.5
     - 0
     - 0.503
     - 0.864
     - 0.917
     - 0.352
   * - ff, 1.62 V, 85 C
     - 0
     - 1344.8
     - 0
     - 0.289
     - 0.537
     - 0.541
     - 0.172

The splits and separations of readwrite at the crossings carry the decks' solver settings, whose band was measured at ss_1v62_85 and ff_1v98_m40 only (Solver error) and not at the crossings.

Every sample resolved and every row holds at the crossings. The write margin sigma at sf, -40 C is 54.9 mV against 41.5 to 42.2 mV at the corners, and its mean minus 4 sigma (478.5 mV) still lies far above the worst corner's. The smallest split of all, 1153.0 mV at fs, 85 C, is still more than twelve times the 90 mV limit.

The block benches at the crossings above ran before the sense amplifier's idle-off PMOS became high-threshold devices. sense_offset ran again at three crossings on the present amplifier, 100 samples each on the tree of the CI run at 5414bd4: 5.87 mV at sf, 1.62 V, -40 C, 5.26 mV at fs, 1.62 V, 85 C and 5.85 mV at ss, 1.62 V, -40 C, against 5.40 to 5.84 mV at the five corners in the CI run. The largest, at sf and -40 C, is the largest of all eight conditions.

The sleep benches ran once at the same crossings, outside CI, on the tree of the CI run at 5414bd4 (extracted array, one run each):

.. list-table::
   :header-rows: 1

   * - Crossing
     - sleep_array, array current in sleep
     - VSSA bias
     - readwrite from sleep
   * - sf, 1.62 V, -40 C
     - 0.0028 nA
     - 467.6 mV
     - stopped: VSSA still charging at 1.245 nA when the sleep window opened
   * - fs, 1.62 V, 85 C
     - 5.91 nA, over the 5 nA of the row at ff_1v98_m40
     - 389.6 mV
     - stopped: VSSA still charging at 0.762 nA when the sleep window opened
   * - ss, 1.62 V, -40 C
     - 0.0034 nA
     - 458.9 mV
     - not run to its end: its ngspice was ended by the kernel's out-of-memory killer while other runs shared the machine

Two things fail at the crossings. At fs and 85 C, where the PMOS are fast and hot, the cells' pull-ups leak 5.74 nA asleep, and VSSA's bias cannot cut a pull-up's leakage by much, so the array's sleep current passes the 5 nA that the project holds at ff_1v98_m40 and 85 C. It is listed here and not mended. readwrite, started asleep at the crossings, stopped at its own check that VSSA has settled (0.5 nA): the solve that sets its start leaves out the data lines and the amplifiers, and the start's first picoseconds disturb the floating bitlines through the control's gates and the amplifiers, which drift back at the crossing's leakage. Starting those gates and the amplifiers at their sleeping levels as well brought fs at 85 C from 0.762 to 0.607 nA in one trial run, which is not yet in the bench. At the five corners in the CI run readwrite settles at 0.001 to 0.380 nA.

The macro has no resistor or capacitor of the kit. Those crossing runs were made before the macro benches scaled their wires with the corner's passives, so their wires are nominal, and the crossing of passives against transistors was not run.

Bit cell
--------

The cell's second pull-down finger is the planar form of the second fin of a FinFET cell. It raises the read SNM by more than it costs in area:

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn size
     - Area
     - Read SNM at tt_1v80_25
     - Read SNM at sf_1v62_85
   * - Two fingers a side (icemargin)
     - 2.840 um x 3.675 um
     - 10.44 um2
     - 384.5 mV
     - 270.1 mV
   * - One finger a side
     - 2.840 um x 2.975 um
     - 8.45 um2
     - 275.8 mV
     - 174.3 mV
   * - Second finger's gain
     -
     - +23.5%
     - +39.4%
     - +55.0%

The sizes are the tiling pitch of the drawn cell (``make gds``), and the read SNM is from ``make cell`` on the schematic with nominal devices. The gain is largest at sf_1v62_85, where the access and pull-down devices are fast and the pull-up is slow.

.. figure:: butterfly.png

   Read butterflies of the cell at tt_1v80_25 and sf_1v62_85 and of the one-finger sizing at tt_1v80_25, nominal devices on the schematic, ``make cell``.

Drawn cell and array
--------------------

The array is drawn by ``layout/icemargin_array.py`` (``make gds``) under the kit's logic rules, with no bitcell exception rules. Each pull-down finger is its own gate over its own diffusion strip. Cells are mirrored in both directions so that neighbours share contacts, rails and wells, and every cell row carries its own substrate and well taps. Bitlines run on met2 and wordlines on met1. The replica column (column 16) and the dummy row (row 16) are the same cell, in the same surroundings as the cells that they stand for, and RWL runs down the replica column on met2.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
     - Area
   * - Bit cell, two pull-down fingers a side (tiling pitch)
     - 2.840 um x 3.675 um
     - 10.44 um2
   * - Array, 17 x 17 cells with straps, labels and edges
     - 51.21 um x 63.305 um
     - 3241.8 um2, against a budget of 5,000 um2

``make layout`` (``signoff run signoff/icemargin_array.toml``) finds no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match of 2,304 devices with VSSA and VSS apart, and 1,395 fF of extracted wiring capacitance in all (13.9 to 14.2 fF on a bitline, 14.8 fF on RBL, 16 fF on a wordline and 28.5 fF on RWL). Its own read bench reads rows 0 and 15 of the extracted array at every corner with no bit error. The array configuration passed in the CI run.

The pull-down sources of every cell, replica bit and dummy cell reach a met1 VSSA rail of their own in each row, 1.08 um tall, which runs left through nine vias a row to a 1.2 um met2 VSSA strap along the array's left edge, the outermost shape there, so that the footer can join it over its whole height. VSSA carries 411 fF of wire (168 fF of it to VSS) besides the cells' junctions. A met2 VSS shield, 0.14 um wide, runs along all seventeen column edges, BL15 beside RBL included, tied to the substrate tap rails every second row, and the bitlines narrow to 0.14 um between their via pads to make room for it. ``layout/bitline_coupling.py`` reads every bitline's coupling from the extracted array. The largest share of a bitline's wire capacitance on another column's bitline or RBL fell from 46.1% to 4.98%, and what is left comes from the met1 landing pads, 0.24 um apart across each column edge. The shield and the VSSA rail add about 1.9 fF to each bitline.

.. figure:: cell_layout.png

   The bit cell with two pull-down fingers a side, drawn by ``make gds`` in the tree of the CI run. Made by ``python3 -m icemargin.plots``.

.. figure:: array_layout.png

   The array with its replica column and dummy row, the GDS that the CI run simulated. Made by ``python3 -m icemargin.plots``.

Real-number model
-----------------

The real-number model (``model/icemargin_model.sv``) describes the macro by its equations, in SystemVerilog that Icarus Verilog runs. ``icemargin_model`` has the macro's ports and holds the synthesised control logic on the kit's functional cell models and ``icemargin_core_model``, which stands for the decoder, the array with its replica column and dummy row, the precharge, the columns, the sense amplifiers and the replica timing. The kit's functional models have no delay, so the control's own delays are applied between the two. The model's notes ("icemargin real-number model", Equations) give the equations.

Every parameter is fitted from block simulations at the bench's own corner, and none is typed in. The model bench (``make model``) runs four short ngspice decks through the kit's models and the netlists that the sign-off supplies, writes the parameters, picks the trim code as every macro bench does, reads all 32 words of the checkerboard on the model and then on the transistors with the extracted array, and compares the access time of every bit that changes, from CLK at 50% to Q at 50%. It prints the worst absolute difference. The committed ``model/icemargin_model_params.svh`` is the fit at tt_1v80_25.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters at tt_1v80_25
   * - model_control
     - the routed control netlist and the SAE driver, with the periphery as its load and RBL driven
     - CLK to WLEN 1.273 ns, CLK to PCH_N 0.819 ns, CLK to RA and SEL 0.623 ns, CLK to WD 0.477 ns, TAP to SAE 0.097 ns through the SAE driver, TAP to WLEN fall 0.428 ns
   * - model_core
     - decoder, extracted array, precharge, columns, replica and amplifiers, driven as the control drives them
     - WLEN to wordline 0.316 ns (column 0) and 0.318 ns (column 15), WLEN to RWL 0.345 ns, bitline and data-line capacitance 74.7 fF, 8 replica cells into 76.3 fF, detector at 0.489 V plus 0.024 ns, taps 0.086, 0.177, 0.275, 0.372, 0.471, 0.569, 0.668, 0.766 ns for codes 0 to 7, write time 0.146 ns
   * - model_cell
     - one cell cut from the extracted array, both bitlines held at VDD
     - read current 140.2 uA
   * - model_sense
     - 16 amplifiers, one a split and data value
     - SAE to Q 0.260 ns (falling) and 0.249 ns (rising) at a 1.71 V split, regeneration time constant 40.3 ps

In the CI run, at tt_1v80_25 with code 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Worst access time, model
     -
     - 2.220 ns
   * - Worst access time, extracted array with the routed control netlist
     -
     - 2.155 ns
   * - Worst error over the 128 bits that change
     - at most 10%
     - 3.22%
   * - Bench CPU (fit, trim search, model and transistor reads)
     -
     - 8.6 CPU-minutes

The transistor reads carry the decks' solver settings, which put CLK to Q 2.1% late at ss_1v62_85 and 2.1% early at ff_1v98_m40 against a tight run (Solver error), and their band at tt_1v80_25 was not run. The fit decks run with step caps of 10 to 50 ps and were not compared with a tight run. The tap delays for codes 1 to 7 are about 0.05 ns short at ss_1v62_85, because the fit takes every tap through the code-0 gates ("icemargin real-number model", Caveats). The planted sense-latch fault (latch pair at minimum size) moved the fitted regeneration time constant from 37.9 to 47.4 ps in a run of the fit decks alone at tt_1v80_25 on the first stage's amplifier, and it was not run again on this one.

Control logic
-------------

The control logic (``rtl/icemargin_control.sv``) is synthesised onto sky130_fd_sc_hd with Yosys and placed and routed by the kit's stock OpenROAD flow (``make control``, ``flow/``), which places exactly the synthesised netlist. The cells that set the access sequence (the WLEN delay chain, the sequencing gates and the select register with its drivers) are kept as synthesised, the ports get no buffers, and the clock gets no tree, so CLK drives the clock pins of all 18 registers as one net. Hold repair adds no cells, because the inputs, which may change 0.5 ns after the edge, still arrive after the clock has reached every register. The sleep and access registers clear on RST_N and take SLEEP and EN only once the synchroniser has released, the access register's input is EN and not SLEEP and not the sleep register, PCH_N is the OR of the access register, RWL and the sleep register (an or3_2), SLEEP_N is the sleep register through an inv_4, READ is the inverse of the registered WE, and WLEN is the AND of the access register and its copy delayed by two kit delay cells (dlygate4sd1_1 and dlymetal6s4s_1), gated off by a read's TAP (an and3b_2, with the read's TAP from an and2b_1). WREN is the AND of WLEN and the registered WE (an and2_4), and SEL and SEL_N come from one dfxbp_1 through an inv_4 each. The routed netlist, with each net's extracted capacitance, is what every macro bench simulates. Its kit cells are extracted by Magic from the kit's drawn layouts (``icemargin/kit_cells.py``), so every transistor carries its junction areas and perimeters and every cell its own wiring capacitance, and each extracted cell is checked transistor for transistor against the kit's cell netlist, which carries neither. The benches' input buffers and output loads are the same extracted cells. The flow times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with every cell and wire derated by 5%. TAP, LAST and RWL are self-timed returns and the outputs drive analog blocks, so their timing is the access sequence above, measured on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 9.687 ns
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.1187 ns
   * - Detailed-route violations
     - 0
     - 0
   * - Cells
     -
     - 34

The logic bench (logic_bench) is a self-checking Icarus testbench of the synthesised netlist, on the kit's functional cell models, around the real-number model with its committed parameters. It writes and reads every word, offers WE with EN low, writes and reads neighbouring words back to back, asserts RST_N in the middle of a read and of a write and then checks every other word, releases RST_N 1 ps after, 1 ps before and exactly at a rising edge of CLK and checks that the first two edges after release are ignored and the third performs its access, enters sleep right after a write and a read with accesses offered while asleep, stops the clock for 2 us in sleep and wakes with a write offered on the waking edge, wakes with an access on the very next edge, asserts RST_N in sleep with the clock running and with it stopped and checks every word after, and runs 400 random cycles from a fixed seed against a reference memory. While asleep it checks that SLEEP_N is low, PCH_N high and WLEN low. Q is checked 5 ns after every edge and again just before the next, and every cycle counts its WLEN pulses.

The reset test (logic_reset) starts the same netlist from power-up with every register and input unknown, asserts RST_N, and samples every output each 0.25 ns against the port table's RST_N entry: WLEN and WREN low and SLEEP_N high at once, PCH_N and SAE low once RWL and TAP have fallen, RA, WD, SEL, SEL_N, READ and SLEEP_N known from the first rising edge of CLK, and Q known from the first read. It asserts RST_N the second time while the macro is asleep.

.. list-table::
   :header-rows: 1

   * - Bench
     - Limit
     - Result in the CI run
   * - logic_bench, failures
     - 0
     - 0 over 363 read checks and 899 hold checks
   * - logic_reset, unknown outputs
     - 0
     - 0 over 1040 samples
   * - fault_logic (the access register ignores EN), caught by logic_bench
     - caught
     - caught, 309 failures

Simulation cost
---------------

Each macro bench runs its trim search and then its main run, one ngspice process at a time, on one thread, so its wall time is close to its CPU time. Each bench prints its own ``cpu_s`` and ``wall_s`` after its figures. The table gives the minutes of each bench in the CI run, where ``.ci/run`` ran six benches at once on an 8-core machine with 23 GB available. The sleep benches ran at ff_1v98_m40 and 85 C and at tt_1v80_25. No run with a further macro run beside the sign-off was made on this tree.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v80_25
     - ss_1v62_85
     - ff_1v98_m40
     - sf_1v62_85
     - fs_1v62_m40
   * - trim
     - 0.6
     - 0.5
     - 0.6
     - 0.5
     - 0.6
   * - readwrite, from sleep
     - 7.2
     - 6.7
     - 7.8
     - 6.3
     - 6.8
   * - checkerboard
     - 13.5
     - 12.8
     - 16.1
     - 12.8
     - 13.8
   * - checkerboard_inverse
     - 13.6
     - 14.4
     - 16.8
     - 13.7
     - 14.7
   * - supply_current, toggling and alternating pairs
     - 6.0
     -
     -
     -
     -
   * - model (CPU)
     - 8.6
     -
     -
     -
     -
   * - sleep_array
     -
     -
     - 0.8 (85 C)
     -
     -
   * - sleep_idle
     - 2.3
     -
     - 2.8 (85 C)
     -
     -
   * - sleep_macro
     - 2.7
     -
     - 3.4 (85 C)
     -
     -

Every time-out in the configuration is at least twice the longest run of its bench in the CI run: 60 minutes for the checkerboards, 40 for readwrite and the model, and 25 for supply_current and for the trim search, which may try all eight codes. The longest run sits beside each ``minutes`` key. A block bench sample takes 0.5 s (cell_write) to 3.3 s (sleep_hold_snm) alone, and at most 7 s in the CI run, against their 5-minute time-outs.

ngspice's account of the main run of one checkerboard and one readwrite at tt_1v80_25, from each bench's log (``rusage all``) in the CI run. Times are in seconds, setup is the elapsed time before the first step, and the iterations include those of the rejected points:

.. list-table::
   :header-rows: 1

   * - Run
     - Points
     - Rejected
     - Iterations
     - Per accepted point
     - Setup
     - Load
     - Factor
     - Solve
     - Analysis
   * - checkerboard
     - 11,399
     - 2,887
     - 56,559
     - 6.64
     - 11.8
     - 488.6
     - 152.7
     - 22.1
     - 758.6
   * - readwrite, with its 1 us of sleep
     - 5,230
     - 1,106
     - 23,652
     - 5.74
     - 15.0
     - 220.1
     - 69.9
     - 9.6
     - 345.5

Device load is about two thirds of the analysis and factoring a fifth. About 120 of the 150 accepted points a checkerboard cycle fall in the 6.5 ns after the rising edge, where the access runs.

``.ci/run`` reads the shell's own account of its children's CPU time before and after the sign-off. The whole sign-off (both configurations, with the block benches at 100 samples, the model bench, the logic benches and flow, the four planted faults, DRC, LVS and extraction) took 261.0 CPU-minutes and 49.9 minutes of wall time in the CI run, and the whole of ``.ci/run`` 51.0 minutes. The budget of 200 CPU-minutes is still not met. On a 2-core machine the sign-off would need about 147 minutes (261.0 CPU-minutes over two cores, plus the longest run of 16.8 minutes), against CI's 120.

No lever of the solver cut the checkerboard's iterations without widening the band (design notes, "Newton iterations follow the step, not the tolerances"). The tight run settles in fewer iterations a point (3.4 in the trim read at tt_1v80_25, in the runs that the design notes record), but on six to seven times the points in the band runs. Fewer runs at once do not finish sooner either: a macro run's analysis took about 3% longer with five others beside it than with one.

Every macro run holds 3.1 GB, and the cause is the kit's model, not the saved waveforms. Each nfet_01v8 and pfet_01v8 is a subcircuit whose model cards take parameters from the instance (the drain and source resistances from its width, and its mismatch term), so ngspice builds the cards again for every instance. With W, L and nf as plain numbers on every instance line, ngspice keeps only the used size bin, and an instance costs about 0.8 MB (300 nfet_01v8 in 252 MB, and in 319 MB with W written as an expression). With about 3,700 devices a macro run reaches 3 GB before its first time step, so the sign-off runs no more benches at once than the free memory holds at 3.5 GB each.

The macro benches cap the time step at 2 ns and let ngspice bypass devices whose voltages have not moved (design notes, "Macro runs over the CPU budget of a two-core machine").

Plots
-----

Every plot above except the finger comparison (``make cell``) is made by one command from a sign-off run folder, and each title names the run:

::

   python3 -m icemargin.plots build/signoff/icemargin

The command reads the per-sample runs under ``spec/<bench>/<corner>_sample_<n>/``, the trim and readwrite logs, and the drawn GDS of the same tree, which must be the GDS that the run's report lists. It stops with a message, and writes nothing more, when a sample, a log, a figure or a file is missing. The plots in this datasheet were made from the CI run.
