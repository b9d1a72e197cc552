// Sparo sequencer logic bench

`timescale 1ns/1ps

module seq_bench;

    // Clock cycle, rising edge at offset 0
    localparam int PERIOD    = 1000;
    localparam int FALL_AT   = 500;
    localparam int SAMPLE_AT = 750;
    localparam int NONE      = -1;

    // Frame table
    localparam int FRAME_CYCLES = 16;
    localparam int READY_FRAME  = 2;
    localparam int FRAMES_AFTER_READY = 4;

    // The whole schedule takes about 10000 cycles. The limit only stops a
    // schedule that no longer ends.
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORT_LIMIT = 20;

    logic clk, reset_n;
    wire [5:0] outputs;

    sparo_seq dut (.inputs({reset_n, clk}), .outputs(outputs));

    // Reference model state
    // position counts cycles from cycle 0 of frame 0 and is -1 while the
    // sequencer rests in or just after reset.
    int  released_edges;
    int  position;
    bit  model_known;
    bit  watch_unknown;

    // Tallies
    int    failures;
    int    unknown_outputs;
    int    samples;
    int    cycles_run;
    int    wake_ups;
    string run_label;

    // Look up the frame table at the model's position
    function automatic logic [5:0] expected_outputs();
        int frame, cycle;
        logic kick, boost, core_on, sample, hold, ready;
        if (position < 0)
            return 6'b000000;
        frame   = position / FRAME_CYCLES;
        cycle   = position % FRAME_CYCLES;
        core_on = (cycle == 15) || (cycle <= 1);
        sample  = (cycle <= 1);
        hold    = (cycle >= 4) && (cycle <= 14);
        kick    = (frame == 0) && (cycle <= 3);
        boost   = (frame < READY_FRAME - 1) || (frame == READY_FRAME - 1 && cycle <= 14);
        ready   = (frame >= READY_FRAME);
        return {kick, boost, core_on, sample, hold, ready};
    endfunction

    function automatic string position_text();
        if (position < 0)
            return "rest";
        return $sformatf("frame %0d cycle %0d", position / FRAME_CYCLES, position % FRAME_CYCLES);
    endfunction

    // Advance the model on a rising clock edge
    // Two edges after the release pass through the reset synchroniser, and
    // the third opens cycle 0 of frame 0.
    task automatic model_edge();
        if (reset_n === 1'b1) begin
            if (released_edges < 2)
                released_edges++;
            else
                position++;
        end
    endtask

    task automatic model_clear();
        released_edges = 0;
        position       = -1;
        model_known    = 1'b1;
    endtask

    // Count unknown outputs and compare them with the model
    task automatic check_outputs(input string moment);
        logic [5:0] expected;
        if (watch_unknown)
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown_outputs++;
        expected = expected_outputs();
        if (model_known)
            samples++;
        if (model_known && outputs !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0d ns, %s, %s, %s: {kick boost core_on sample hold ready} is %b, expected %b",
                         $time, run_label, position_text(), moment, outputs, expected);
            if (failures == REPORT_LIMIT)
                $display("further mismatches are counted but not listed");
        end
    endtask

    // Drive reset_n and clear the model on assertion
    task automatic drive_reset(input logic level);
        reset_n = level;
        if (level == 1'b0) begin
            model_clear();
            watch_unknown = 1'b1;
        end
    endtask

    // Open a cycle with a rising clock edge
    task automatic open_cycle();
        cycles_run++;
        if (cycles_run > CYCLE_LIMIT) begin
            $display("timeout: the schedule passed %0d clock cycles", CYCLE_LIMIT);
            $fatal(1, "timeout after %0d clock cycles", CYCLE_LIMIT);
        end
        clk = 1'b1;
        model_edge();
    endtask

    // Finish a cycle with an optional reset assertion and release
    // Every reset assertion is also checked one time step later, because the
    // reset acts on the outputs without waiting for the clock.
    task automatic finish_cycle(input int low_at, input int high_at);
        if (low_at == 0 || low_at == FALL_AT || low_at == SAMPLE_AT || low_at >= PERIOD - 1 ||
            high_at == 0 || high_at == FALL_AT || high_at == SAMPLE_AT || high_at >= PERIOD)
            $fatal(1, "reset offset %0d or %0d lies on a clock or sample event", low_at, high_at);
        fork
            begin #(FALL_AT) clk = 1'b0; end
            begin #(SAMPLE_AT) check_outputs("mid low half"); end
            if (low_at != NONE) begin
                #(low_at) drive_reset(1'b0);
                #1 check_outputs("one step after reset");
            end
            if (high_at != NONE) begin
                #(high_at) drive_reset(1'b1);
            end
            #(PERIOD);
        join
    endtask

    task automatic run_cycle(input int low_at, input int high_at);
        open_cycle();
        finish_cycle(low_at, high_at);
    endtask

    // Reset for three cycles and release at the given offset
    task automatic restart(input int release_at);
        wake_ups++;
        run_cycle(300, NONE);
        run_cycle(NONE, NONE);
        run_cycle(NONE, release_at);
    endtask

    // Run until the model has finished the given frame
    task automatic run_through_frame(input int last_frame);
        while (position < (last_frame + 1) * FRAME_CYCLES - 1)
            run_cycle(NONE, NONE);
    endtask

    // Run until the model opens the target cycle, then assert reset in it
    task automatic reset_in_cycle(input int frame, input int cycle, input int low_at);
        int target;
        target = frame * FRAME_CYCLES + cycle;
        open_cycle();
        while (position != target) begin
            finish_cycle(NONE, NONE);
            open_cycle();
        end
        finish_cycle(low_at, NONE);
        run_cycle(NONE, NONE);
        run_cycle(NONE, 600);
    endtask

    // Print a progress line
    task automatic report_section(input string name);
        string noun;
        noun = (wake_ups == 1) ? "wake-up" : "wake-ups";
        $display("%s done: %0d %s, %0d cycles, %0d samples, %0d failures, %0d unknown outputs",
                 name, wake_ups, noun, cycles_run, samples, failures, unknown_outputs);
    endtask

    // Offsets of the release and of the assertion after the rising edge
    localparam int RELEASE_COUNT = 8;

    function automatic int release_offset(input int index);
        case (index)
            0: return 1;
            1: return 250;
            2: return 499;
            3: return 501;
            4: return 600;
            5: return 749;
            6: return 751;
            default: return 999;
        endcase
    endfunction

    function automatic int assert_offset(input int index);
        case (index % 4)
            0: return 100;
            1: return 400;
            2: return 600;
            default: return 900;
        endcase
    endfunction

    initial begin
        int last_frame;
        last_frame = READY_FRAME + FRAMES_AFTER_READY - 1;

        // Start from unknown inputs
        // Nothing in the design or the bench has an initial value, and the
        // clock runs twice with reset_n still unknown before reset arrives.
        clk     = 1'bx;
        reset_n = 1'bx;
        run_label = "reset from unknown state";
        $display("%s: starting with every input unknown", run_label);
        #(PERIOD);
        $display("%s: outputs before reset %b", run_label, outputs);
        run_cycle(NONE, NONE);
        run_cycle(NONE, NONE);
        wake_ups++;
        run_cycle(200, NONE);
        run_cycle(NONE, NONE);
        run_cycle(NONE, 600);
        run_through_frame(last_frame + 2);
        report_section(run_label);

        // Release at every phase of the clock
        for (int index = 0; index < RELEASE_COUNT; index++) begin
            run_label = $sformatf("release at %0d ns after the edge", release_offset(index));
            restart(release_offset(index));
            run_through_frame(last_frame);
        end
        report_section("release phases");

        // Reset in every cycle of frames 0 and 1, and of frames 2 and 3
        // after ready, then the whole wake-up again
        for (int frame = 0; frame < READY_FRAME + 2; frame++) begin
            for (int cycle = 0; cycle < FRAME_CYCLES; cycle++) begin
                run_label = $sformatf("reset in frame %0d cycle %0d, %0d ns after the edge",
                                      frame, cycle, assert_offset(cycle));
                restart(751);
                wake_ups++;
                reset_in_cycle(frame, cycle, assert_offset(cycle));
                run_through_frame(last_frame);
            end
            report_section($sformatf("reset in frame %0d", frame));
        end

        // Reset pulses shorter than a cycle, after ready
        run_label = "pulse while the clock is high";
        restart(999);
        run_through_frame(READY_FRAME + 1);
        wake_ups++;
        run_cycle(100, 400);
        run_through_frame(last_frame);

        run_label = "pulse while the clock is low";
        run_through_frame(last_frame + 1);
        wake_ups++;
        run_cycle(550, 700);
        run_through_frame(last_frame);
        report_section("short pulses");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
