// Self-checking bench of the wake-up sequencer against its reference model.
`timescale 1ns/1ps

module wake_seq_tb;
    import wake_seq_phases::*;

    localparam real PERIOD = 31.25;  // 32 MHz
    localparam int SYNC_CYCLES = 2;
    localparam int BIAS_CYCLES = 8;
    localparam int OC_CYCLES   = 20;
    localparam int OC_SETTLE   = 2;
    localparam int CAL_CYCLES  = 56;
    localparam int HOLD_CYCLES = 2;
    localparam int RX_START = SYNC_CYCLES + BIAS_CYCLES + OC_CYCLES + CAL_CYCLES + HOLD_CYCLES + 1;
    localparam int RX_CYCLES = 3;
    localparam int STOPPED_CYCLES = 8;

    // Inputs change 4 ns after a falling edge of the clock grid and are checked 10 ns after it,
    // well clear of the rising edge at 15.625 ns. A stopped clock keeps the same grid.
    localparam real INPUT_SLOT = 4.0;
    localparam real DROP_SLOT  = 9.0;
    localparam real CHECK_SLOT = 10.0;
    localparam real AFTER_EDGE = 0.01;

    // OUTPUT BITS
    localparam int ENRX_BIT   = 0;
    localparam int ENCAL_BIT  = 1;
    localparam int OC_BIT     = 2;
    localparam int TRK_BIT    = 3;
    localparam int RSTH_BIT   = 4;
    localparam int CALREQ_BIT = 5;
    localparam int READY_BIT  = 6;
    string OUTPUT_NAMES [7] = '{"ENRX", "ENCAL", "OC", "TRK", "RSTH", "CALREQ", "READY"};

    // CLOCK
    logic CLK = 1'b0;
    bit   clock_on = 1'b1;
    int   rising_edges = 0;
    int   edges_at_stop;

    // The clock stops only once it is low.
    always begin
        #(PERIOD / 2);
        if (clock_on || CLK) CLK = !CLK;
    end

    always @(posedge CLK) rising_edges++;

    // DESIGN AND MODEL
    logic   RSTN = 1'b0;
    logic   EN = 1'b0;
    wire    [6:0] got;
    wire    [6:0] expected;
    phase_t phase;

    wake_seq dut (
        .CLK(CLK), .RSTN(RSTN), .EN(EN),
        .ENRX(got[ENRX_BIT]), .ENCAL(got[ENCAL_BIT]), .OC(got[OC_BIT]), .TRK(got[TRK_BIT]),
        .RSTH(got[RSTH_BIT]), .CALREQ(got[CALREQ_BIT]), .READY(got[READY_BIT])
    );

    wake_seq_model #(
        .SYNC_CYCLES(SYNC_CYCLES), .BIAS_CYCLES(BIAS_CYCLES), .OC_CYCLES(OC_CYCLES),
        .OC_SETTLE(OC_SETTLE), .CAL_CYCLES(CAL_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)
    ) model (
        .CLK(CLK), .RSTN(RSTN), .EN(EN),
        .ENRX(expected[ENRX_BIT]), .ENCAL(expected[ENCAL_BIT]), .OC(expected[OC_BIT]),
        .TRK(expected[TRK_BIT]), .RSTH(expected[RSTH_BIT]), .CALREQ(expected[CALREQ_BIT]),
        .READY(expected[READY_BIT]), .phase(phase)
    );

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input logic value, input logic wanted);
        checks++;
        if (value !== wanted) begin
            failures++;
            $display("FAIL %t %s expected %b got %b", $realtime, name, wanted, value);
        end
    endtask

    task automatic compare();
        for (int i = 0; i < 7; i++) check(OUTPUT_NAMES[i], got[i], expected[i]);

        check("READY only in RX", got[READY_BIT], phase == RX);
        check("CALREQ from EN until READY", got[CALREQ_BIT], EN && RSTN && phase != RX);
        if (phase == HOLD || phase == RX) check("TRK open in HOLD and RX", got[TRK_BIT], 1'b0);
        if (phase == RX) check("ENCAL low in RX", got[ENCAL_BIT], 1'b0);
    endtask

    task automatic check_off(input string when);
        for (int i = 0; i < 7; i++) check({OUTPUT_NAMES[i], " off, ", when}, got[i], 1'b0);
        check({"no rising edge, ", when}, rising_edges == edges_at_stop, 1'b1);
    endtask

    always @(negedge CLK) compare();

    // TIMING
    task automatic to_slot(input real offset);
        real now;
        real next;
        now = $realtime;
        next = $floor((now - offset) / PERIOD) * PERIOD + offset;
        while (next <= now + 0.0005) next = next + PERIOD;
        #(next - now);
    endtask

    task automatic next_cycle();
        to_slot(INPUT_SLOT);
    endtask

    // Returns in the given cycle of the wake-up, counted by the model, at the input slot.
    task automatic run_to(input int target);
        int waited;
        waited = 0;
        while (model.cycle < target && model.cycle < RX_START) begin
            if (waited > RX_START + 4) begin
                failures++;
                $display("FAIL %t model stuck at cycle %0d, short of %0d", $realtime, model.cycle, target);
                return;
            end
            next_cycle();
            waited++;
        end
        repeat (target - model.cycle) next_cycle();
    endtask

    task automatic finish_wake();
        run_to(RX_START + RX_CYCLES);
        EN = 1'b0;
        repeat (2) next_cycle();
    endtask

    task automatic hold_stopped();
        repeat (STOPPED_CYCLES) begin
            to_slot(CHECK_SLOT);
            compare();
            check("no rising edge while stopped", rising_edges == edges_at_stop, 1'b1);
        end
    endtask

    // Either EN returns while CLK is still stopped, or CLK runs again first.
    task automatic restart(input bit en_first);
        if (en_first) begin
            next_cycle();
            EN = 1'b1;
            hold_stopped();
        end
        next_cycle();
        clock_on = 1'b1;
        if (!en_first) begin
            repeat (3) next_cycle();
            EN = 1'b1;
        end
        finish_wake();
    endtask

    // SCENARIOS
    task automatic full_wake();
        repeat (4) next_cycle();
        RSTN = 1'b1;
        repeat (2) next_cycle();
        EN = 1'b1;
        run_to(RX_START + 16);
        EN = 1'b0;
        repeat (4) next_cycle();
    endtask

    // CLK stops low, then EN falls.
    task automatic drop_en_stopped(input int target, input bit en_first);
        next_cycle();
        EN = 1'b1;
        run_to(target);
        clock_on = 1'b0;
        edges_at_stop = rising_edges;
        to_slot(DROP_SLOT);
        EN = 1'b0;
        to_slot(CHECK_SLOT);
        check_off("EN low with CLK stopped");
        hold_stopped();
        restart(en_first);
    endtask

    // EN falls just after the rising edge that starts the cycle, and CLK stops after the next
    // falling edge, so no rising edge ever sees EN low.
    task automatic drop_en_at_edge(input int target, input bit en_first);
        next_cycle();
        EN = 1'b1;
        run_to(target - 1);
        @(posedge CLK);
        #(AFTER_EDGE);
        EN = 1'b0;
        clock_on = 1'b0;
        edges_at_stop = rising_edges;
        #1;
        check_off("EN low at the last edge");
        hold_stopped();
        restart(en_first);
    endtask

    task automatic reset_in(input int target, input bit stop_clock);
        next_cycle();
        EN = 1'b1;
        run_to(target);
        if (stop_clock) clock_on = 1'b0;
        edges_at_stop = rising_edges;
        to_slot(DROP_SLOT);
        RSTN = 1'b0;
        to_slot(CHECK_SLOT);
        check_off("RSTN low");
        repeat (4) begin
            to_slot(CHECK_SLOT);
            compare();
        end
        next_cycle();
        RSTN = 1'b1;
        clock_on = 1'b1;
        finish_wake();
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 3, " ns", 12);

        full_wake();

        for (int target = 0; target <= RX_START + 2; target++)
            drop_en_stopped(target, target % 2);
        for (int target = 1; target <= RX_START + 2; target++)
            drop_en_at_edge(target, (target + 1) % 2);
        for (int target = 0; target <= RX_START + 2; target++) begin
            reset_in(target, 1'b0);
            reset_in(target, 1'b1);
        end

        full_wake();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
