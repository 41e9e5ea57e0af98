// Reset test of kw_selftest: no output may be X or Z once RST_N has fallen
`timescale 1ns / 1ps

module kw_selftest_reset_tb;

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic ST_EN = 1'bx;
    logic ZERO = 1'bx;
    logic DOUT = 1'bx;
    logic ATT_ON, TEST, ST_DONE, ST_PASS, ST_ERR;
    logic [4:0] outputs;

    int  unknown_outputs = 0;
    bit  checking = 1'b0;
    bit  looped = 1'b0;
    int  clocks = 0;

    kw_selftest dut (.*);

    assign outputs = {ATT_ON, TEST, ST_DONE, ST_PASS, ST_ERR};

    always #62.5 CLK = ~CLK;

    // DOUT follows ATT_ON as the comparator and its SR latch would, once inputs are driven
    always @(posedge CLK) if (looped) DOUT <= ATT_ON;

    // every output at every falling edge
    always @(negedge CLK) begin
        if (checking) begin
            clocks++;
            for (int i = 0; i < 5; i++) begin
                if ($isunknown(outputs[i])) unknown_outputs++;
            end
        end
    end

    initial begin
        // unknown inputs, then RST_N falls with them still unknown
        repeat (4) @(negedge CLK);
        #10 RST_N = 1'b0;
        #1 checking = 1'b1;
        repeat (8) @(negedge CLK);

        // inputs driven, reset released, ST_EN with EN and ZERO falling later
        ST_EN = 1'b0;
        ZERO = 1'b1;
        DOUT = 1'b0;
        looped = 1'b1;
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;
        repeat (4) @(negedge CLK);
        ST_EN = 1'b1;
        repeat (40) @(negedge CLK);
        ZERO = 1'b0;

        fork
            wait (ST_DONE === 1'b1);
            repeat (300) @(negedge CLK);
        join_any
        disable fork;
        $display("looped run: ST_DONE %b, ST_PASS %b", ST_DONE, ST_PASS);
        repeat (4) @(negedge CLK);

        ST_EN = 1'b0;
        repeat (8) @(negedge CLK);

        $display("checked %0d clocks", clocks);
        $display("unknown_outputs=%0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
