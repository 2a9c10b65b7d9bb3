// Wake-up sequencer for the daeweavercal calibration loop.
`timescale 1ns/1ps

module wake_seq (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic ENRX,
    output logic ENCAL,
    output logic OC,
    output logic TRK,
    output logic RSTH,
    output logic CALREQ,
    output logic READY
);

    // PHASE LENGTHS IN CLOCK CYCLES
    localparam int BIAS_CYCLES = 8;
    localparam int OC_CYCLES   = 20;  // the offset loop rings near 1.4 MHz and needs 0.56 us to settle
    localparam int CAL_CYCLES  = 56;
    localparam int HOLD_CYCLES = 2;

    typedef enum logic [2:0] {
        OFF  = 3'd0,
        BIAS = 3'd1,
        OCAN = 3'd2,
        CAL  = 3'd3,
        HOLD = 3'd4,
        RX   = 3'd5
    } phase_t;

    // EN low clears everything at once, with or without a clock
    logic clear_n;
    assign clear_n = RSTN & EN;

    // SYNCHRONIZER
    logic [1:0] en_sync;
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], 1'b1};
    end

    // PHASE COUNTER
    phase_t     phase;
    logic [5:0] count;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            phase <= OFF;
            count <= '0;
        end else begin
            case (phase)
                OFF:  if (en_sync[1]) begin phase <= BIAS; count <= '0; end
                BIAS: if (count == BIAS_CYCLES - 1) begin phase <= OCAN; count <= '0; end
                      else count <= count + 1'b1;
                OCAN: if (count == OC_CYCLES - 1) begin phase <= CAL; count <= '0; end
                      else count <= count + 1'b1;
                CAL:  if (count == CAL_CYCLES - 1) begin phase <= HOLD; count <= '0; end
                      else count <= count + 1'b1;
                HOLD: if (count == HOLD_CYCLES - 1) begin phase <= RX; count <= '0; end
                      else count <= count + 1'b1;
                RX:   count <= '0;
                default: begin phase <= OFF; count <= '0; end
            endcase
        end
    end

    // OUTPUTS
    // Registered decodes keep glitches off the analog switches. OC falls two cycles
    // before the OC phase ends, so the held correction settles before TRK closes.
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            ENRX  <= 1'b0;
            ENCAL <= 1'b0;
            OC    <= 1'b0;
            TRK   <= 1'b0;
            RSTH  <= 1'b0;
            READY <= 1'b0;
        end else begin
            ENRX  <= (phase != OFF) || en_sync[1];
            ENCAL <= ((phase != OFF) || en_sync[1]) && (phase != RX) &&
                     !(phase == HOLD && count == HOLD_CYCLES - 1);
            RSTH  <= (phase == OFF && en_sync[1]) ||
                     (phase == BIAS && count != BIAS_CYCLES - 1);
            OC    <= (phase == BIAS && count == BIAS_CYCLES - 1) ||
                     (phase == OCAN && count < OC_CYCLES - 3);
            TRK   <= (phase == OCAN && count == OC_CYCLES - 1) ||
                     (phase == CAL && count != CAL_CYCLES - 1);
            READY <= (phase == HOLD && count == HOLD_CYCLES - 1) || (phase == RX);
        end
    end

    // The host is asked for the calibration tone as soon as EN rises.
    assign CALREQ = EN & RSTN & ~READY;

endmodule
