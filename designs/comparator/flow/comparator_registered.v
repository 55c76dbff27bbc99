// 4-bit magnitude comparator with registered outputs

module comparator_registered (clk, a, b, greater, equal, less);
    input clk;
    input [3:0] a;
    input [3:0] b;
    output reg greater;
    output reg equal;
    output reg less;

    wire greater_next;
    wire equal_next;
    wire less_next;

    comparator compare (.a(a), .b(b), .greater(greater_next), .equal(equal_next), .less(less_next));

    always @(posedge clk) begin
        greater <= greater_next;
        equal <= equal_next;
        less <= less_next;
    end
endmodule
