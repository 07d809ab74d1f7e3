// icemargin real-number model

`timescale 1ns / 1fs

module icemargin_core_model (
    input  logic [4:1] RA,
    input  logic       SEL,
    input  logic       SEL_N,
    input  logic [7:0] WD,
    input  logic       WLEN,
    input  logic       PCH_N,
    input  logic       WREN,
    input  logic       SAE,
    input  logic [2:0] TRIM,
    output logic       TAP,
    output logic       LAST,
    output logic       RWL,
    output logic [7:0] Q
);

    `include "icemargin_model_params.svh"

    localparam realtime NEVER = 1.0e9;

    // stored cells, one vector of 16 columns a row
    logic [15:0] cells [0:15];

    // selected row and its timing
    logic [4:1]  row;
    logic        wordline = 1'b0;
    realtime     wordline_on_at = NEVER;
    realtime     wordline_off_at = NEVER;
    realtime     precharge_off_at = NEVER;
    logic        bitlines_free = 1'b0;

    // replica bitline detector output
    logic        fire = 1'b0;

    initial begin
        TAP = 1'b0;
        LAST = 1'b0;
        Q = 8'hxx;
    end

    // wordline and replica wordline follow WLEN
    always @(WLEN) begin
        if (WLEN === 1'b1) begin
            row = RA;
            wordline_on_at = $realtime + WORDLINE_NEAR_NS;
            wordline_off_at = NEVER;
            wordline <= #(WORDLINE_NEAR_NS) 1'b1;
            RWL <= #(RWL_RISE_NS) 1'b1;
        end else if (WLEN === 1'b0) begin
            wordline_off_at = $realtime + WORDLINE_FALL_NS;
            wordline <= #(WORDLINE_FALL_NS) 1'b0;
            RWL <= #(RWL_FALL_NS) 1'b0;
        end else begin
            row = 4'bxxxx;
            wordline <= 1'bx;
            RWL <= 1'bx;
        end
    end

    // precharge holds the bitlines and RBL while PCH_N is low
    always @(PCH_N) begin
        if (PCH_N === 1'b1) begin
            precharge_off_at = $realtime;
            bitlines_free = 1'b1;
        end else begin
            bitlines_free = 1'b0;
            if (fire !== 1'b0) fire <= #(RBL_RESTORE_NS) 1'b0;
        end
    end

    // wordline arrival at a column, near end at column 0
    function automatic realtime column_wordline(input integer column);
        column_wordline = wordline_on_at + (WORDLINE_FAR_NS - WORDLINE_NEAR_NS) * column / 15.0;
    endfunction

    // data-line split of a read: cell current into the bitline and data-line capacitance
    function automatic real split_at(input integer column, input realtime now);
        realtime open, stop;
        real split;
        open = column_wordline(column) + SPLIT_LAG_NS;
        if (precharge_off_at > open) open = precharge_off_at;
        stop = (now < wordline_off_at) ? now : wordline_off_at;
        if (!bitlines_free || stop <= open) return 0.0;
        split = CELL_CURRENT_UA * (stop - open) / BITLINE_CAP_FF;
        return (split < SPLIT_MAX_V) ? split : SPLIT_MAX_V;
    endfunction

    // replica discharge: k replica cells pull RBL down to the detector's threshold
    always @(posedge RWL) begin : replica_discharge
        real detect_ns;
        detect_ns = RBL_CAP_FF * (VDD_V - DETECTOR_V) / (REPLICA_CELLS * CELL_CURRENT_UA) + DETECTOR_NS;
        if (PCH_N === 1'b1) begin
            #(detect_ns);
            if (RWL === 1'b1 && PCH_N === 1'b1) fire = 1'b1;
        end
    end

    // tap delay of each code
    function automatic real tap_delay(input logic [2:0] code);
        case (code)
            3'd0: tap_delay = TAP_0_NS;
            3'd1: tap_delay = TAP_1_NS;
            3'd2: tap_delay = TAP_2_NS;
            3'd3: tap_delay = TAP_3_NS;
            3'd4: tap_delay = TAP_4_NS;
            3'd5: tap_delay = TAP_5_NS;
            3'd6: tap_delay = TAP_6_NS;
            3'd7: tap_delay = TAP_7_NS;
            default: tap_delay = -1.0;
        endcase
    endfunction

    // delay chain, tap mux and last tap
    always @(fire) begin
        if (fire === 1'b1) begin
            if (tap_delay(TRIM) < 0.0) TAP <= 1'bx;
            else TAP <= #(tap_delay(TRIM)) 1'b1;
            LAST <= #(LAST_NS) 1'b1;
        end else begin
            TAP <= #(TAP_FALL_NS) 1'b0;
            LAST <= #(LAST_FALL_NS) 1'b0;
        end
    end

    // sense amplifiers, one a bit
    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : sense
        always @(posedge SAE) begin : resolve
            integer column;
            logic value;
            real split, delay;
            column = 2 * bit_index + (SEL === 1'b1 ? 1 : 0);
            value = (^row === 1'bx || SEL === 1'bx || SEL === SEL_N) ? 1'bx : cells[row][column];
            split = split_at(column, $realtime);

            // The latch regenerates from the split, so its delay grows as the log of the split falls.
            if (value === 1'bx || split <= 0.0) begin
                #(SENSE_DELAY_FALL_NS);
                Q[bit_index] = 1'bx;
            end else begin
                if (split > SENSE_SPLIT_REF_V) split = SENSE_SPLIT_REF_V;
                delay = (value ? SENSE_DELAY_RISE_NS : SENSE_DELAY_FALL_NS)
                        + SENSE_TAU_NS * $ln(SENSE_SPLIT_REF_V / split);
                #(delay);
                Q[bit_index] = (SAE === 1'b1) ? value : 1'bx;
            end
        end
    end

    // writes, one a bit
    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : write
        always @(posedge WREN or posedge wordline) begin : take
            integer column;
            logic [4:1] target;
            logic data;
            if (WREN === 1'b1 && wordline === 1'b1) begin
                target = row;
                data = WD[bit_index];
                column = 2 * bit_index + (SEL === 1'b1 ? 1 : 0);
                #(WRITE_NS);

                // A write cut short leaves the cell unknown.
                if (!(WREN === 1'b1 && wordline === 1'b1)) data = 1'bx;
                if (^target === 1'bx) begin
                    for (int r = 0; r < 16; r++) cells[r][column] = 1'bx;
                end else if (SEL === 1'bx || SEL === SEL_N) begin
                    cells[target][2 * bit_index] = 1'bx;
                    cells[target][2 * bit_index + 1] = 1'bx;
                end else begin
                    cells[target][column] = data;
                end
            end
        end
    end

endmodule


module icemargin_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       SLEEP,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic [2:0] TRIM,
    output logic [7:0] Q
);

    `include "icemargin_model_params.svh"

    // control outputs at zero delay, and as the core sees them
    wire [4:1] ra_logic, ra;
    wire       sel_logic, sel, sel_n_logic, sel_n;
    wire [7:0] wd_logic, wd;
    wire       wlen_logic, wlen, pch_n_logic, pch_n, wren_logic, wren, read, sleep_n, sae;
    wire       tap, last, rwl;

    icemargin_control control (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D),
        .TAP(tap), .LAST(last), .RWL(rwl),
        .RA(ra_logic), .SEL(sel_logic), .SEL_N(sel_n_logic), .WD(wd_logic),
        .WLEN(wlen_logic), .PCH_N(pch_n_logic), .WREN(wren_logic), .READ(read), .SLEEP_N(sleep_n)
    );

    // control delays
    // The kit's functional cell models have zero delay, so the control's own delays,
    // fitted on its netlist with the macro's loads, are applied here.
    assign #(CLOCK_TO_ADDRESS_NS) ra = ra_logic;
    assign #(CLOCK_TO_ADDRESS_NS) sel = sel_logic;
    assign #(CLOCK_TO_ADDRESS_NS) sel_n = sel_n_logic;
    assign #(CLOCK_TO_DATA_NS) wd = wd_logic;
    assign #(CLOCK_TO_WLEN_NS, TAP_TO_WLEN_FALL_NS) wlen = wlen_logic;
    assign #(CLOCK_TO_PCH_N_NS, RWL_TO_PCH_N_FALL_NS) pch_n = pch_n_logic;
    assign #(CLOCK_TO_WREN_NS, LAST_TO_WREN_FALL_NS) wren = wren_logic;

    // SAE driver beside the sense amplifiers
    assign #(TAP_TO_SAE_NS, TAP_TO_SAE_FALL_NS) sae = tap & read;

    icemargin_core_model core (
        .RA(ra), .SEL(sel), .SEL_N(sel_n), .WD(wd),
        .WLEN(wlen), .PCH_N(pch_n), .WREN(wren), .SAE(sae), .TRIM(TRIM),
        .TAP(tap), .LAST(last), .RWL(rwl), .Q(Q)
    );

endmodule
