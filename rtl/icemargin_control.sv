// icemargin control logic

module icemargin_control (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       SLEEP,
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
    output logic       READ,
    output logic       SLEEP_N
);

    logic [4:1] a_q;
    logic [7:0] d_q;
    logic       we_q;
    logic [1:0] reset_sync;
    logic       access_clear_n;
    logic       access_q;
    logic       access_delayed;
    logic       access_mid;
    logic       sel_q;
    logic       sel_q_n;
    logic       sleep_q;
    logic       read_tap;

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

    // sleep register
    // Reset wakes the macro at once. SLEEP is taken only after the synchroniser
    // has released, so a release near an edge cannot leave the footer half on.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) sleep_q <= 1'b0;
        else        sleep_q <= SLEEP & reset_sync[1];
    end

    // access clear
    // The replica tap ends a read and the last tap ends a write, whatever the trim.
    assign access_clear_n = RST_N & ~(we_q ? LAST : TAP);

    // access register
    // No access starts on the edge that enters sleep or on the edge that leaves it.
    // Like the sleep register, it clears on RST_N and takes EN only once the
    // synchroniser has released, so a release near an edge finds D and Q both low.
    always_ff @(posedge CLK or negedge access_clear_n) begin
        if (!access_clear_n) access_q <= 1'b0;
        else                 access_q <= EN & ~SLEEP & ~sleep_q & reset_sync[1];
    end

    // wordline enable delay
    // Hold WLEN back until RA, SEL and WD have settled from the same edge. The
    // rise of SEL into the mux gates settles last. With every register clocked
    // straight from CLK, two delay cells leave 0.25 ns at ff_1v98_m40.
    (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 u_wlen_delay_a (
        .A(access_q), .X(access_mid)
    );
    (* keep *) sky130_fd_sc_hd__dlymetal6s4s_1 u_wlen_delay_b (
        .A(access_mid), .X(access_delayed)
    );

    // sequencing gates
    // A read's TAP closes the wordlines at once, without waiting for the access
    // register's clear; a write still ends on LAST through the clear. WLEN and
    // PCH_N come from x2 gates to switch less charge. WREN keeps its x4, because
    // an x2 raised it after the selected wordline and cost more than it saved.
    (* keep *) sky130_fd_sc_hd__and2b_1 u_read_tap (
        .A_N(we_q), .B(TAP), .X(read_tap)
    );
    (* keep *) sky130_fd_sc_hd__and3b_2 u_wlen (
        .A_N(read_tap), .B(access_q), .C(access_delayed), .X(WLEN)
    );
    (* keep *) sky130_fd_sc_hd__and2_4 u_wren (
        .A(WLEN), .B(we_q), .X(WREN)
    );
    (* keep *) sky130_fd_sc_hd__or3_2 u_pch_n (
        .A(access_q), .B(RWL), .C(sleep_q), .X(PCH_N)
    );

    // read flag and sleep output
    // SAE is made from TAP and READ beside the sense amplifiers. TAP fires in
    // writes too, so READ holds SAE low through every write.
    (* keep *) sky130_fd_sc_hd__inv_2 u_read (
        .A(we_q), .Y(READ)
    );
    (* keep *) sky130_fd_sc_hd__inv_4 u_sleep_n (
        .A(sleep_q), .Y(SLEEP_N)
    );

    // column select register
    // SEL and SEL_N come from one dfxbp_1, so no A[0] edge near CLK can leave them
    // equal for a cycle. Q drives SEL_N and Q_N drives SEL, each through an inv_4,
    // because the register's own outputs rose too slowly into the 32 mux gates.
    (* keep *) sky130_fd_sc_hd__dfxbp_1 u_sel (
        .CLK(CLK), .D(A[0]), .Q(sel_q), .Q_N(sel_q_n)
    );
    (* keep *) sky130_fd_sc_hd__inv_4 u_sel_drive (
        .A(sel_q_n), .Y(SEL)
    );
    (* keep *) sky130_fd_sc_hd__inv_4 u_sel_n_drive (
        .A(sel_q), .Y(SEL_N)
    );

    // row address and write data
    assign RA = a_q;
    assign WD = d_q;

endmodule
