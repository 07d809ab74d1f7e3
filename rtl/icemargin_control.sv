// icemargin control logic

module icemargin_control (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       TAP,
    input  logic       LAST,
    input  logic       RWL,
    output logic [4:1] RA,
    output logic       SEL,
    output logic       SEL_N,
    output logic [7:0] WD,
    output logic       WLEN,
    output logic       PCH_N,
    output logic       WREN,
    output logic       SAE
);

    logic [4:1] a_q;
    logic [7:0] d_q;
    logic       we_q;
    logic [1:0] reset_sync;
    logic       access_clear_n;
    logic       access_q;
    logic       access_delayed;
    logic       access_mid;
    logic       a0_n;

    // input registers
    // These have no reset on purpose. A reset during an access must not move
    // the row, the column or the write data while a wordline is still high.
    always_ff @(posedge CLK) begin
        a_q  <= A[4:1];
        d_q  <= D;
        we_q <= WE;
    end

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // access clear
    // The replica tap ends a read and the last tap ends a write, whatever the trim.
    assign access_clear_n = reset_sync[1] & ~(we_q ? LAST : TAP);

    // access register
    always_ff @(posedge CLK or negedge access_clear_n) begin
        if (!access_clear_n) access_q <= 1'b0;
        else                 access_q <= EN;
    end

    // wordline enable delay
    // Hold WLEN back until RA, SEL and WD have settled from the same edge.
    (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 u_wlen_delay_a (
        .A(access_q), .X(access_mid)
    );
    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 u_wlen_delay_b (
        .A(access_mid), .X(access_delayed)
    );

    // sequencing gates
    (* keep *) sky130_fd_sc_hd__and2_4 u_wlen (
        .A(access_q), .B(access_delayed), .X(WLEN)
    );
    (* keep *) sky130_fd_sc_hd__and2_4 u_wren (
        .A(WLEN), .B(we_q), .X(WREN)
    );
    (* keep *) sky130_fd_sc_hd__or2_4 u_pch_n (
        .A(access_q), .B(RWL), .X(PCH_N)
    );
    (* keep *) sky130_fd_sc_hd__and2b_4 u_sae (
        .A_N(we_q), .B(TAP), .X(SAE)
    );

    // column select registers
    // SEL and SEL_N each come from their own dfxtp_4, with no buffer after the
    // register, because a buffered SEL settled only as WLEN rose at tt and ff.
    (* keep *) sky130_fd_sc_hd__inv_1 u_a0_n (
        .A(A[0]), .Y(a0_n)
    );
    (* keep *) sky130_fd_sc_hd__dfxtp_4 u_sel (
        .CLK(CLK), .D(A[0]), .Q(SEL)
    );
    (* keep *) sky130_fd_sc_hd__dfxtp_4 u_sel_n (
        .CLK(CLK), .D(a0_n), .Q(SEL_N)
    );

    // row address and write data
    assign RA = a_q;
    assign WD = d_q;

endmodule
