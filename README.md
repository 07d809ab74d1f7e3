# icemargin

icemargin is a 256-bit single-port synchronous 6T SRAM macro on SKY130 (sky130A), built as the retention register file of a microcontroller. It holds 32 words of 8 bits in 16 rows and 16 columns behind a 2:1 column mux, and runs one read or write a cycle at up to 50 MHz from 1.62 V to 1.98 V and from -40 C to 85 C. Each storage node of its cell is pulled down by two separate nfet_01v8 fingers, the planar form of the two-fin driver of FinFET 6T cells, which gives a cell ratio of 2 and with it a wide read static noise margin. The macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 under ordinary logic rules, with its control logic in SystemVerilog, synthesised onto sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow. The array with its replica column and dummy row is drawn by a short klayout.db script under the same rules, and every macro bench simulates its extracted netlist with the routed control netlist, its extracted wire loads and its kit cells as extracted from their drawn layouts, with their junctions and their own wiring. A real-number SystemVerilog model of the macro, fitted from block simulations, is its timing view and carries the control logic's self-checking bench.

```
  CLK RST_N EN WE SLEEP A[4:0] D[7:0]                      TRIM[2:0]
         |                                                     |
  +------v-----------------------------+   TAP, LAST  +--------v-----------+
  | control logic (sky130_fd_sc_hd):   |<-------------| replica timing:    |
  | input and sleep registers, access  |              | RBL precharge,     |
  | register, reset synchroniser,      |              | detector, 7-stage  |
  | sequencing                         |              | chain, 8:1 tap mux |
  +--+------+------+-----+-----+----+--+              +--------^-----------+
     |RA    |WLEN  |PCH_N|WREN |READ|SEL, SLEEP_N               | RBL
  +--v------v---+  |     |     |    |   +----------------------+----------+
  | row decoder |  |     |     |    |   | array: 16 x 16 cells, replica   |
  | NAND-NOR,   |--+-WL[15:0], RWL ---->| column (RBL), dummy row (RWL);  |
  | WL drivers  |  |     |     |    |   | NMOS sources on VSSA            |
  +-------------+  |     |     |    |   +----+-----------------------+----+
                   v     |     |    |        | BL/BLB[15:0]          | VSSA
                 +-------+-----+----+--------v----+   +--------------v----+
                 | precharge and equaliser x16    |   | footer: switch to |
                 +------------------+-------------+   | VSS, retention    |
                 | 2:1 TG mux, write driver x8    |   | clamp (SLEEP_N)   |
                 +------------------+-------------+   +-------------------+
                 | latch sense amp, PMOS isolation| --> Q[7:0]
                 | and set-reset output latch x8, |
                 | SAE driver (TAP and READ)      |
                 +--------------------------------+
```

## Results

The array is drawn and extracted (capacitance only), and every macro figure below is from the extracted array with the routed control netlist, its extracted wire loads and its kit cells as drawn, and the rest of the periphery (footer and SAE driver included) as schematics with estimated wire loads, scaled with the corner's passives. The cell margins, the hold SNM and the sense offset are from the schematic. Every figure comes from the CI run, which ran the CI script (`.ci/run`, which runs `signoff run` on each configuration in signoff/) in a clean clone of commit 10973f5 on 2026-12-27, with an empty HOME. It ran six benches at once on an 8-core machine and took 51.0 minutes of wall time, and its sign-off 261.0 CPU-minutes summed over every run. The solver band beside a figure is the macro decks' solver settings minus a tight run of the trim read at ss_1v62_85 (`make band`, datasheet, Solver error). There the decks' settings put every delay late and the split low, so these figures are pessimistic by their band. At ff_1v98_m40 the same settings put every delay early. The macro configuration ends in SIGNOFF OPEN with its two open rows, the leaner read's access time and supply current, in signoff/pending, every fault caught, and the array configuration in SIGNOFF PASS.

| Figure | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Read SNM, mean minus 4 sigma | at least 60 mV, worst corner | 142.2 mV | sf_1v62_85 (worst) | schematic, 100 samples |
| Write margin (bitline trip), mean minus 4 sigma | at least 150 mV, worst corner | 304.6 mV | fs_1v62_m40 (worst) | schematic, 100 samples |
| Sense amplifier offset sigma, untrimmed | at most 12 mV | 5.84 mV | fs_1v62_m40 (worst) | schematic, 100 samples |
| Bitline split at sense enable, trimmed code | at least 90 mV, every corner | 423.1 mV at code 0 (solver band -3.0 mV) | ss_1v62_85 (worst) | extracted array |
| Checkerboard and inverse, 32 words at 50 MHz | zero bit errors, every corner | 0 | every corner | extracted array |
| Write and read sequence (readwrite) | zero bit errors, every corner | 0 | every corner | extracted array |
| Read access time, clock to data | at most 5 ns at ss_1v62_85 | 3.598 ns (solver band +0.075 ns) | ss_1v62_85 | extracted array |
| Average supply current, 50 MHz, alternating read and write | at most 180 uA at typical | 170.1 uA | tt_1v80_25 | extracted array |
| Array standby current, awake, with the bitlines' leakage (stretch) | at most 100 nA | 15.3 nA (18.7 nA with the default junction floor) | ff_1v98_m40 at 85 C | extracted array |
| Read SNM, mean minus 5 sigma (stretch) | at least 60 mV | 118.4 mV | sf_1v62_85 (worst) | schematic, 100 samples |
| Model access time against the transistors | within 10% at typical | 3.22% (2.220 ns against 2.155 ns) | tt_1v80_25 | model against the extracted array |
| Logic bench around the model, failures | 0 | 0 | | gate-level netlist in Icarus |
| Reset test, unknown outputs | 0 | 0 | | gate-level netlist in Icarus |
| Control logic setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 9.687 ns and 0.1187 ns | ss 100 C 1.60 V, ff -40 C 1.95 V Liberty | routed, stock OpenROAD flow |
| Control logic detailed-route violations | 0 | 0 | | routed, stock OpenROAD flow |

The project's own rows for sleep, the leaner read and the toggling supply current gate like the specification's once met. Two are open, and are listed in signoff/pending.

| Figure | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Bit errors after 1 us of sleep with the clock stopped, every cell and the first two reads after wake | 0 | 0 | every corner | extracted array |
| Array supply current in sleep, cells and bitline paths | at most 5 nA (aim 3 nA) | 3.48 nA | ff_1v98_m40 at 85 C | extracted array |
| Whole macro supply current, awake and idle (EN low, clock stopped), with each block's inputs held at one idle state by ideal sources. The wired macro, driven by its own control logic, draws more. | at most 300 nA | 30.5 nA (4.52 uA before the high-threshold periphery) | ff_1v98_m40 at 85 C | extracted array, routed control |
| Whole macro supply current in sleep | at most 30 nA (aim 10 nA) | 18.1 nA, 6.9 of it in the control logic | ff_1v98_m40 at 85 C | extracted array, routed control |
| Hold SNM in sleep at the footer's own bias, mean minus 4 sigma | at least 100 mV | 253.5 mV | fs_1v62_m40 (worst) | schematic, 100 samples |
| Footer drop during the reads and writes of readwrite | at most 20 mV | 10.66 mV | sf_1v62_85 (worst) | extracted array |
| Selected wordline to SAE, 50% to 50% | at most 0.58 ns | 0.508 ns (1.04 ns before; solver band +0.007 ns) | ss_1v62_85 | extracted array |
| Read access time, leaner read | at most 3.3 ns | 3.598 ns, open (solver band +0.075 ns) | ss_1v62_85 | extracted array |
| Average supply current, 50 MHz, alternating read and write, every bit and every Q toggling (each write flips its whole word, each read returns the complement of the read before, a new address on every edge) | at most 180 uA | 172.8 uA | tt_1v80_25 | extracted array |
| Average supply current, leaner read | at most 120 uA | 170.1 uA, open | tt_1v80_25 | extracted array |
| Bitline coupling to another column's bitline or RBL | at most 10% of its wire capacitance | 4.98% (46% before) | | extracted array |
| Array area | at most 5,000 um2 (the plan's budget) | 3,241.8 um2 | | drawn layout |

VSSA sits at 363 mV in sleep at ff_1v98_m40 and 85 C, and between 46 mV (ss_1v62_85) and 546 mV (ff_1v98_m40) at the corners' own temperatures. The leaner read has not yet cut the bitlines' swing, so the supply current stays over its 120 uA aim (design notes, "Reads still swing the bitlines nearly fully"). The control logic's kit cells, slower with their own junctions and wiring, hold the read access time at ss_1v62_85 over its 3.3 ns aim (design notes, "Control cells with their drawn junctions and wiring"). The sign-off's 261.0 CPU-minutes are still over the 200 budget of a 2-core CI machine, on which it would need about 147 minutes (datasheet, Simulation cost), and none of the solver's levers cut them without widening the band (design notes, "Newton iterations follow the step, not the tolerances").

signoff labels the macro rows "met on the schematic", because the periphery apart from the array and the control logic is schematic. The datasheet has every corner, the supply current and the sleep currents by block, the range crossings, the model's fitted parameters and the cost of each bench.

## The bit cell

FinFET 6T cells raise the cell ratio by giving each pull-down a second fin. Tanabe, Ashizawa and Oka (Investigation of SNM with Random Dopant Fluctuations for FD SGSOI and FinFET 6T SOI SRAM Cell by Three-dimensional Device Simulation, Section III, Figure 6 and Table I) report about 30% more read SNM for an area penalty of about 18% from the two-fin driver. In icemargin the fin becomes a second nfet_01v8 finger of the access device's size (0.42/0.15), drawn as its own gate over its own diffusion strip, so each pull-down pair has a ratio of 2 against its access device. The pull-ups are 0.42/0.30 to keep the write margin.

| Cell | Drawn size | Area | Read SNM at tt_1v80_25 | Read SNM at sf_1v62_85 |
|---|---|---|---|---|
| Two fingers a side (icemargin) | 2.840 um x 3.675 um | 10.44 um2 | 384.5 mV | 270.1 mV |
| One finger a side | 2.840 um x 2.975 um | 8.45 um2 | 275.8 mV | 174.3 mV |
| Second finger's gain | | +23.5% | +39.4% | +55.0% |

The sizes are those of the drawn cell (`make gds`, the tiling pitch in the array), and the read SNM is from the schematic with nominal devices (`make cell`). Three things changed from the FinFET cell:

- A fin adds drive within the fin pitch, while a planar finger adds a diffusion strip and its spacing to the cell's height, so the area penalty is 23.5% here against about 18%.
- The SNM gain is larger than the FinFET study's, because the one-finger planar cell has a ratio of 1 against its access device, where read SNM falls steeply. The gain is largest at sf_1v62_85, where the access and pull-down devices are fast and the pull-up is slow.
- The 3-D dopant statistics are replaced by the kit's mismatch model. Each finger is simulated as its own instance with its own mismatch draw, as it is drawn, so the pair averages its thresholds (about 39 mV of sigma against 55 mV for one 0.42/0.15 device).

The cell is drawn under the kit's ordinary logic rules, with no bitcell exception rules, so it is larger than a foundry bitcell of the same node.

## Getting started

You need these tools on the path: `signoff` (the project's sign-off command), ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, Magic, Netgen, KLayout, Python 3.11 with the klayout module, and the sky130A PDK under `PDK_ROOT`. `signoff` judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up (Python packages, the control logic's synthesis, place and route and its SPICE netlist, and the array's GDS) before their own work:

```
make signoff    # the main job: signoff run on every configuration in signoff/
make test       # the product tests
```

`.ci/run` runs `make test` and then `signoff run` on every configuration, and prints the sign-off's CPU time summed over its runs. A macro bench holds about 3.1 GB, because every nfet_01v8 and pfet_01v8 instance carries its own copy of the kit's model subcircuit (about 0.8 MB an instance, with only the used size bin kept), so the sign-off runs as many benches at once as there are cores, and no more than the free memory holds at 3.5 GB each. Every bench's time-out is at least twice its longest run in the CI run, where six benches ran at once on 8 cores. Two or more extra macro runs can exhaust the memory, and the kernel then ends a bench. Each macro bench log prints ngspice's account of every run (time points, rejected points, Newton iterations, setup, load, factor and solve time) and the bench's own CPU and wall time.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | An access starts on the rising edge. CLK drives the clock pins of the control logic's 18 registers directly, with no buffer inside the macro, about 53 fF with its wire, so the clock's charge is drawn by the driver outside the macro. |
| RST_N | input | Active low. Assertion is asynchronous and returns the control logic to idle (wordlines low, precharge on, awake). WLEN and WREN are low and SLEEP_N is high as soon as RST_N is, and PCH_N and SAE are low once RWL and TAP have fallen. The address, data and WE registers are not reset, so an access cut short by reset never moves to another word. They load A, D and WE at every rising edge of CLK, in reset or not, so RA, WD, SEL, SEL_N and READ are unknown after power-up until the first rising edge of CLK, and keep their values through a reset. Q is not reset either. It holds the last word read, and after power-up it is unknown until the first read. Release is synchronised to CLK, and the first two rising edges after release are ignored. The array keeps its data, except in a word whose write was cut short. |
| EN | input | Access enable, registered at the rising edge. Low means no access. |
| SLEEP | input | Retention request, registered at the rising edge. While the registered SLEEP is high no access starts (EN is ignored), precharge is off, every wordline is held low, and the footer lets the array's source rail VSSA rise to its retention bias. CLK may stop after one rising edge with SLEEP high. The first rising edge with SLEEP low ends the sleep, and an access may start on the next edge. Reset clears it at once, and SLEEP is taken only from the third rising edge after release. The array keeps its data. |
| WE | input | Write enable, registered at the rising edge. 1 writes D, 0 reads. |
| A[4:0] | input | Word address, registered at the rising edge. A[4:1] selects the row and A[0] the column of each pair. |
| D[7:0] | input | Write data, registered at the rising edge. |
| Q[7:0] | output | Read data. It changes only during a read, and holds through writes and idle cycles until the next read. |
| TRIM[2:0] | input | Replica delay code for reads, static. Code 0 is the shortest delay. A write always ends on the last tap. |
| VDD, VSS | supply | 1.62 V to 1.98 V. |

Bit i of every word is stored in columns 2i (A[0] = 0) and 2i+1 (A[0] = 1) of the row that A[4:1] selects, as the value of the cell's left storage node.

## Make targets

| Target | What it does |
|---|---|
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make test` | the product tests in `tests/` |
| `make control` | synthesises `rtl/icemargin_control.sv` with Yosys, places and routes it with the kit's stock OpenROAD flow (`flow/`), extracts the kit cells that it and the benches use from the kit's drawn layouts with Magic (`build/control/kit_cells.spice`), and writes the routed netlist with each net's extracted capacitance and those cells as `build/control/icemargin_control.spice` |
| `make model` | fits the real-number model (`model/icemargin_model.sv`) from block runs at tt_1v80_25, compares its access time with the extracted transistors on the reads of a checkerboard, and writes the fitted parameters to `model/icemargin_model_params.svh` |
| `make cell` | butterfly curves (`doc/butterfly.png`), read SNM, its sensitivity to each device's threshold, and the gain of the second pull-down finger over a one-finger sizing |
| `make mc CORNER=ss_1v62_85` | a 100-sample fixed-seed mismatch run of read SNM, write margin and sense offset, with mean, sigma and mean minus 4 and 5 sigma |
| `make trim` | the trim search at every corner, with the code and split by corner in `build/trim/codes.md` |
| `make band CORNER=ss_1v62_85` | the trim read at one corner with the macro decks' solver settings and again with tight ones (`ICEMARGIN_SOLVER=tight`, reltol 1e-4 and a 10 ps step cap), and each of its timing figures and its split from both runs with their difference, macro minus tight |
| `make plots` | every datasheet plot in `doc/` from a sign-off run (`RUN`, by default `build/signoff/icemargin`) |
| `make netlists` | types out the generated array and decoder netlists again from their scripts |
| `make gds` | draws the array into `build/layout/icemargin_array.gds`, and the bit cell with two and with one pull-down finger a side |
| `make layout` | `make gds`, then `signoff run` on `signoff/icemargin_array.toml` (DRC in KLayout's deck and Magic's full rules, LVS, capacitance extraction, the array's area, its read bench and its bitline coupling), then prints each bitline's coupling share |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; the array and the decoder are generated by the scripts beside them |
| layout/ | klayout.db script of the array, its read bench, the bitline coupling script, and the script that plots the layout pictures |
| rtl/ | control logic |
| model/ | real-number SystemVerilog model of the macro and its fitted parameters |
| benches/ | ngspice decks of the block benches, and the Icarus testbenches of the control logic |
| icemargin/ | margin extraction, waveform scoring, trim search, the macro benches (stimulus, deck writing and scoring apart), the sleep solve and sleep benches, the model fit and bench, the logic benches and flow script, and the datasheet plots |
| flow/ | Yosys script, OpenROAD flow settings, constraints and hooks of the control logic |
| signoff/ | the sign-off configurations (the macro, and the drawn array), the locked limits and the pending list |
| tests/ | product tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |
