// Wake sequencer: counts the 100 kHz clock after en rises, releases power-down on the
// second tick, holds the servo in fast-settle until tick 28 and raises ready at tick 36.
// en low (or rst_n low) sets pd and fast and clears the synchroniser and the count at once,
// so any drop of en, however short, gives a whole power-down and a fresh wake. The release
// is synchronised to the clock like a reset, and pd, fast and ready all come from flops.
`timescale 1ns/1ps

module wake_sequencer #(
    parameter int unsigned FAST_END = 28,
    parameter int unsigned READY_AT = 36
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic fast,
    output logic ready
);

    localparam int unsigned WIDTH = $clog2(READY_AT + 1);

    logic             clear_n;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;

    assign clear_n    = rst_n & en;
    assign next_count = (count == WIDTH'(READY_AT)) ? count : count + 1'b1;

    // synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // tick count from the second tick on
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            pd    <= 1'b1;
            fast  <= 1'b1;
            ready <= 1'b0;
        end else begin
            pd <= ~sync[0];
            if (sync[1]) begin
                count <= next_count;
                fast  <= (next_count < WIDTH'(FAST_END - 2));
                ready <= (next_count >= WIDTH'(READY_AT - 2));
            end
        end
    end

endmodule
