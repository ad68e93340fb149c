// Reset test: outputs of the wake sequencer from unknown flops, en high and low in turn
`timescale 1ns/1ps

module wake_sequencer_reset_tb;

    localparam real HALF_PERIOD = 5000.0;
    localparam int  CYCLES = 60;

    // rst_n and the enables start undriven, as at power-up. A clear that is already low at time
    // zero races the flops' processes and can leave them no edge to reset on.
    logic clk = 1'b0;
    logic rst_n;
    logic phase;
    logic [2:0] outputs_high_first;
    logic [2:0] outputs_low_first;
    int unknowns = 0;
    int samples = 0;

    always #(HALF_PERIOD) clk = ~clk;

    // one copy starts with en high, the other with en low; they swap halfway
    wake_sequencer high_first (
        .clk(clk), .rst_n(rst_n), .en(~phase),
        .pd(outputs_high_first[2]), .fast(outputs_high_first[1]), .ready(outputs_high_first[0])
    );
    wake_sequencer low_first (
        .clk(clk), .rst_n(rst_n), .en(phase),
        .pd(outputs_low_first[2]), .fast(outputs_low_first[1]), .ready(outputs_low_first[0])
    );

    task automatic sample(string copy, logic [2:0] value);
        samples++;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(value[bit_index])) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("unknown: %s %s is %b at %0t ns", copy, bit_index == 2 ? "pd" : bit_index == 1 ? "fast" : "ready",
                             value[bit_index], $time);
            end
        end
    endtask

    // sample both copies on either side of every clock edge
    task automatic watch(int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            sample("high_first", outputs_high_first);
            sample("low_first", outputs_low_first);
            @(negedge clk);
            #1;
            sample("high_first", outputs_high_first);
            sample("low_first", outputs_low_first);
        end
    endtask

    initial begin
        // rst_n falls between clock edges, then is held low across two of them
        #(HALF_PERIOD / 4);
        phase = 1'b0;
        #(HALF_PERIOD / 4);
        rst_n = 1'b0;
        #1;
        sample("high_first", outputs_high_first);
        sample("low_first", outputs_low_first);
        #(4 * HALF_PERIOD);
        rst_n = 1'b1;

        watch(CYCLES);
        phase = 1'b1;
        watch(CYCLES);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
