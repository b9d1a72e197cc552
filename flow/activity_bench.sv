// Sparo sequencer activity bench

`timescale 1ns/1ps

module activity_bench;

    localparam int PERIOD = 1000;
    localparam int RESET_CYCLES = 3;
    localparam int FRAME_CYCLES = 16;
    localparam int WINDOW_CYCLES = 64;

    // Wake-up takes two synchroniser edges and two frames. The limit only
    // stops a netlist that never raises ready.
    localparam int WAKE_LIMIT = 100;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    wire [5:0] outputs;
    wire ready = outputs[0];
    string vcd_file;
    int cycles;

    sparo_seq dut (.inputs({reset_n, clk}), .outputs(outputs));

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file))
            vcd_file = "activity.vcd";

        // Release reset between edges
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) reset_n = 1'b1;

        // Wait for ready
        cycles = 0;
        while (ready !== 1'b1) begin
            @(posedge clk);
            cycles++;
            if (cycles > WAKE_LIMIT) begin
                $display("ACTIVITY FAIL: ready still %b after %0d cycles", ready, WAKE_LIMIT);
                $fatal(1, "no ready");
            end
        end
        $display("ready after %0d cycles", cycles);

        // Let one frame pass, then record whole frames between falling edges
        // The window ends on a clock edge, because the power reader takes the
        // last change in the file as the end of the window.
        repeat (FRAME_CYCLES) @(posedge clk);
        @(negedge clk);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        $display("window opens at %0t", $realtime);
        repeat (WINDOW_CYCLES) @(negedge clk);
        $display("window closes at %0t after %0d cycles", $realtime, WINDOW_CYCLES);
        if ($isunknown(outputs)) begin
            $display("ACTIVITY FAIL: outputs %b at the end of the window", outputs);
            $fatal(1, "unknown outputs");
        end
        $display("ACTIVITY PASS");
        $dumpflush;
        $finish;
    end

endmodule
