// Reference model of the wake-up sequence, counted in clock cycles.
`timescale 1ns/1ps

package wake_seq_phases;
    typedef enum logic [2:0] {OFF, SYNC, BIAS, OCAN, CAL, HOLD, RX} phase_t;
endpackage

module wake_seq_model #(
    parameter int SYNC_CYCLES = 2,
    parameter int BIAS_CYCLES = 8,
    parameter int OC_CYCLES   = 20,
    parameter int OC_SETTLE   = 2,  // OC low for the last cycles of its phase
    parameter int CAL_CYCLES  = 56,
    parameter int HOLD_CYCLES = 2
) (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic ENRX,
    output logic ENCAL,
    output logic OC,
    output logic TRK,
    output logic RSTH,
    output logic CALREQ,
    output logic READY,
    output wake_seq_phases::phase_t phase
);
    import wake_seq_phases::*;

    // Cycle n starts on the n-th rising edge after EN and RSTN are both high. Cycle 0 is the
    // part of a cycle before the first edge, so SYNC holds cycles 0 to SYNC_CYCLES.
    localparam int BIAS_START = SYNC_CYCLES + 1;
    localparam int OC_START   = BIAS_START + BIAS_CYCLES;
    localparam int CAL_START  = OC_START + OC_CYCLES;
    localparam int HOLD_START = CAL_START + CAL_CYCLES;
    localparam int RX_START   = HOLD_START + HOLD_CYCLES;

    // CYCLE COUNT
    logic released;
    int   cycle;

    assign released = EN && RSTN;

    always @(posedge CLK or negedge released) begin
        if (!released)             cycle <= 0;
        else if (cycle < RX_START) cycle <= cycle + 1;
    end

    // PHASES
    always_comb begin
        if (!released)               phase = OFF;
        else if (cycle < BIAS_START) phase = SYNC;
        else if (cycle < OC_START)   phase = BIAS;
        else if (cycle < CAL_START)  phase = OCAN;
        else if (cycle < HOLD_START) phase = CAL;
        else if (cycle < RX_START)   phase = HOLD;
        else                         phase = RX;
    end

    // OUTPUTS
    assign ENRX   = phase != OFF && phase != SYNC;
    assign ENCAL  = ENRX && phase != RX;
    assign RSTH   = phase == BIAS;
    assign OC     = phase == OCAN && cycle < CAL_START - OC_SETTLE;
    assign TRK    = phase == CAL;
    assign READY  = phase == RX;
    assign CALREQ = EN && RSTN && !READY;

endmodule
