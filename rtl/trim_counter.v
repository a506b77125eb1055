// Trim word search of the offset loop, one step on each falling clock edge.
module trim_counter (
    input  wire       clk,
    input  wire       start_n,
    input  wire       cmp,
    output reg  [3:0] trim,
    output reg        done
);

    reg loaded;  // b3 taken from cmp

    always @(negedge clk or negedge start_n) begin
        if (!start_n) begin
            trim   <= 4'b0000;
            done   <= 1'b0;
            loaded <= 1'b0;
        end else if (!loaded) begin
            trim   <= {cmp, 3'b000};
            loaded <= 1'b1;
        end else if (!done) begin
            if (cmp != trim[3] || trim[2:0] == 3'b111)
                done <= 1'b1;
            else
                trim[2:0] <= trim[2:0] + 3'd1;
        end
    end

endmodule
