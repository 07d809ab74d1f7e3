// icemargin control logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam realtime PERIOD = 20.0;
    localparam realtime FIRST_EDGE = 10.0;
    localparam realtime LATE_INPUT = 0.5;
    localparam realtime ACCESS_CHECK = 5.0;
    localparam realtime BEFORE_EDGE = 0.2;
    localparam integer  RANDOM_CYCLES = 400;
    localparam integer  SEED = 20261225;

    typedef enum {READ, WRITE, IDLE} kind_t;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN;
    logic       WE;
    logic       SLEEP = 1'b0;
    logic [4:0] A;
    logic [7:0] D;
    logic [2:0] TRIM;
    wire  [7:0] Q;

    icemargin_model dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D), .TRIM(TRIM), .Q(Q)
    );

    // reference memory and the word Q must hold
    logic [7:0] memory [0:31];
    bit         known [0:31];
    logic [7:0] q_expected;
    bit         q_known = 0;

    string  case_name = "power-up";
    integer failures = 0;
    integer reads_checked = 0;
    integer holds_checked = 0;
    integer wlen_rises = 0;
    integer random_state = SEED;

    // clock, which a case may stop
    bit clock_stopped = 0;
    initial begin
        #(FIRST_EDGE);
        forever begin
            if (clock_stopped) wait (!clock_stopped);
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // wordline enables
    always @(posedge dut.control.WLEN) wlen_rises++;

    task automatic fail(input string what);
        failures++;
        $display("fail: %s: %s at %.2f ns", case_name, what, $realtime);
    endtask

    function automatic string kind_name(input kind_t kind);
        case (kind)
            READ: kind_name = "read";
            WRITE: kind_name = "write";
            default: kind_name = "idle";
        endcase
    endfunction

    // Q at access time and again just before the next edge
    task automatic check_cycle(input string label, input logic [7:0] expected, input bit check_q,
                               input integer rises_before, input integer rises_expected, input bit is_read);
        #(0.1 + ACCESS_CHECK);
        if (check_q) begin
            if (Q !== expected) fail($sformatf("%s: Q is %h at access time, expected %h", label, Q, expected));
            if (is_read) reads_checked++;
            else holds_checked++;
        end
        #(PERIOD - ACCESS_CHECK - BEFORE_EDGE);
        if (check_q) begin
            if (Q !== expected) fail($sformatf("%s: Q is %h before the next edge, expected %h", label, Q, expected));
            holds_checked++;
        end
        if (rises_expected >= 0 && wlen_rises - rises_before != rises_expected)
            fail($sformatf("%s: WLEN rose %0d times, expected %0d", label, wlen_rises - rises_before,
                           rises_expected));
    endtask

    // Drive one access for the next edge. An idle cycle takes WE from bit 0 of its data, so
    // that some idle cycles offer a write that EN must hold off.
    task automatic drive(input kind_t kind, input logic [4:0] word, input logic [7:0] data);
        EN = (kind != IDLE);
        WE = (kind == WRITE) || (kind == IDLE && data[0]);
        A = word;
        D = data;
    endtask

    // One cycle: called 0.5 ns after an edge, it drives the inputs, lets the next edge take them,
    // and returns 0.5 ns after that edge. An ignored cycle must not start an access.
    task automatic access(input kind_t kind, input logic [4:0] word, input logic [7:0] data,
                          input bit performed = 1, input realtime reset_at = -1.0,
                          input realtime release_at = -1.0, input bit check_q = 1);
        string label;
        integer rises;
        label = $sformatf("%s of word %0d", kind_name(kind), word);
        if (!performed) label = {label, ", ignored"};
        drive(kind, word, data);

        // snapshot just before the edge
        #(PERIOD - LATE_INPUT - 0.1);
        rises = wlen_rises;

        // update the reference at the edge
        if (performed && kind == WRITE) begin
            memory[word] = data;
            known[word] = (reset_at < 0.0);
        end
        if (performed && kind == READ && reset_at < 0.0) begin
            if (!known[word]) fail($sformatf("%s: the bench reads a word it does not know", label));
            q_expected = memory[word];
            q_known = 1;
        end
        if (reset_at >= 0.0 && kind == READ) q_known = 0;
        fork
            check_cycle(label, q_expected, check_q && q_known && reset_at < 0.0, rises,
                        (performed && kind != IDLE) ? 1 : ((performed || check_q) ? 0 : -1), kind == READ);
        join_none

        // reset inside the access
        if (reset_at >= 0.0) begin
            fork
                begin
                    #(0.1 + reset_at);
                    RST_N = 1'b0;
                    #(release_at - reset_at);
                    RST_N = 1'b1;
                end
            join_none
        end
        #(0.1 + LATE_INPUT);
    endtask

    // read every word that the reference knows
    task automatic read_all(input string why);
        case_name = why;
        $display("case: %s", why);
        for (int word = 0; word < 32; word++)
            if (known[word]) access(READ, word, 8'h00);
    endtask

    // asleep: no wordline, precharge off, the footer's switch open
    task automatic check_asleep(input string label);
        if (dut.control.SLEEP_N !== 1'b0) fail($sformatf("%s: SLEEP_N is %b while asleep", label, dut.control.SLEEP_N));
        if (dut.control.PCH_N !== 1'b1) fail($sformatf("%s: PCH_N is %b while asleep", label, dut.control.PCH_N));
        if (dut.control.WLEN !== 1'b0) fail($sformatf("%s: WLEN is %b while asleep", label, dut.control.WLEN));
    endtask

    task automatic check_awake(input string label);
        if (dut.control.SLEEP_N !== 1'b1) fail($sformatf("%s: SLEEP_N is %b while awake", label, dut.control.SLEEP_N));
    endtask

    // One cycle with SLEEP high: the offered access is ignored and the macro sleeps from this edge.
    task automatic sleeping(input kind_t kind, input logic [4:0] word, input logic [7:0] data);
        SLEEP = 1'b1;
        access(kind, word, data, 0);
        check_asleep($sformatf("%s of word %0d offered asleep", kind_name(kind), word));
    endtask

    // Stop the clock after an edge, hold it for the given time, and restart it with an edge
    // that takes the inputs then set; returns 0.5 ns after that edge.
    task automatic stop_clock(input realtime hold, input bit sleep_at_restart,
                              input kind_t kind, input logic [4:0] word, input logic [7:0] data);
        integer rises;
        clock_stopped = 1;
        #(PERIOD - LATE_INPUT + hold);
        check_asleep("clock stopped");
        rises = wlen_rises;
        SLEEP = sleep_at_restart;
        drive(kind, word, data);
        #(5.0);
        clock_stopped = 0;
        #(LATE_INPUT);
        if (wlen_rises != rises) fail("an access started on the edge that restarted the clock");
        if (sleep_at_restart) check_asleep("clock restarted asleep");
        else check_awake("woken by the restarted clock");
    endtask

    function automatic integer random_below(input integer limit);
        random_below = {$random(random_state)} % limit;
    endfunction

    initial begin
        // power-up in reset
        RST_N = 1'b0;
        TRIM = 3'd0;
        drive(IDLE, 5'd0, 8'h00);
        for (int word = 0; word < 32; word++) known[word] = 0;
        #(FIRST_EDGE + 2 * PERIOD + 3.0);
        RST_N = 1'b1;
        #(PERIOD - 3.0 + LATE_INPUT);
        access(IDLE, 5'd0, 8'h00, 0);
        access(IDLE, 5'd0, 8'h00, 0);

        // fill every word
        case_name = "write every word";
        $display("case: %s", case_name);
        for (int word = 0; word < 32; word++) access(WRITE, word, 8'h11 * (word % 16) ^ {3'b0, word[4:0]});
        read_all("read every word");

        // each access type
        case_name = "read, write, idle";
        $display("case: %s", case_name);
        access(READ, 5'd3, 8'h00);
        access(WRITE, 5'd3, 8'h5A);
        access(IDLE, 5'd3, 8'hFF);
        access(READ, 5'd3, 8'h00);
        access(IDLE, 5'd3, 8'hC3);
        access(WRITE, 5'd12, 8'h3C);
        access(IDLE, 5'd12, 8'h00);
        access(READ, 5'd3, 8'h00);
        access(READ, 5'd12, 8'h00);

        // neighbouring words back to back
        case_name = "neighbouring words back to back";
        $display("case: %s", case_name);
        access(WRITE, 5'd6, 8'h55);
        access(WRITE, 5'd7, 8'hAA);
        access(WRITE, 5'd8, 8'h33);
        access(WRITE, 5'd9, 8'hCC);
        access(READ, 5'd6, 8'h00);
        access(READ, 5'd7, 8'h00);
        access(READ, 5'd8, 8'h00);
        access(READ, 5'd9, 8'h00);
        access(WRITE, 5'd7, 8'h0F);
        access(READ, 5'd7, 8'h00);
        access(WRITE, 5'd6, 8'hF0);
        access(READ, 5'd7, 8'h00);
        access(READ, 5'd6, 8'h00);

        // reset in the middle of a read
        case_name = "reset in the middle of a read";
        $display("case: %s", case_name);
        access(READ, 5'd20, 8'h00, 1, 1.0, 3.0);
        access(WRITE, 5'd21, 8'hE7, 0);
        access(WRITE, 5'd22, 8'hE7, 0);
        access(READ, 5'd20, 8'h00);
        read_all("every word after a reset in a read");

        // reset in the middle of a write; that word is excluded
        case_name = "reset in the middle of a write";
        $display("case: %s", case_name);
        access(WRITE, 5'd25, 8'h96, 1, 1.0, 3.0);
        access(WRITE, 5'd26, 8'h18, 0);
        access(READ, 5'd27, 8'h00, 0);
        access(READ, 5'd24, 8'h00);
        read_all("every other word after a reset in a write");
        access(WRITE, 5'd25, 8'h69);
        access(READ, 5'd25, 8'h00);

        // release just after an edge: the next two edges are ignored
        case_name = "release just after an edge";
        $display("case: %s", case_name);
        access(IDLE, 5'd0, 8'h00);
        RST_N = 1'b0;
        drive(WRITE, 5'd10, 8'h81);
        @(posedge CLK);
        #(0.001);
        RST_N = 1'b1;
        #(LATE_INPUT - 0.001);
        access(WRITE, 5'd11, 8'h42, 0);
        access(WRITE, 5'd12, 8'h24, 0);
        access(WRITE, 5'd13, 8'hBD);
        access(READ, 5'd13, 8'h00);
        access(READ, 5'd11, 8'h00);
        access(READ, 5'd12, 8'h00);
        access(READ, 5'd10, 8'h00);

        // release just before an edge: that edge and the next are ignored
        case_name = "release just before an edge";
        $display("case: %s", case_name);
        access(IDLE, 5'd0, 8'h00);
        RST_N = 1'b0;
        drive(WRITE, 5'd14, 8'h7E);
        #(PERIOD - LATE_INPUT - 0.001);
        RST_N = 1'b1;
        @(posedge CLK);
        #(LATE_INPUT);
        access(WRITE, 5'd15, 8'hE1, 0);
        access(WRITE, 5'd16, 8'h1E);
        access(READ, 5'd16, 8'h00);
        access(READ, 5'd15, 8'h00);
        access(READ, 5'd14, 8'h00);

        // release at an edge: the edge and the next are ignored, the one after may start
        // a read, and the third performs
        case_name = "release at an edge";
        $display("case: %s", case_name);
        access(IDLE, 5'd0, 8'h00);
        RST_N = 1'b0;
        drive(WRITE, 5'd17, 8'hA9);
        @(posedge CLK);
        RST_N = 1'b1;
        #(LATE_INPUT);
        access(WRITE, 5'd18, 8'h9A, 0);
        access(READ, 5'd19, 8'h00, 0, -1.0, -1.0, 0);
        access(READ, 5'd19, 8'h00);
        access(READ, 5'd17, 8'h00);
        access(READ, 5'd18, 8'h00);

        // sleep entered right after a write and a read, with accesses offered while asleep
        case_name = "sleep after an access";
        $display("case: %s", case_name);
        access(WRITE, 5'd28, 8'h3A);
        access(READ, 5'd28, 8'h00);
        sleeping(WRITE, 5'd28, 8'hC5);
        sleeping(READ, 5'd29, 8'h00);
        sleeping(IDLE, 5'd28, 8'h01);
        sleeping(WRITE, 5'd3, 8'h00);

        // clock stopped for 2 us in sleep, then woken with a write offered on the waking edge
        case_name = "clock stopped in sleep, then wake";
        $display("case: %s", case_name);
        stop_clock(2000.0, 0, WRITE, 5'd28, 8'hC5);
        access(READ, 5'd28, 8'h00);
        access(READ, 5'd3, 8'h00);
        access(WRITE, 5'd29, 8'h96);
        access(READ, 5'd29, 8'h00);

        // wake with an access on the very next edge
        case_name = "wake with an access on the next edge";
        $display("case: %s", case_name);
        sleeping(READ, 5'd6, 8'h00);
        sleeping(WRITE, 5'd6, 8'hFF);
        SLEEP = 1'b0;
        access(WRITE, 5'd6, 8'h81, 0);
        check_awake("waking edge");
        access(WRITE, 5'd6, 8'h18);
        access(READ, 5'd6, 8'h00);

        // reset while asleep, released just before an edge with the clock running and then
        // with it stopped; the edge after release and the next are ignored, and data stays
        case_name = "reset during sleep";
        $display("case: %s", case_name);
        sleeping(IDLE, 5'd0, 8'h00);
        sleeping(WRITE, 5'd6, 8'h00);
        RST_N = 1'b0;
        #(1.0);
        check_awake("RST_N low in sleep");
        SLEEP = 1'b0;
        #(PERIOD - LATE_INPUT - 1.0 - 0.1 - 3.0);
        RST_N = 1'b1;
        #(3.1 + LATE_INPUT);
        access(WRITE, 5'd7, 8'h00, 0);
        access(READ, 5'd6, 8'h00);
        sleeping(IDLE, 5'd0, 8'h00);
        clock_stopped = 1;
        #(PERIOD - LATE_INPUT + 200.0);
        RST_N = 1'b0;
        #(1.0);
        check_awake("RST_N low in sleep with the clock stopped");
        SLEEP = 1'b0;
        #(100.0);
        RST_N = 1'b1;
        drive(IDLE, 5'd0, 8'h00);
        #(5.0);
        clock_stopped = 0;
        #(LATE_INPUT);
        access(WRITE, 5'd7, 8'h00, 0);
        read_all("every word after resets in sleep");

        // sleep entered in the middle of random traffic later still finds every word
        case_name = "sleep between writes";
        $display("case: %s", case_name);
        access(WRITE, 5'd30, 8'h5C);
        sleeping(READ, 5'd30, 8'h00);
        SLEEP = 1'b0;
        access(READ, 5'd30, 8'h00, 0);
        access(READ, 5'd30, 8'h00);

        // random traffic against the reference
        case_name = "random traffic";
        $display("case: %s, %0d cycles from seed %0d", case_name, RANDOM_CYCLES, SEED);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            integer choice;
            choice = random_below(10);
            if (choice < 4) access(WRITE, random_below(32), random_below(256));
            else if (choice < 8) access(READ, random_below(32), 8'h00);
            else access(IDLE, random_below(32), random_below(256));
        end
        read_all("every word after random traffic");

        // let the last checks finish
        #(2 * PERIOD);
        $display("checked %0d reads and %0d holds", reads_checked, holds_checked);
        $display("logic bench done");
        $finish;
    end

endmodule
