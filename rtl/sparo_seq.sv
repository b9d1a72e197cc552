// Sparo wake-up sequencer

`timescale 1ns/1ps

module sparo_seq (
    input  wire [1:0] inputs,   // {reset_n, clk}
    output wire [5:0] outputs   // {kick, boost, core_on, sample, hold, ready}
);

    localparam logic [3:0] LAST_CYCLE = 4'd15;

    wire reset_n = inputs[1];
    wire clk     = inputs[0];

    logic sync_first, sync_second;
    logic [3:0] cycle;
    logic kick, boost, second_frame, ready;
    logic core_on, sample, hold;

    assign outputs = {kick, boost, core_on, sample, hold, ready};

    // Gate the wake-up clock once ready is up
    // Only the frame counter and the frame outputs keep toggling after that,
    // which is what brings the sequencer near 0.25 uA at 1 MHz.
    wire wake_clk;
`ifdef SYNTHESIS
    sg13g2_lgcp_1 wake_gate (.GCLK(wake_clk), .CLK(clk), .GATE(~ready));
`else
    logic gate_open;
    always_latch
        if (!clk)
            gate_open = ~ready;
    assign wake_clk = clk & gate_open;
`endif

    // Synchronise the reset release
    always_ff @(posedge wake_clk or negedge reset_n)
        if (!reset_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end

    wire reset_sync_n = sync_second;
    wire [3:0] next_cycle = cycle + 4'd1;
    wire frame_start = (cycle == LAST_CYCLE);
    wire first_start = frame_start && !boost && !second_frame && !ready;

    // Count cycles within a frame
    // The counter rests at the last cycle, so the first edge after the
    // release opens cycle 0 of frame 0.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            cycle   <= LAST_CYCLE;
            core_on <= 1'b0;
            sample  <= 1'b0;
            hold    <= 1'b0;
        end else begin
            cycle   <= next_cycle;
            core_on <= (next_cycle == 4'd15) || (next_cycle <= 4'd1);
            sample  <= (next_cycle <= 4'd1);
            hold    <= (next_cycle >= 4'd4) && (next_cycle <= 4'd14);
        end

    // Step through frames 0 and 1, then raise ready
    // Boost ends with the hold of frame 1, a cycle before the sample of frame 2. Its fall kicks the
    // OTA's bias through the drawn kernel's wiring, and the extra cycle lets that settle before
    // the auto-zero.
    always_ff @(posedge wake_clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            kick         <= 1'b0;
            boost        <= 1'b0;
            second_frame <= 1'b0;
            ready        <= 1'b0;
        end else begin
            if (first_start)
                kick <= 1'b1;
            else if (cycle == 4'd3)
                kick <= 1'b0;

            if (first_start) begin
                boost <= 1'b1;
            end else if (frame_start && boost && !second_frame) begin
                second_frame <= 1'b1;
            end else if (cycle == 4'd14 && second_frame) begin
                boost <= 1'b0;
            end else if (frame_start && second_frame) begin
                ready <= 1'b1;
            end
        end

endmodule
