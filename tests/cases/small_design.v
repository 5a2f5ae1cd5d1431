// small combinational design mapped to every written library
module small_design (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       select,
    output wire [3:0] y,
    output wire       any
);
    wire [3:0] mixed = select ? (a & b) : ~(a | b);
    assign y   = mixed ^ {a[0], b[3:1]};
    assign any = |(y & ~a);
endmodule
