# icemargin

icemargin is a 256-bit single-port synchronous 6T SRAM macro on SKY130 (sky130A), built as the retention register file of a microcontroller. It holds 32 words of 8 bits in 16 rows and 16 columns behind a 2:1 column mux, and runs one read or write a cycle at up to 50 MHz from 1.62 V to 1.98 V and from -40 C to 85 C. Each storage node of its cell is pulled down by two separate nfet_01v8 fingers, the planar form of the two-fin driver of FinFET 6T cells, which gives a cell ratio of 2 and with it a wide read static noise margin. The macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 under ordinary logic rules, with its control logic in SystemVerilog synthesised onto sky130_fd_sc_hd.

```
     CLK RST_N EN WE A[4:0] D[7:0]                         TRIM[2:0]
         |                                                     |
  +------v-----------------------------+   TAP, LAST  +--------v-----------+
  | control logic (sky130_fd_sc_hd):   |<-------------| replica timing:    |
  | input registers, access register,  |              | RBL precharge,     |
  | reset synchroniser, sequencing     |              | detector, 7-stage  |
  +--+------+------+-----+-----+----+--+              | chain, 8:1 tap mux |
     |RA    |WLEN  |PCH_N|WREN |SAE |SEL              +--------^-----------+
  +--v------v---+  |     |     |    |                          | RBL
  | row decoder |  |     |     |    |   +----------------------+----------+
  | NAND-NOR,   |--+-WL[15:0], RWL ---->| array: 16 x 16 cells, replica   |
  | WL drivers  |  |     |     |    |   | column (RBL), dummy row (RWL)   |
  +-------------+  |     |     |    |   +----+----------------------------+
                   v     |     |    |        | BL/BLB[15:0]
                 +-------+-----+----+--------v----+
                 | precharge and equaliser x16    |
                 +------------------+-------------+
                 | 2:1 TG mux, write driver x8    | DL/DLB[7:0]
                 +------------------+-------------+
                 | latch sense amp, PMOS isolation| --> Q[7:0]
                 | and set-reset output latch x8  |
                 +--------------------------------+
```

## Results

Every figure below is from the schematic with estimated wire loads, because no block is drawn yet. They come from the CI script (`.ci/run`, which runs `signoff run` on signoff/icemargin.toml) in a clean clone on 2026-12-25. Rows that the specification gives on the extracted array are met here on the schematic only, and stay open in signoff/pending until the array is drawn.

| Figure | Specification | Result | Corner | Source |
|---|---|---|---|---|
| Read SNM, mean minus 4 sigma | at least 60 mV, worst corner | 184.8 mV | sf_1v62_m40 (worst) | schematic, 100 samples |
| Write margin (bitline trip), mean minus 4 sigma | at least 150 mV, worst corner | 308.3 mV | fs_1v62_85 (worst) | schematic, 100 samples |
| Sense amplifier offset sigma, untrimmed | at most 12 mV | 5.47 mV | sf_1v62_m40 (worst) | schematic, 100 samples |
| Bitline split at sense enable, trimmed code | at least 90 mV, every corner | 1124 mV at code 0 | fs_1v62_85 (worst) | schematic; the specification asks for the extracted array |
| Checkerboard and inverse, 32 words at 50 MHz | zero bit errors, every corner | 0 | every corner | schematic |
| Write and read sequence (readwrite) | zero bit errors, every corner | 0 | every corner | schematic |
| Read access time, clock to data | at most 5 ns at ss_1v62_85 | 2.91 ns | ss_1v62_85 | schematic; the specification asks for the extracted array |
| Average supply current, 50 MHz, alternating read and write | at most 180 uA at typical | 121.6 uA | tt_1v80_25 | schematic |
| Array standby leakage (stretch) | at most 100 nA | 13.5 nA | ff_1v98_m40 at 85 C | schematic |
| Read SNM, mean minus 5 sigma (stretch) | at least 60 mV | 163.3 mV | sf_1v62_m40 (worst) | schematic, 100 samples |
| Model access time against the transistors | within 10% at typical | not built yet | | |

The datasheet (doc/datasheet.rst) has every corner.

## Getting started

You need these tools on the path: `signoff` (the project's sign-off command), ngspice 45, Yosys with read_slang, Python 3.11, and the sky130A PDK under `PDK_ROOT`. `signoff` judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up (Python packages, the control logic's synthesis and its SPICE netlist) before their own work:

```
make signoff    # the main job: signoff run on every configuration in signoff/
make test       # the product tests
```

`.ci/run` runs `make test` and then `signoff run` on every configuration. The macro benches hold about 3 GB each, so the sign-off runs six at a time.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | An access starts on the rising edge. |
| RST_N | input | Active low. Assertion is asynchronous and returns the control logic to idle (wordlines low, precharge on). The address, data and WE registers are not reset, so an access cut short by reset never moves to another word. Release is synchronised to CLK, and the first two rising edges after release are ignored. The array keeps its data, except in a word whose write was cut short. |
| EN | input | Access enable, registered at the rising edge. Low means no access. |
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
| `make control` | synthesises `rtl/icemargin_control.sv` with Yosys and writes `build/control/icemargin_control.spice` from the kit's cell netlists |
| `make cell` | butterfly curves (`doc/butterfly.png`), read SNM, its sensitivity to each device's threshold, and the gain of the second pull-down finger over a one-finger sizing |
| `make mc CORNER=ss_1v62_85` | a 100-sample fixed-seed mismatch run of read SNM, write margin and sense offset, with mean, sigma and mean minus 4 and 5 sigma |
| `make trim` | the trim search at every corner, with the code and split by corner in `build/trim/codes.md` |
| `make plots` | plots doc/readwrite.png from the sign-off run's readwrite at typical |
| `make netlists` | types out the generated array and decoder netlists again from their scripts |

The drawn array (`make layout`) and the real-number model (`make model`) are not built yet. `signoff/pending` lists them with every other open item.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; the array and the decoder are generated by the scripts beside them |
| rtl/ | control logic |
| benches/ | ngspice decks of the block benches |
| icemargin/ | margin extraction, waveform scoring, trim search and the macro bench runner |
| flow/ | Yosys script of the control logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | product tests, with inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes and plots |
