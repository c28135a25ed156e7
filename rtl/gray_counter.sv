// Six-bit Gray counter clocked by a divided clock.
module gray_counter (
    input  logic       clock,
    input  logic       reset_n,
    output logic [5:0] gray
);

    logic [5:0] binary;
    logic [5:0] binary_next;

    assign binary_next = binary + 6'd1;

    // The Gray value is a register of its own, so the control clock never samples a glitch
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
