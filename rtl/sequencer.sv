// ============================================================================
// sequencer.sv  Divra soft-start code sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned START_CODE   = 100,
    parameter int unsigned START_CLOCKS = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       SGOOD_D,
    input  logic [1:0] DIV,
    output logic [6:0] CODE,
    output logic       SINK_EN,
    output logic       RUN,
    output logic       RELEASE,
    output logic       DONE
);

    typedef enum logic [1:0] {
        OFF   = 2'd0,
        START = 2'd1,
        RAMP  = 2'd2,
        FINAL = 2'd3
    } state_t;

    state_t     state;
    logic [1:0] enable_sync;
    logic [1:0] supply_sync;
    logic [1:0] divide;
    logic [2:0] prescale;
    logic [1:0] start_count;
    logic       go;
    logic       step;
    logic       reset_n;

    // A loss of supply-good resets at once, because HOLD can release the
    // level shifters again before the next clock edge. Its release is
    // synchronised by supply_sync.
    assign reset_n = RST_N & SGOOD_D;

    // input synchronisers
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_sync <= 2'b00;
            supply_sync <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], EN};
            supply_sync <= {supply_sync[0], SGOOD_D};
        end
    end

    assign go   = enable_sync[1] && supply_sync[1];
    assign step = (prescale == ((3'd1 << divide) - 3'd1));

    // state and outputs, every output from a flop
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= OFF;
            divide      <= 2'd0;
            prescale    <= 3'd0;
            start_count <= 2'd0;
            CODE        <= 7'd0;
            SINK_EN     <= 1'b0;
            RUN         <= 1'b0;
            RELEASE     <= 1'b0;
            DONE        <= 1'b0;
        end else if (!go) begin
            state       <= OFF;
            prescale    <= 3'd0;
            start_count <= 2'd0;
            CODE        <= 7'd0;
            SINK_EN     <= 1'b0;
            RUN         <= 1'b0;
            RELEASE     <= 1'b0;
            DONE        <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state       <= START;
                    divide      <= DIV;
                    start_count <= 2'(START_CLOCKS - 1);
                    CODE        <= 7'(START_CODE);
                    SINK_EN     <= 1'b1;
                    RUN         <= 1'b1;
                end

                START: begin
                    if (start_count == 2'd0) begin
                        state    <= RAMP;
                        prescale <= 3'd0;
                        RELEASE  <= 1'b1;
                    end else begin
                        start_count <= start_count - 2'd1;
                    end
                end

                RAMP: begin
                    if (CODE == 7'd0) begin
                        state   <= FINAL;
                        SINK_EN <= 1'b0;
                        DONE    <= 1'b1;
                    end else if (step) begin
                        prescale <= 3'd0;
                        CODE     <= CODE - 7'd1;
                    end else begin
                        prescale <= prescale + 3'd1;
                    end
                end

                default: begin
                    state <= FINAL;
                end
            endcase
        end
    end

endmodule
