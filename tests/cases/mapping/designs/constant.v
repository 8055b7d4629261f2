// Comparator of a value with itself, which reduces to constants and maps to no cell.
module comparator (
    input  wire [3:0] a,
    output wire       lt,
    output wire       eq,
    output wire       gt
);

    assign lt = a < a;
    assign eq = a == a;
    assign gt = a > a;

endmodule
