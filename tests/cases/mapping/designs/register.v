// Registered inverter under the comparator's name, which leaves flip-flops that no library cell maps.
module comparator (
    input  wire       clk,
    input  wire [3:0] a,
    output reg  [3:0] q
);

    always @(posedge clk)
        q <= ~a;

endmodule
