# icemargin real-number model

The model describes the macro by its equations, in SystemVerilog that Icarus Verilog runs. `icemargin_model` has the macro's ports. It instantiates the synthesised control logic (build/control/icemargin_control_synth.v on the kit's functional cell models), the SAE driver as TAP and READ behind the fitted TAP_TO_SAE delays, and `icemargin_core_model`, which stands for the row decoder, the array with its replica column and dummy row, the precharge, the column mux and write drivers, the sense amplifiers and the replica timing. The kit's functional cell models have zero delay, so `icemargin_model` applies the control's own delays between the control and the core.

Every timing value is a real parameter in `icemargin_model_params.svh`, which the fit writes from block simulations. The copy in this folder was written at tt_1v80_25. The model bench writes its own copy at its own corner and puts that folder first on the include path.

## Compiling

```
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I model \
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v \
  build/control/icemargin_control_synth.v model/icemargin_model.sv your_bench.sv
```

From Python, `icemargin.icarus.compile_sources` and `icemargin.icarus.run` do the same and raise on a missing tool or file, a compile error or a run error.

## Core ports

| Port | Direction | Function |
|---|---|---|
| RA[4:1] | input | Registered row address. |
| SEL, SEL_N | input | Column of each pair (SEL high selects column 2i+1). |
| WD[7:0] | input | Registered write data. |
| WLEN | input | Wordline enable. |
| PCH_N | input | Precharge, active low. |
| WREN | input | Write drivers enabled. |
| SAE | input | Sense enable, TAP and READ from the SAE driver. |
| TRIM[2:0] | input | Replica delay code. |
| TAP, LAST | output | Replica tap at the code, and the last tap. |
| RWL | output | Replica wordline. |
| Q[7:0] | output | Read data. |

The cells are held in `cells[row][column]`, and a bench can set them by hierarchical assignment before the first access. Bit i of word w lives in row w[4:1], column 2i + w[0].

## Equations

A rising WLEN opens the row that RA selects. The wordline reaches column c at

    t_wl(c) = t_WLEN + WORDLINE_NEAR_NS + (WORDLINE_FAR_NS - WORDLINE_NEAR_NS) c / 15

and each open cell pulls its bitline and data line with its read current, so the data-line split is

    split(t) = min(CELL_CURRENT_UA (t - t_open) / BITLINE_CAP_FF, SPLIT_MAX_V)

where t_open is the later of t_wl(c) + SPLIT_LAG_NS and the precharge release. The split stops growing when the wordline falls, and falls to zero when PCH_N goes low.

RWL rises RWL_RISE_NS after WLEN, and REPLICA_CELLS replica cells discharge RBL. The detector output rises at

    t_fire = t_RWL + RBL_CAP_FF (VDD_V - DETECTOR_V) / (REPLICA_CELLS CELL_CURRENT_UA) + DETECTOR_NS

TAP follows after TAP_n_NS for code n, and LAST after LAST_NS. When PCH_N falls, the detector output falls RBL_RESTORE_NS later, then TAP and LAST after TAP_FALL_NS and LAST_FALL_NS, which releases the control's access clear.

On the rising edge of SAE each amplifier resolves its split s after

    t_Q = SENSE_DELAY_RISE_NS (or SENSE_DELAY_FALL_NS) + SENSE_TAU_NS ln(SENSE_SPLIT_REF_V / s)

with s clamped at SENSE_SPLIT_REF_V. A split of zero, an unknown cell or an SAE that falls before the latch resolves gives an unknown Q. Q is unknown from power-up until the first read, and changes only in reads.

A write takes the selected cells to WD once the wordline and WREN have both been high for WRITE_NS. A write cut short (by reset, for example) leaves those cells unknown.

## Fit

The model bench (`python3 -m icemargin.model_bench`, bench `model` in signoff/icemargin.toml) runs four short ngspice decks at its corner through the kit's models and the cells that signoff supplies, and fits every parameter from them.

| Deck | Circuit | Parameters |
|---|---|---|
| model_cell | one cell cut from the extracted array, wordline open, both bitlines held at VDD | CELL_CURRENT_UA |
| model_core | the macro without its control logic (decoder, extracted array, precharge, columns, replica, amplifiers as load), driven through kit buffers as the control drives it; a read of word 31, then a write of its complement | wordline, RWL, split, replica, detector, tap, restore and write parameters |
| model_control | the routed control netlist on its kit cells as extracted from their drawn layouts, with the macro's periphery as its load and RBL driven, so TAP and LAST come from the replica block; a read, then a write | the control delays |
| model_sense | 16 amplifiers, one a split and data value, from data lines charged to the split on the fitted bitline capacitance | SENSE_* |

The bench then runs the trim search (the same function as every macro bench), reads all 32 words of the checkerboard on the model in Icarus and on the transistors with the extracted array, and takes the access time of every bit that changes from CLK at 50% to Q at 50%. It prints the worst absolute difference as `access_error_pct`.

## Caveats

- The array is extracted with capacitance only, so a wordline is one node. WORDLINE_FAR_NS differs from WORDLINE_NEAR_NS only by the difference in when the split starts at columns 1 and 15.
- DETECTOR_V is the RBL level at which the detector output starts to rise, not the detector's static trip point. RBL falls about 9 V/ns at tt, and DETECTOR_NS holds what the linear discharge leaves out.
- The tap delays of codes 1 to 7 add the chain's delay from the detector to the tap to the tap gates' delay measured at code 0. Tap 0 has its own gate and taps 1 to 7 share two others, so these are about 0.05 ns short at ss_1v62_85.
- The control delays are taken from one read and one write. The model applies the read's TAP to WLEN fall to writes as well, where WLEN really falls through the access register's clear on LAST.
- The model has the SLEEP port and its control logic, and its core holds every cell through a sleep. VSSA, the footer and the retention bias are not modelled.
