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
    input  logic       SEQ,
    output logic [6:0] CODE,
    output logic       SINK_EN,
    output logic       RUN,
    output logic       RELEASE,
    output logic       DONE,
    output logic       RUN2,
    output logic       SELECT1,
    output logic       SELECT2,
    output logic       RELEASE2,
    output logic       DONE2
);

    typedef enum logic [3:0] {
        OFF    = 4'd0,
        START  = 4'd1,
        RAMP   = 4'd2,
        FINAL  = 4'd3,
        PARK   = 4'd4,
        SELECT = 4'd5,
        START2 = 4'd6,
        RAMP2  = 4'd7,
        FINAL2 = 4'd8
    } state_t;

    // Yosys would re-encode the state one-hot and drop the default branch,
    // so FSM extraction is turned off to keep unlisted codes going to OFF.
    (* fsm_encoding = "none" *)
    state_t     state;
    logic [1:0] enable_sync;
    logic [1:0] supply_sync;
    logic [1:0] divide;
    logic       sequenced;
    logic [2:0] prescale;
    logic [1:0] start_count;
    logic       go;
    logic       listed;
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

    // An unlisted state code clears every output as OFF does, so that it
    // cannot pose as a finished ramp
    assign listed = (state <= FINAL2);
    assign step = (prescale == ((3'd1 << divide) - 3'd1));

    // state and outputs, every output from a flop
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= OFF;
            divide      <= 2'd0;
            sequenced   <= 1'b0;
            prescale    <= 3'd0;
            start_count <= 2'd0;
            CODE        <= 7'd0;
            SINK_EN     <= 1'b0;
            RUN         <= 1'b0;
            RELEASE     <= 1'b0;
            DONE        <= 1'b0;
            RUN2        <= 1'b0;
            SELECT1     <= 1'b0;
            SELECT2     <= 1'b0;
            RELEASE2    <= 1'b0;
            DONE2       <= 1'b0;
        end else if (!go || !listed) begin
            state       <= OFF;
            prescale    <= 3'd0;
            start_count <= 2'd0;
            CODE        <= 7'd0;
            SINK_EN     <= 1'b0;
            RUN         <= 1'b0;
            RELEASE     <= 1'b0;
            DONE        <= 1'b0;
            RUN2        <= 1'b0;
            SELECT1     <= 1'b0;
            SELECT2     <= 1'b0;
            RELEASE2    <= 1'b0;
            DONE2       <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state       <= START;
                    divide      <= DIV;
                    sequenced   <= SEQ;
                    start_count <= 2'(START_CLOCKS - 1);
                    CODE        <= 7'(START_CODE);
                    SINK_EN     <= 1'b1;
                    RUN         <= 1'b1;
                    RUN2        <= SEQ;
                    SELECT1     <= 1'b1;
                end

                START, START2: begin
                    if (start_count == 2'd0) begin
                        prescale <= 3'd0;
                        if (state == START) begin
                            state   <= RAMP;
                            RELEASE <= 1'b1;
                        end else begin
                            state    <= RAMP2;
                            RELEASE2 <= 1'b1;
                        end
                    end else begin
                        start_count <= start_count - 2'd1;
                    end
                end

                RAMP, RAMP2: begin
                    if (CODE == 7'd0) begin
                        SINK_EN <= 1'b0;
                        if (state == RAMP) begin
                            state   <= FINAL;
                            DONE    <= 1'b1;
                            SELECT1 <= !sequenced;
                        end else begin
                            state <= FINAL2;
                            DONE2 <= 1'b1;
                        end
                    end else if (step) begin
                        prescale <= 3'd0;
                        CODE     <= CODE - 7'd1;
                    end else begin
                        prescale <= prescale + 3'd1;
                    end
                end

                FINAL: begin
                    if (sequenced)
                        state <= PARK;
                end

                // SELECT1 fell on entering FINAL, and its gate falls slowly
                // in the switch cell. PARK holds SELECT2 off for one more
                // clock, so the select pair breaks before it makes.
                PARK: begin
                    state   <= SELECT;
                    SELECT2 <= 1'b1;
                end

                SELECT: begin
                    state       <= START2;
                    start_count <= 2'(START_CLOCKS - 1);
                    CODE        <= 7'(START_CODE);
                    SINK_EN     <= 1'b1;
                end

                FINAL2: ;

                default: ;
            endcase
        end
    end

endmodule
