// Loadable up-counter with an asynchronous active-low reset, for the mapping check
module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       enable,
    input  wire       load,
    input  wire [3:0] value,
    output reg  [3:0] count,
    output wire       match
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else if (load)
            count <= value;
        else if (enable)
            count <= count + 4'd1;

    assign match = count == value;
endmodule
