// Reset test of the wake-up sequencer from unknown inputs.
`timescale 1ns/1ps

module wake_seq_reset_tb;

    localparam real PERIOD = 31.25;  // 32 MHz
    localparam int  STAGE_CYCLES = 8;
    localparam int  WAKE_LIMIT = 100;  // cycles, against 89 for a wake-up
    localparam int  RX_CYCLES = 8;
    localparam real INPUT_SLOT = 4.0;
    localparam real CHECK_SLOT = 10.0;
    string OUTPUT_NAMES [7] = '{"ENRX", "ENCAL", "OC", "TRK", "RSTH", "CALREQ", "READY"};

    // CLOCKS
    // One copy runs on a free clock from the start. The other sees an unknown clock, then a
    // clock stopped low, then the free clock.
    typedef enum {UNKNOWN, STOPPED, RUNNING} clock_state_t;

    logic         free_clk = 1'b0;
    logic         gated_clk;
    clock_state_t gated_state = UNKNOWN;

    always #(PERIOD / 2) free_clk = !free_clk;

    always_comb begin
        case (gated_state)
            UNKNOWN: gated_clk = 1'bx;
            STOPPED: gated_clk = 1'b0;
            default: gated_clk = free_clk;
        endcase
    end

    // DESIGNS
    logic RSTN = 1'bx;
    logic EN = 1'bx;
    wire  [6:0] free_out;
    wire  [6:0] gated_out;

    wake_seq free_seq (
        .CLK(free_clk), .RSTN(RSTN), .EN(EN),
        .ENRX(free_out[0]), .ENCAL(free_out[1]), .OC(free_out[2]), .TRK(free_out[3]),
        .RSTH(free_out[4]), .CALREQ(free_out[5]), .READY(free_out[6])
    );

    wake_seq gated_seq (
        .CLK(gated_clk), .RSTN(RSTN), .EN(EN),
        .ENRX(gated_out[0]), .ENCAL(gated_out[1]), .OC(gated_out[2]), .TRK(gated_out[3]),
        .RSTH(gated_out[4]), .CALREQ(gated_out[5]), .READY(gated_out[6])
    );

    // SAMPLES
    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample_one(input string copy, input logic [6:0] outputs);
        for (int i = 0; i < 7; i++) begin
            samples++;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %t %s %s = %b", $realtime, copy, OUTPUT_NAMES[i], outputs[i]);
            end
        end
    endtask

    task automatic sample();
        sample_one("free clock", free_out);
        sample_one("gated clock", gated_out);
    endtask

    // TIMING
    task automatic to_slot(input real offset);
        real now;
        real next;
        now = $realtime;
        next = $floor((now - offset) / PERIOD) * PERIOD + offset;
        while (next <= now + 0.0005) next = next + PERIOD;
        #(next - now);
    endtask

    task automatic stage(input int cycles);
        repeat (cycles) begin
            to_slot(CHECK_SLOT);
            sample();
        end
        to_slot(INPUT_SLOT);
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 3, " ns", 12);

        repeat (3) to_slot(INPUT_SLOT);

        // RESET FROM UNKNOWN INPUTS
        RSTN = 1'b0;
        #1 sample();
        stage(STAGE_CYCLES);

        gated_state = STOPPED;
        stage(STAGE_CYCLES);
        EN = 1'b0;
        stage(STAGE_CYCLES);
        EN = 1'b1;
        stage(STAGE_CYCLES);
        gated_state = RUNNING;
        stage(STAGE_CYCLES);

        // WAKE-UP
        EN = 1'b0;
        RSTN = 1'b1;
        stage(4);
        EN = 1'b1;
        for (int cycle = 0; cycle < WAKE_LIMIT; cycle++) begin
            if (free_out[6] === 1'b1 && gated_out[6] === 1'b1) break;
            stage(1);
        end
        if (free_out[6] !== 1'b1 || gated_out[6] !== 1'b1)
            $fatal(1, "READY did not rise within %0d cycles of EN", WAKE_LIMIT);
        stage(RX_CYCLES);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
