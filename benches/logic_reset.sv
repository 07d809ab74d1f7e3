// icemargin control reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam realtime PERIOD = 20.0;
    localparam realtime SAMPLE = 0.25;
    localparam realtime ACCESS_CHECK = 5.0;
    localparam realtime END_TIME = 260.0;

    logic       CLK;
    logic       RST_N;
    logic       EN;
    logic       WE;
    logic       SLEEP;
    logic [4:0] A;
    logic [7:0] D;
    logic [2:0] TRIM;
    wire  [7:0] Q;

    icemargin_model dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D), .TRIM(TRIM), .Q(Q)
    );

    // times at which each rule of the RST_N row comes into force
    logic clocked = 1'b0;       // a rising edge of CLK has passed since power-up
    logic returns_low = 1'b0;   // RWL and TAP have fallen since RST_N was asserted
    logic read_done = 1'b0;     // the first read has had its access time
    integer samples = 0;

    // first failure of each output bit
    string reported [$];

    task automatic fail(input string name, input string rule, input logic value);
        foreach (reported[index])
            if (reported[index] == name) return;
        reported.push_back(name);
        $display("unknown: %s is %b at %.2f ns, %s", name, value, $realtime, rule);
    endtask

    task automatic wrong(input string name, input string rule, input logic value);
        $display("wrong: %s is %b at %.2f ns, %s", name, value, $realtime, rule);
    endtask

    // known, and low where the rule needs it
    task automatic check_bit(input string name, input logic value, input string rule, input bit low);
        if (value !== 1'b0 && value !== 1'b1) fail(name, rule, value);
        else if (low && value !== 1'b0) wrong(name, rule, value);
    endtask

    task automatic check_bus(input string name, input logic [7:0] value, input integer width,
                             input integer first, input string rule);
        for (int index = 0; index < width; index++)
            check_bit($sformatf("%s[%0d]", name, index + first), value[index], rule, 1'b0);
    endtask

    // track when the rules apply
    always @(posedge CLK) clocked <= 1'b1;
    always @(posedge RST_N) returns_low = 1'b0;
    always @(dut.rwl or dut.tap or RST_N)
        if (RST_N === 1'b0 && dut.rwl === 1'b0 && dut.tap === 1'b0) returns_low = 1'b1;

    // sample every output
    initial begin
        #(0.1);
        while ($realtime < END_TIME) begin
            samples++;
            if (RST_N === 1'b0) begin
                check_bit("WLEN", dut.control.WLEN, "RST_N is low", 1'b1);
                check_bit("WREN", dut.control.WREN, "RST_N is low", 1'b1);
                check_bit("SLEEP_N", dut.control.SLEEP_N, "RST_N is low", 1'b0);
                if (dut.control.SLEEP_N === 1'b0) wrong("SLEEP_N", "RST_N is low", dut.control.SLEEP_N);
                if (returns_low) begin
                    check_bit("PCH_N", dut.control.PCH_N, "RST_N is low and RWL and TAP have fallen", 1'b1);
                    check_bit("SAE", dut.sae, "RST_N is low and RWL and TAP have fallen", 1'b1);
                end
            end
            if (clocked) begin
                check_bus("RA", {4'b0, dut.control.RA}, 4, 1, "after the first rising edge of CLK");
                check_bus("WD", dut.control.WD, 8, 0, "after the first rising edge of CLK");
                check_bit("SEL", dut.control.SEL, "after the first rising edge of CLK", 1'b0);
                check_bit("SEL_N", dut.control.SEL_N, "after the first rising edge of CLK", 1'b0);
                check_bit("READ", dut.control.READ, "after the first rising edge of CLK", 1'b0);
                check_bit("SLEEP_N", dut.control.SLEEP_N, "after the first rising edge of CLK", 1'b0);
            end
            if (read_done) check_bus("Q", Q, 8, 0, "after the first read");
            #(SAMPLE);
        end
    end

    // clock from the first edge
    task automatic run_clock();
        CLK = 1'b0;
        #(PERIOD / 2 - 3.0);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    // power-up, reset and the first accesses
    initial begin
        {CLK, RST_N, EN, WE, SLEEP, A, D, TRIM} = 'x;
        $display("power-up with every input unknown");

        // assert reset with everything else unknown
        #(2.0);
        RST_N = 1'b0;
        $display("RST_N asserted at %.2f ns", $realtime);

        // offer a write through reset, which must not start
        #(1.0);
        TRIM = 3'd0;
        SLEEP = 1'b1;
        EN = 1'b1;
        WE = 1'b1;
        A = 5'd21;
        D = 8'hA5;
        fork
            run_clock();
        join_none

        // release between edges at 75 ns; the edges at 90 and 110 ns are ignored
        #(72.0);
        SLEEP = 1'b0;
        RST_N = 1'b1;
        $display("RST_N released at %.2f ns", $realtime);

        // write word 21 at 130 ns and read it at 150 ns
        @(posedge CLK);
        @(posedge CLK);
        #(0.5);
        EN = 1'b1;
        WE = 1'b1;
        A = 5'd21;
        D = 8'hA5;
        @(posedge CLK);
        #(0.5);
        WE = 1'b0;
        @(posedge CLK);
        #(0.5);
        EN = 1'b0;
        #(ACCESS_CHECK - 0.5);
        read_done = 1'b1;
        $display("first read done at %.2f ns, Q = %h", $realtime, Q);

        // assert reset again while asleep, with data known
        SLEEP = 1'b1;
        @(posedge CLK);
        #(5.0);
        RST_N = 1'b0;
        $display("RST_N asserted asleep at %.2f ns", $realtime);
        #(30.0);
        SLEEP = 1'b0;
        RST_N = 1'b1;
        $display("RST_N released at %.2f ns", $realtime);
    end

    // end of test
    initial begin
        #(END_TIME);
        $display("checked %0d samples", samples);
        $display("reset test done");
        $finish;
    end

endmodule
