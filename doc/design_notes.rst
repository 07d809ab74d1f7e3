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

Locked limits left unchanged by their copy
------------------------------------------

When the locked corners changed, ``rsync -rl --exclude pending ../shared/lock/ .`` reported success and left the old limits in place. The new locked file had the same size and modification time as the project's copy, so rsync's quick check skipped it. The copy is now made with ``rsync -rlc`` (whole-file checksums), and ``cmp`` against the lock confirms it.

Poly overhang at the pull-up gates
----------------------------------

The first drawn array passed KLayout's deck but failed Magic's full rules with 1,152 poly.8 errors (poly overhang of a transistor under 0.13 um). The pull-up gates step from 0.15 um to their 0.30 um length, and the step sat only 0.05 um from the p diffusion, so the full gate width did not run 0.13 um past it. The step now sits 0.13 um from the diffusion, and both decks are clean. The rule that keeps a poly contact 0.235 um from p diffusion and from the p tap (licon.9 with psdm.5a) is also in Magic's rules and not in KLayout's deck, so the cell's vertical spacing was set from Magic's technology file.

Anonymous storage nodes of the dummy and replica cells
------------------------------------------------------

The first LVS match gave the storage nodes of the dummy row and the replica column names such as ``net_123`` in the extracted netlist, because those cells are interchangeable and netgen resolved them arbitrarily. The macro benches set those nodes by ``.ic`` and could not reach them. Each such node is now labelled on li in the array's top cell (for example ``xdummy_c0/q``), and the extracted netlist names it ``xdummy_c0_q``. The labels are not ports.

Array configuration with no measured row
----------------------------------------

signoff refused the array's own configuration with its area row alone, because a binding row of kind analog must be measured by a bench. The array now has a read bench of its own (``array_read``) on the extracted netlist, which reads rows 0 and 15 at every corner with the bitlines held at VDD through 100 ohm. Its first version used the undrawn precharge block and was refused as a schematic inside an extracted bench, so the bitlines are now fed from the bench's sources.

Column selects settling after the wordline enable
-------------------------------------------------

SEL and SEL_N first came from two registers, one behind an inverter on A[0], so an A[0] that changed within that inverter's delay of the edge could leave them equal for a cycle. Taken from one dfxbp_2 with no buffer, SEL_N (from Q_N) crossed VDD/2 0.531 ns after the edge at ff_1v98_m40 but reached VDD less a pfet threshold only at 0.655 ns, while WLEN started to conduct at 0.559 ns, so settle_to_wlen_ns was -0.096 ns (readwrite, schematic). The register's outputs rose too slowly into the 32 mux gates. An inv_4 on each output brought it to -0.026 ns at ff and 0.125 ns at fs_1v62_m40, and a third delay cell ahead of WLEN (dlygate4sd1_1, dlymetal6s6s_1, dlymetal6s4s_1) gives 0.122 ns at ff against the 50 ps floor. The extra delay raised the read access time at ss_1v62_85 to 3.43 ns (checkerboard, extracted array), inside the 5 ns limit.

Macro runs over the CPU budget of a two-core machine
----------------------------------------------------

The sign-off took about 260 CPU-minutes, and a two-core machine with 120 minutes allows 200. readwrite at tt_1v80_25 spent 4,865 time points on 27 cycles, and the 0.2 ns maximum step forced about 100 of them a cycle while nothing moved. Each of about 3,700 BSIM4 devices was also evaluated in every Newton iteration, although most are cells that hold their state. The macro benches now cap the step at 2 ns and set ``.options bypass=1``, so a device whose voltages have not moved keeps its last evaluation. On the schematic, readwrite at tt_1v80_25 fell from 6.05 to 4.04 CPU-minutes (3,275 points) and checkerboard at ff_1v98_m40 from 18.4 to 11.2, with every printed figure within 1 ps, 0.8 mV and 0.2% of its earlier value. A run with reltol=1e-4 and a 0.1 ns step puts the split 8 to 10 mV lower and SAE 22 to 33 ps earlier than both, so the change lies well inside the simulator's own error. Raising trtol to 14 moved the split by 20 mV and was not kept. On the extracted array, vntol=1e-4 moved the trim split at tt_1v80_25 by 3.9 mV, and a 10 ns step cap on cell_write moved its sigma by 1.4%, so neither was kept. With the extracted array, checkerboard takes 11.6 CPU-minutes at tt_1v80_25 and 12.1 at fs_1v62_m40.

Offset search too narrow for the planted latch fault
----------------------------------------------------

With the sense latch pair typed at minimum size, 2 of 100 sense_offset samples at tt_1v80_25 read the same value at both bounds of the bisection (plus and minus 200 mV), and the bench stopped with an error instead of a figure, so the fault gave a crash rather than a missed row. The bounds are now plus and minus 400 mV with one more halving, which keeps the 0.4 mV step. The faulty latch now gives 77.0 mV of sigma over all 100 samples, against 5.17 mV for the design (tt_1v80_25, schematic).

Clock tree and hold repair blocked by the select register
---------------------------------------------------------

The control logic's flow marks the cells that set the access sequence (the WLEN delay chain, the sequencing gates, the select register and its drivers) as dont_touch, so that the resizer cannot move the separations that the macro benches measure. Clock tree synthesis then stopped with ODB-0370, because it could not connect the tree to the select register's clock pin, and hold repair stopped with RSZ-3009 on A[0], whose only load was that register. The register is now released for the clock tree and for hold repair and marked again after them, so the tree reaches its clock pin and the hold buffer on A[0] sits ahead of its D pin. Its cell type is unchanged, which the flow script checks for all ten marked cells.

Constant net in the reset synchroniser
--------------------------------------

Global routing stopped with DRT-0305, because the constant 1 into the synchroniser's first stage had become a power-type net. Synthesis now maps constants onto a conb_1 tie cell (hilomap), and the routed netlist carries that cell.

Port buffers behind the wordline enable
---------------------------------------

The stock flow put a clkdlybuf4s15_1 on 16 inputs and 12 outputs. On RA and WD that delay would have put the address and the data behind WLEN. The block's ports meet the decoder, the column and the sense blocks inside the macro, not pads, so the flow now places no port buffers (DONT_BUFFER_PORTS).

Delay cell on the access clear
------------------------------

At the fast corner, hold repair put a dlygate4sd3_1 between the access clear and the access register's reset pin, to meet a removal check from the WE register through the clear mux, and that delay would have stretched every access. TAP and LAST are low at every clock edge, so the mux output does not move when the WE register changes, and the path is false. The constraints now say so, with that reason, and the clear has no added cell.

Model fit decks: measures named after nodes
-------------------------------------------

In the first core deck of the model fit, a measure named ``tap`` made ``v(tap)`` read back as that measure's value, so the measure of TAP's fall failed as out of interval. The sense deck had the same clash with ``sae0`` and ``q0``. No measure is now named after a node (``tap_rise``, ``sense_on``, ``sense_out``).

Model fit: sense amplifier started resolved
-------------------------------------------

The first sense deck of the model fit set the amplifier's nodes by ``.ic`` to the data-line levels. That put the low node below what the PMOS isolation can pass, so the latch had resolved before SAE and the delay at the largest split came out 0.20 ns against 0.37 ns. The nodes now start precharged and follow the data lines for 1 ns before SAE rises.

Model fit: detector threshold below any real trip point
-------------------------------------------------------

RBL falls at about 8.7 V/ns at tt_1v80_25, so RBL taken when the detector's output crossed VDD/2 was 0.29 V, well past the detector's trip. DETECTOR_V is now RBL when the detector's output starts to rise (10% of VDD, 0.685 V), and DETECTOR_NS holds the rest of the delay.

Routed control netlist costs macro run time
-------------------------------------------

With the routed control netlist in place of the synthesised one, readwrite at tt_1v80_25 took 4,137 time points against 3,292 and about 30% more CPU (420 s against 318 s, two runs at once). Most of the added points fall in the first nanosecond after each clock edge. Runs with parts of the routed netlist taken out put about 48 s of the difference on the clock tree, 20 s on the 16 hold buffers, 20 s on the net capacitances and 9 s on the tree's dummy load. All but the dummy load belong to the design, and the flow no longer places the dummy load. With the routed netlist the sign-off took 259.0 CPU-minutes in a clean-clone run of the CI script, against the 200 that a two-core machine allows. The macro benches now set trtol=10, vntol=1e-4 and abstol=1e-11. On readwrite at tt_1v80_25, five runs at once, that cut 383 s to 316 s, with the split within 0.1 mV and the four separations within 8 ps of the default. A run with reltol=1e-4 put the split 8 mV lower and every separation within 26 ps of both. The whole sign-off then took 201.3 CPU-minutes in the CI run at 2bb1b95, still 1.3 over the budget. Against the CI run at ddad322 with the default tolerances, every access time moved by at most 31 ps, every split by at most 11 mV, settle_to_wlen_ns by at most 55 ps, settle_to_wren_ns by 42 ps and wl_off_to_pch_ns by 8 ps, but pch_off_to_wl_ns, the smallest over the macro benches, fell by up to 175 ps (0.684 to 0.509 ns at sf_1v62_85, in a checkerboard). That is far more than readwrite at tt_1v80_25 showed, so the tolerances are not yet shown to hold that figure, although its smallest value (0.354 ns at ff_1v98_m40) stays seven times its floor. reltol=2e-3 cut 23% but moved pch_off_to_wl_ns by 67 ps, reltol=1.5e-3 with the same floors cut 16% and moved it by 36 ps, and trtol=14 with the same floors cut 26% and moved it by 71 ps, so none of these was kept.

Sleep and the second drawing of the array
-----------------------------------------

The entries below were met while the footer, the low-leakage periphery, the leaner read and the shielded array were brought up. Figures are from the schematic, except those of the drawn array, which are from its extraction.

No room for a shield via beside a full-width bitline
----------------------------------------------------

A met2 VSS shield at a column edge needs a via to the substrate tap rails, and a via needs a 0.26 um met2 pad. Between two bitlines moved 0.06 um inward the gap is 0.42 um, which leaves 0.08 um a side against the 0.14 um spacing rule. The bitlines are now 0.14 um wide between their own via pads, so the shield's pads sit 0.14 to 0.20 um clear, and each shield is tied to VSS every second row. Narrowing the VSSA rail where it runs under the bitlines was tried as well. It saved about 1 fF a bitline (14.2 to 13.2 fF) but nearly doubled the rail's resistance, so the full 1.08 um rail was kept.

Junction floor of the solver hid the sleep current
--------------------------------------------------

The first sweep of the array in sleep at ff_1v98_m40 and 85 C showed a floor of about 4 nA that no footer bias moved, which made the 5 nA row look out of reach. ngspice's default gmin puts 1 pS across every junction, about 2 pA a junction at 1.98 V, as much as the true leakage of one cell device there. Every sleep deck now sets ``gmin=1e-15`` and ``abstol=1e-14`` while the bias is solved. The array's awake standby figure of the first stage (18.7 nA, the leakage bench) carries the same floor, and it has not been run again with the lower gmin.

Faster wordline drivers grew slower on high-threshold pull-ups
--------------------------------------------------------------

With every idle-off PMOS of the decoder on pfet_01v8_hvt at 1.5 times its width, the wordline's rise at ss_1v62_85 went from 455 to 495 ps, because the wider gates loaded the NAND3 and the pre-inverter. Widening the NAND3 (NMOS 1.26 to 1.68 um, PMOS 0.84 to 1.26 um), the pre-inverter (1.89/1.26) and the NOR's NMOS (0.63 um) brought it to 448 ps, and the fall to 437 ps against 502 ps.

The footer's switch sets much of the bias
-----------------------------------------

At ss_1v62_85 the off current of the switch alone holds VSSA at 59 mV, so a clamp wired wrongly moved VSSA only from 367 to 473 mV at ff_1v98_m40 and 85 C, and from 363 to 408 mV at tt_1v80_25, too little for a row to catch. The planted sleep fault is therefore on the switch's gate (both fingers gated by VSSA), which lets the array draw 6.77 nA there against its 5 nA row.

Hold butterfly pulled VSSA with it
----------------------------------

Forcing the cell under test through mid-rail draws microamps into VSSA, which the sleeping footer slice answers with a false rise of the bias. The hold bench now solves the slice's bias with the cell on VSSA, then moves the cell onto a source held at that bias for the butterfly.

Hold bias at -40 C depends on the starting guess
------------------------------------------------

At -40 C only tens of femtoamps reach VSSA, so the operating point of a one-column slice lands where its starting guess leads: at fs_1v62_m40, 685 mV from 0.4 V and 468 mV from 0.2 V, against 412 mV for the whole array. The hold rows start from 0.4 V, the side that costs hold SNM, so their margin is a lower bound there.

Hold bench cost
---------------

The hold bench first took about 8 CPU-seconds a sample. signoff's runs set ngspice's compatibility mode (``ngbehavior=hsa``), in which the same deck took 12.8 s against 1.8 s without it at 2 mV steps, and every sweep point solves the whole slice of 150 devices. The butterfly now steps by 10 mV (on 30 samples within 1.5 mV of 2 mV steps, but for one sample that read 54 mV low, on the safe side), and the sweeps return to the default junction floor once the bias is solved, which cut a four-sample run at tt_1v80_25 from 12.5 to 10.3 CPU-seconds.

High-threshold pull-ups slowed the sense amplifier
--------------------------------------------------

With every idle-off PMOS of the sense amplifier on pfet_01v8_hvt at its old width, SAE to Q went from 0.60 to 0.70 ns at ss_1v62_85, and with the wordline-to-SAE time at 0.56 ns the access came out at 3.44 ns, over its 3.3 ns aim. A pfet_01v8_hvt drives about 0.68 times the current of a pfet_01v8 there, and CLK to the wordline had grown to 2.25 ns. Q is now the NAND of hold_b and set_n, so a 1 reaches Q one gate after the set decision, with a wider hold_b pull-up, set and reset pairs of 1.26 um, detectors widened at their old ratio and a 3 um tail driver. SAE to Q is now 0.40 to 0.42 ns at ss_1v62_85.

Long-channel detector loaded the replica bitline
------------------------------------------------

A detector NMOS of L = 0.5 um, meant to raise its trip point, made RBL to the detector's output slower at ss_1v62_85 (0.074 to 0.081 ns), because its gate loads RBL. The detector went back to 0.42/0.15.

Tap 0 on its own gate stretched the first code step
---------------------------------------------------

With tap 0 on its own NAND and taps 1 to 7 as clocked inverters on one shared node, the step from code 0 to code 1 was 0.23 ns at ss_1v62_85 against 0.15 ns for the others, because the seven inverters loaded that node. Splitting them over two nodes (taps 1 to 3 and 4 to 7), each with a keeper, brought the first step to 0.20 ns against 0.15 to 0.16 ns. The model's fit still takes every tap through the code-0 path, so its delays for codes 1 to 7 are about 0.05 ns short at ss_1v62_85. Code 0 is the code picked at every corner.

Reads still swing the bitlines nearly fully
-------------------------------------------

With the wordline closed by a read's TAP, the supply current at tt_1v80_25 came out at 167.9 uA against the 120 uA aim, and the precharge after a read still draws 1.30 pC, as much as after a write. TAP reaches the wordline through two gates of the control logic (and2b_1, and3b_4) and the four stages of the decoder, about 0.94 ns at ss_1v62_85, long after the split is made. The wider sense amplifier adds 0.39 pC a read. The locked 180 uA row is met; the aim stays open.

A sleeping start disturbed VSSA
-------------------------------

readwrite first started asleep from the solved bias with every other node at 0 V and no operating point. At ff_1v98_m40 VSSA rose from 546 mV to 1.04 V in the first picosecond and then sank for the whole microsecond at 2.4 nA, because the supplies stepped at the first time point and the wordline drivers, their inputs still low, lifted every wordline until their pre-inverters had risen. An operating point with the sleeping array's nodes held ran gmin stepping for over 10 minutes there instead. The bench now also starts the supplies, the decoder's predecode and row nodes, the data lines and the amplifiers' nodes at their idle levels, and the control's flip-flops by their latch nodes, whose first paths named the output nets one level too high, which ngspice warned of and ignored. A warning of an initial condition on a missing node now stops the bench.

Time-outs that a busy machine tripped
-------------------------------------

Every macro bench had a 25-minute time-out, set from a quiet run in which the slowest checkerboard took 21.0 minutes. A clean clone's sign-off that shared its 8-core machine with two more macro runs took about 24 minutes a checkerboard, and five of the ten (both patterns at ff_1v98_m40 and fs_1v62_m40, and checkerboard_inverse at tt_1v80_25) were cut off at 25 minutes, so the sign-off failed on a sound design. Each bench's time-out is now at least twice its longest run on a loaded machine, the sign-off's own runs with one more macro run beside them, with room for a trim search that tries all eight codes. Each macro and sleep bench prints its own ``cpu_s`` and ``wall_s`` after its figures, and each macro deck ends with ``rusage all``, whose account (time points, rejected points, Newton iterations, setup, load, factor and solve time) the bench log prints for every ngspice run. In a clean clone's sign-off with one more macro run beside it the whole time (commit a2fa358), the longest run took 26.7 minutes (checkerboard at ff_1v98_m40) and the extra runs 26.1 and 26.9 minutes, against the checkerboards' 60-minute time-out. Without the extra run (commit 4303907) the longest took 26.5 minutes, so the sign-off's own six runs set most of the load. The same benches ran about a quarter slower on this machine than in the CI run at 5414bd4 on another machine of the same kind (a checkerboard at tt_1v80_25 took 20.1 minutes against 15.5), which is why a time-out must leave a factor of two.

Newton iterations follow the step, not the tolerances
-----------------------------------------------------

The sign-off's CPU was 93.7 CPU-minutes over its 200 budget, and about half the Newton iterations of every macro run would have closed the gap. Each lever was first measured on one checkerboard's account at tt_1v80_25, in runs outside CI of the decks that this tree writes (extracted array, routed control netlist, schematic periphery). With the decks' settings the checkerboard took 12,449 time points, 2,823 of them rejected, and 63,640 iterations (6.61 an accepted point, about 5.1 a point with the rejected ones), with 976 s of analysis (load 629 s, factor 202 s, solve 29 s) and 14 s of setup, one run with three to six others beside it. The accepted points crowd into the access: about 120 of 150 a cycle fall in the 6.5 ns after the rising edge, about 27 at the falling edge where the inputs change, and 200 in the first 7 ns of reset.

The tight run (reltol 1e-4, no bypass, a 10 ps step cap) of the trim read at tt_1v80_25 took 3.4 iterations a point, but on 4.6 times the points (1,804 against 395), so the high count a point comes from the long steps and not from the Newton tolerances. Every lever tried either moved nothing or widened the band:

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Account against the decks' settings
     - Outcome
   * - Transient iteration limit 30 (itl4)
     - trim read, tt_1v80_25
     - the same 395 points, 82 rejected, 1,905 iterations
     - the rejected points are truncation rejections, not Newton failures; not kept
   * - Voltage floor 1 mV, current floor 1 nA
     - trim read, ss_1v62_85
     - 1,761 iterations against 1,850, the same CPU time
     - not kept
   * - Step cap 0.5 ns or 10 ns
     - trim read and checkerboard, tt_1v80_25
     - checkerboard 12,345 points against 12,449, falling edges moved up to 23 ps
     - not kept
   * - Trapezoidal integration, default truncation
     - checkerboard, tt_1v80_25
     - 9,068 points, 50,750 iterations, 791 s of analysis against 976 s
     - the trim read's CLK to Q is 186 ps above the tight run against 41 ps; not kept
   * - Input edges from a behavioural source, with no breakpoints
     - checkerboard, tt_1v80_25
     - 2,347 points
     - the solver stepped past the 100 ps edges and the macro made 2 of its 64 accesses; not kept
   * - An operating point in place of ``uic``
     - trim read, tt_1v80_25 and ff_1v98_m40
     - 61 CPU-seconds against 45 at tt; at ff_1v98_m40 not finished in 10 minutes
     - not kept
   * - A 2-core share of the machine against six runs at once
     - trim read and checkerboard, tt_1v80_25
     - trim read analysis 31.4 s with one other run, 31.3 s with four, 32.4 s with five; checkerboard 1,063 s with one other run for 10 of its 18 minutes, 976 s with three to six, 1,022 s with four to seven
     - fewer runs at once do not finish sooner; ``.ci/run`` keeps one run a core, as many as the memory holds

The W, L and nf of every kit instance in the blocks, the extracted array and the kit's cell netlists are already plain numbers, so ngspice keeps only the used size bin: 300 nfet_01v8 took 252 MB with or without nf=1, and 319 MB with W written as an expression. The trim read and the main run in one ngspice process would save about 15 CPU-seconds of setup a bench, about 4 CPU-minutes in all, but the two runs start from different .ic states, which ngspice's control language cannot change between runs of one circuit. The budget stays missed, and the review's C3 row states the measured account.

Leakage bench with the solver's junction floor
----------------------------------------------

The leakage bench ran with ngspice's default gmin, which puts 1 pS across every junction, about 2 pA at 1.98 V, as much as a cell device's true leakage at ff and 85 C. It printed 18.7 nA for the awake array at ff_1v98_m40 and 85 C, while sleep_idle, with gmin = 1e-15, printed 11.58 nA for the same array. The leakage bench now uses the sleep decks' floors (gmin = 1e-15, abstol = 1e-14), and prints 15.3 nA in the CI run at 4303907 (extracted array) (11.58 nA of array supply and 3.75 nA of bitline leakage), so sleep and awake are compared on the same footing.

Memory a macro run, and the size bins
-------------------------------------

The datasheet said that every kit MOS instance built all 48 size bins of its model, about 1.0 MB each. With W, L and nf as plain numbers on the instance line, which every block and netlist here has, ngspice keeps only the used bin, and an instance costs about 0.8 MB, most of it the copy of the kit's subcircuit body. A macro run still holds 3.1 GB, which only the kit's model files or ngspice could change.

Charge budget of a cycle
------------------------

The lean supply row (at most 120 uA at tt_1v80_25, 50 MHz) allows 2.4 pC a cycle. The split below comes from one run of the supply bench at commit d86fc65, which fed each block instance through its own 0 V source in the bench's copy of the top level and printed each block's charge in every cycle (extracted array, schematic periphery, routed control logic, outside CI). It printed 168.0 uA, 3.36 pC a cycle. That change to the decks is reverted here, because the benches that start asleep could not set the node behind the macro's VDD pin, and it is carried with the lean read's work on the branch integrate. The budget column is what each block must come down to, and the lever is the change that is meant to get it there.

.. list-table::
   :header-rows: 1

   * - Block
     - Read (pC)
     - Write (pC)
     - Mean (pC)
     - Budget (pC)
     - Lever
   * - Control logic
     - 0.938
     - 1.194
     - 1.066
     - 0.70
     - A clock tree short enough that the inputs need no hold buffers (16 delay cells and the tree's buffers switch every cycle), cheaper registers where no reset or second output is needed, and smaller output drivers where the separations allow
   * - Precharge
     - 1.093
     - 0.838
     - 0.966
     - 0.62
     - The wordline closes as SAE fires, so a read's selected bitlines swing about the split at SAE (431 mV at ss_1v62_85, 571 mV at tt) instead of fully. The half-selected columns and every write still swing fully, and the latch's low node is restored through the data line when the isolation reopens
   * - Sense amplifiers
     - 0.753
     - 0.212
     - 0.483
     - 0.30
     - Smaller latch, detector and isolation-control devices, where the offset row (at most 12 mV, 5.2 to 5.9 mV now) allows, since each sense node goes to 0 V in every read
   * - Decoder
     - 0.426
     - 0.451
     - 0.439
     - 0.42
     - Unchanged in the main. The row's close gate adds a little, and a smaller pre-inverter may pay for it
   * - Replica timing
     - 0.279
     - 0.273
     - 0.276
     - 0.22
     - RWL falls with the selected wordline, so RBL stops near the detector's trip in a read instead of reaching 0 V
   * - SAE driver
     - 0.212
     - 0.007
     - 0.110
     - 0.08
     - Less SAE load in the amplifiers
   * - Array and column
     - 0.001
     - 0.045
     - 0.023
     - 0.02
     - None
   * - Sum
     - 3.70
     - 3.02
     - 3.36
     - 2.36
     -

Closing the wordline alone cannot reach 2.4 pC, because a write's 16 columns and the amplifiers' sense nodes swing fully whatever the wordline does. The control logic and the amplifiers carry 0.55 pC of the 1.0 pC cut, so all three levers are needed. Where the measured sum stays above 2.4 pC, supply_current_lean stays in signoff/pending with its figure and this budget beside it.

Control cells with their drawn junctions and wiring
---------------------------------------------------

The entries below were met when the control logic's kit cells were first simulated with their own capacitance. Figures are from single benches outside CI on the extracted array, the routed control netlist and the schematic periphery, at tt_1v80_25 unless an entry says otherwise.

Kit cells simulated without their junctions or wiring
-----------------------------------------------------

The control netlist was written from the kit's cell netlists, which are LVS netlists: their transistors carry no junction areas or perimeters, and the cells' own wiring is absent. Only the routed wires between the cells were loaded, so none of the control logic's 53 cells switched its own diffusion or wiring capacitance in any macro bench or model fit deck, and the supply bench printed 168.1 uA. The kit cells are now extracted by Magic from their drawn layouts in the kit (``icemargin/kit_cells.py``, run by ``make control``), every transistor with its junction areas and perimeters and every wire of the cell with its capacitance, and each extracted cell is checked transistor for transistor against the kit's own netlist. The bench drivers and loads use the same extracted cells. On that view the supply bench printed 193.1 uA over its alternating pairs and 195.9 uA over toggling pairs that it now also runs (each write flipping every bit of its word, each read returning the complement of the read before), both over the 180 uA row (commit c2b58f1). A copy of the same deck with each block and each control cell on its own 0 V source put 77.5 uA of the 195.9 uA in the control logic: 32.4 uA in its 18 registers, 20.9 uA in the sequencing gates with the analog loads that they drive, 13.9 uA in the three clkbuf_8 of the clock tree, 5.8 uA in the three cells of the WLEN delay chain and 4.7 uA in the 16 hold cells.

Clock tree and hold cells in the supply current
-----------------------------------------------

The clock tree reached the registers 0.49 to 0.55 ns after CLK at the slow corner, later than the inputs may change, so hold repair put a dlygate4sd3_1 on 15 inputs, and a sixteenth between the reset synchroniser and the access clear for the access register's removal check. Every one of those cells switched in every cycle. The flow now keeps clock tree synthesis off CLK (``set_cts_config -skip_nets``), so the CLK pin drives the 18 register clock pins as one net (18.7 fF of wire, about 51 fF with the pins, in that first routing; 20.8 and 53 fF once the WLEN chain and gates below were changed), with 29 ps of skew at the slow corner and 13.5 ps at the fast one, and the clock's charge is the driver's outside the macro. Hold is repaired to zero slack, not to 0.1 ns, because the inputs keep only about 0.14 ns of hold slack after routing at the slow corner, and less in the estimates before it. The access register now clears on RST_N, as the sleep register does, and its input waits for the synchroniser, so a release near an edge finds its input and output both low and no removal check is left. The block has no clock tree and no hold cells, and the supply bench printed 176.2 uA over the toggling pairs with the control logic at 58.0 uA.

The WLEN chain and the sequencing gates
---------------------------------------

With every register clocked straight from CLK, RA, SEL and WD settled 0.41 ns before WLEN started to conduct at ff_1v98_m40 (readwrite), against a 50 ps floor, so the WLEN chain lost its dlymetal6s6s_1 and keeps a dlygate4sd1_1 and a dlymetal6s4s_1. WLEN and PCH_N now come from and3b_2 and or3_2, and SEL from a dfxbp_1. WREN from an and2_2 was tried as well. It rose 64 ps after the selected wordline in a write, where the and2_4 had risen 34 ps before it, so the wordline opened ahead of the write drivers, and the array and the amplifiers drew 3.2 uA more than the smaller gate saved. WREN keeps its and2_4. With these changes the control logic draws 53.7 uA over the toggling pairs (31.2 uA in the registers, 18.9 uA in the gates, 3.6 uA in the chain), and the supply bench printed 172.6 uA over the toggling pairs and 170.3 uA over the alternating ones (commit f4b545c). RA, SEL and WD settle 0.25 ns before WLEN at ff_1v98_m40. Every control cell is slower with its own capacitance: the model's fit at tt_1v80_25 puts CLK to PCH_N at 0.819 ns and CLK to WLEN at 1.273 ns, against 0.660 and 1.097 ns in its fit on the kit's cell netlists with the clock tree and three delay cells. The read access time at ss_1v62_85 is therefore 3.595 ns (checkerboard), over the leaner read's 3.3 ns aim and inside the 5 ns row.

