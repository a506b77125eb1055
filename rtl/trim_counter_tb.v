// Testbench of trim_counter in a behavioural trim loop.
`timescale 1ns/1ps

module trim_counter_tb;

    localparam real PERIOD = 1000.0;   // 1 MHz loop clock
    localparam real CMP_DELAY = 5.0;   // decision after the rising edge
    localparam integer TIMEOUT = 16;   // falling edges

    reg clk = 1'b0;
    reg start_n;
    reg cmp = 1'b0;
    wire [3:0] trim;
    wire done;

    real offset_lsb;
    real next_offset_lsb;
    real vout_lsb;
    integer abort_after;
    reg [8*8-1:0] restart;
    integer search = 0;
    integer edges = 0;

    trim_counter dut (.clk(clk), .start_n(start_n), .cmp(cmp), .trim(trim), .done(done));

    // LOOP
    // Vout in steps above the target. b3 = 0 sources the magnitude into iout, which lowers Vout through the
    // inverting transimpedance stage, and b3 = 1 sinks it, which raises Vout.
    always @* vout_lsb = offset_lsb + (trim[3] ? 1.0 : -1.0) * trim[2:0];

    // COMPARATOR
    always @(posedge clk) cmp <= #(CMP_DELAY) (vout_lsb < 0.0);

    // CLOCK
    always #(PERIOD / 2) clk = ~clk;

    // LOG
    always @(posedge start_n) begin
        search = search + 1;
        edges = 0;
    end

    always @(negedge start_n) if (search > 0) begin
        #1 $display("start %b %b", trim, done);
    end

    always @(negedge clk) if (start_n) begin
        edges = edges + 1;
        #1 $display("edge %0d %0d %b %b", search, edges, trim, done);
    end

    always @(posedge done)
        $display("done %0d %0d %b %.4f", search, edges, trim, vout_lsb < 0.0 ? -vout_lsb : vout_lsb);

    // SEARCH
    // The word is checked for two falling edges after done, to see that it holds.
    task finish_search;
        begin
            wait (done === 1'b1 || edges >= TIMEOUT);
            if (done !== 1'b1)
                $display("timeout %0d", search);
            repeat (2) @(negedge clk);
            #10;
        end
    endtask

    // Start is asserted 250 ns after a falling edge and released 100 ns after the next rising edge, so the
    // comparator decides once on word 0000 before the load.
    task full_start;
        begin
            #240 start_n = 1'b0;
            offset_lsb = next_offset_lsb;
            #350 start_n = 1'b1;
        end
    endtask

    initial begin
        if (!$value$plusargs("offset=%f", offset_lsb)) begin
            $display("error: no +offset");
            $finish;
        end
        if (!$value$plusargs("next=%f", next_offset_lsb))
            next_offset_lsb = offset_lsb;
        if (!$value$plusargs("abort=%d", abort_after))
            abort_after = 0;
        if (!$value$plusargs("restart=%s", restart))
            restart = "none";

        start_n = 1'b0;
        #700 start_n = 1'b1;

        if (abort_after > 0) begin
            wait (edges == abort_after);
            #10 full_start;
        end
        finish_search;

        // A short pulse falls inside the high phase, after the comparator decided on the old word.
        if (restart == "full") begin
            full_start;
            finish_search;
        end else if (restart == "short") begin
            #590 start_n = 1'b0;
            offset_lsb = next_offset_lsb;
            #50 start_n = 1'b1;
            finish_search;
        end

        $display("end");
        $finish;
    end

endmodule
