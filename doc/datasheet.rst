icemargin datasheet
===================

icemargin is a 256-bit single-port synchronous SRAM of 32 words of 8 bits on SKY130. Every figure below comes from the schematic with estimated wire loads, because no block is drawn yet. Each table names the run that made it.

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

The corners of every table are tt_1v80_25 (tt, 1.80 V, 25 C), ss_1v62_85 (ss, 1.62 V, 85 C), ff_1v98_m40 (ff, 1.98 V, -40 C), sf_1v62_m40 (sf, 1.62 V, -40 C) and fs_1v62_85 (fs, 1.62 V, 85 C).

Operation
---------

An access starts on the rising edge of CLK when EN is high. A, D and WE are registered on the same edge. The access register sets, PCH_N turns the bitline precharge off, and after two kit delay cells WLEN opens the addressed wordline and the replica wordline RWL together. In a read, the replica bitline fires a detector whose delay chain gives TAP at the code on TRIM. TAP raises SAE, the sense amplifiers resolve the data lines, and the set-reset latch behind each amplifier drives Q. In a write, the drivers pull the data line of each 0 low while WREN is high, and the access ends on LAST, the end of the chain, whatever TRIM says. TAP or LAST clears the access register, so WLEN falls, and precharge returns once RWL has fallen.

After RST_N is released, the first two rising edges are ignored and the third starts an access. A reset asserted during an access ends it at once. The addressed word of a write cut short by reset holds unknown data, and every other word keeps its contents.

Timing and current
------------------

From the CI run named in the README. Access time is the worst over both checkerboards, and each separation is the smallest over every access of the checkerboards and readwrite.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Split (mV)
     - Access (ns)
     - Checkerboard errors
     - Inverse errors
     - readwrite errors
     - PCH_N off to WL (ns)
     - WL off to PCH_N on (ns)
     - Settle to WLEN (ns)
     - Settle to WREN (ns)
   * - tt_1v80_25
     - 0
     - 1565
     - 1.87
     - 0
     - 0
     - 0
     - 0.451
     - 0.319
     - 0.257
     - 0.495
   * - ss_1v62_85
     - 0
     - 1325
     - 2.91
     - 0
     - 0
     - 0
     - 0.723
     - 0.470
     - 0.443
     - 0.799
   * - ff_1v98_m40
     - 0
     - 1796
     - 1.30
     - 0
     - 0
     - 0
     - 0.294
     - 0.234
     - 0.176
     - 0.360
   * - sf_1v62_m40
     - 0
     - 1591
     - 2.58
     - 0
     - 0
     - 0
     - 0.607
     - 0.465
     - 0.337
     - 0.685
   * - fs_1v62_85
     - 0
     - 1124
     - 2.35
     - 0
     - 0
     - 0
     - 0.617
     - 0.381
     - 0.360
     - 0.658

In the same run the average supply current at tt_1v80_25, alternating write and read at 50 MHz, is 121.6 uA (supply_current), and the array's standby leakage at ff, 1.98 V and 85 C is 13.5 nA (leakage).

Cell margins
------------

The read butterfly at tt_1v80_25 with nominal devices is shown below, plotted by ``make cell``. Read SNM is the side of the smaller lobe's largest square, with both bitlines and the wordline at VDD. Write margin is the bitline voltage at which the cell flips as one bitline falls slowly with the wordline at VDD, on the weaker side.

From the same CI run, 100 mismatch samples at each corner with signoff's fixed seeds.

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
     - 5.17
   * - ss_1v62_85
     - 339.0
     - 23.0
     - 246.9
     - 223.9
     - 538.4
     - 42.1
     - 369.8
     - 5.08
   * - ff_1v98_m40
     - 354.9
     - 24.3
     - 257.6
     - 233.3
     - 876.2
     - 41.5
     - 710.1
     - 5.19
   * - sf_1v62_m40
     - 270.6
     - 21.5
     - 184.8
     - 163.3
     - 698.2
     - 54.9
     - 478.5
     - 5.47
   * - fs_1v62_85
     - 365.8
     - 23.2
     - 272.9
     - 249.7
     - 480.7
     - 43.1
     - 308.3
     - 4.80

.. image:: butterfly.png

Read and write waveforms
------------------------

The plot shows a read of word 1 (0xAA) followed by a write of 0x55 to the same word, from readwrite at tt_1v80_25 on the schematic in the CI run, plotted by ``make plots`` (icemargin/plot_waves.py). Q0 falls to the stored 0 in the read and holds through the write, while DLB0 is pulled to 0 V.

.. image:: readwrite.png

Range crossings
---------------

The shortest benches were also run once at the crossings of the supply and temperature ranges that the corners leave out, with ``signoff sim ... --at``. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Condition
     - Result
   * - trim
     - ss, 1.62 V, -40 C
     - code 0, split 1572 mV
   * - trim
     - ff, 1.62 V, 85 C
     - code 0, split 1431 mV
   * - sense_offset, 20 samples
     - ss, 1.62 V, -40 C
     - sigma 5.35 mV
   * - sense_offset, 20 samples
     - ff, 1.62 V, 85 C
     - sigma 4.54 mV
   * - cell_snm and cell_write, 20 samples
     - ss, 1.62 V, -40 C
     - read SNM 340.0 mV mean, 20.4 mV sigma; write margin 535.2 mV mean, 48.9 mV sigma
   * - cell_snm and cell_write, 20 samples
     - ff, 1.62 V, 85 C
     - read SNM 261.2 mV mean, 22.0 mV sigma; write margin 658.2 mV mean, 49.9 mV sigma

The trim crossings ran before the macro benches changed to gear integration without an operating point (see the design notes).

Simulation cost
---------------

Each macro bench runs its trim search and then its main run, one ngspice process at a time, on one thread. The CPU times are those of the ngspice processes in the first clean-clone CI run of the same circuits, made before the waveform precision fix, where six runs shared an 8-core machine. The wall times are whole benches in that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (min)
     - Wall (min)
     - Peak memory (GB)
   * - trim
     - tt_1v80_25
     - 0.3
     - under 1
     - 2.9
   * - readwrite
     - tt_1v80_25
     - 6.7
     - 7
     - 2.9
   * - checkerboard
     - tt_1v80_25
     - 19.1
     - 23
     - 3.0
   * - checkerboard
     - ff_1v98_m40
     - 21.5
     - 26
     - 3.0
   * - checkerboard
     - sf_1v62_m40
     - 25.7
     - 30
     - 3.0

The checkerboards at the cold corners take longer than the 25 minutes that the plan allows a run, so their benches carry a 45-minute limit. Alone on the machine, checkerboard at ff_1v98_m40 took 22.4 minutes. That CI run took 49 minutes of wall time, and the run named in the README 44 minutes.
