// ============================================================================
// sequencer_tb.sv  self-checking sequencer testbench with reset test
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD     = 2500.0;
    localparam int  START_CODE = 100;
    localparam int  STATES     = 9;
    localparam int  SEED       = 1;
    localparam int  EVENTS     = 3000;
    localparam int  SHOWN      = 20;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN;
    logic       SGOOD_D;
    logic [1:0] DIV;
    logic       SEQ;
    wire  [6:0] CODE;
    wire        SINK_EN;
    wire        RUN;
    wire        RELEASE;
    wire        DONE;
    wire        RUN2;
    wire        SELECT1;
    wire        SELECT2;
    wire        RELEASE2;
    wire        DONE2;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .SGOOD_D(SGOOD_D), .DIV(DIV), .SEQ(SEQ),
        .CODE(CODE), .SINK_EN(SINK_EN), .RUN(RUN), .RELEASE(RELEASE), .DONE(DONE),
        .RUN2(RUN2), .SELECT1(SELECT1), .SELECT2(SELECT2), .RELEASE2(RELEASE2),
        .DONE2(DONE2)
    );

    // Rising edges fall at 1250 ns + k x 2500 ns. Every input change is made
    // at an odd multiple of 5 ns after an edge, so none meets an edge or a
    // mid-cycle check.
    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    typedef enum int {
        STATE_OFF, STATE_START, STATE_RAMP, STATE_DONE, STATE_PARK,
        STATE_SELECT, STATE_START2, STATE_RAMP2, STATE_DONE2
    } state_t;

    state_t     model_state = STATE_OFF;
    bit         model_known = 0;
    logic [1:0] enable_seen = 2'b00;
    logic [1:0] supply_seen = 2'b00;
    int         model_divide = 0;
    bit         model_sequenced = 0;
    int         ramp_clocks = 0;

    // input edges in each state, for coverage
    int         enable_falls [STATES];
    int         enable_rises [STATES];
    int         supply_falls [STATES];
    int         reset_falls [STATES];
    int         short_supply [STATES];
    int         sequence_moves [STATES];
    time        supply_fell = 0;
    state_t     supply_fell_in = STATE_OFF;

    function automatic int model_code();
        case (model_state)
            STATE_START, STATE_START2: return START_CODE;
            STATE_RAMP, STATE_RAMP2:   return START_CODE - (ramp_clocks >> model_divide);
            default:                   return 0;
        endcase
    endfunction

    // {RUN, RELEASE, SINK_EN, DONE, RUN2, SELECT1, SELECT2, RELEASE2, DONE2,
    // CODE} as the state table gives them
    function automatic logic [15:0] model_outputs();
        logic sequenced;
        sequenced = model_sequenced;
        case (model_state)
            STATE_START:  return {4'b1010, sequenced, 4'b1000, 7'(model_code())};
            STATE_RAMP:   return {4'b1110, sequenced, 4'b1000, 7'(model_code())};
            STATE_DONE:   return {4'b1101, sequenced, !sequenced, 3'b000, 7'd0};
            STATE_PARK:   return {4'b1101, 1'b1, 4'b0000, 7'd0};
            STATE_SELECT: return {4'b1101, 1'b1, 4'b0100, 7'd0};
            STATE_START2: return {4'b1111, 1'b1, 4'b0100, 7'(model_code())};
            STATE_RAMP2:  return {4'b1111, 1'b1, 4'b0110, 7'(model_code())};
            STATE_DONE2:  return {4'b1101, 1'b1, 4'b0111, 7'd0};
            default:      return 16'd0;
        endcase
    endfunction

    task automatic model_reset();
        model_state = STATE_OFF;
        enable_seen = 2'b00;
        supply_seen = 2'b00;
        ramp_clocks = 0;
    endtask

    // RST_N low resets at once, and so does SGOOD_D low (design review,
    // finding DR-10). Either one held low keeps the model in reset. The
    // state each one fell in is counted here, before the reset, because
    // another process at the same edge could see either state.
    always @(negedge RST_N) begin
        if (model_known)
            reset_falls[model_state]++;
        if (RST_N === 1'b0)
            model_known = 1;
        model_reset();
    end

    always @(negedge SGOOD_D) begin
        if (model_known)
            supply_falls[model_state]++;
        supply_fell    = $time;
        supply_fell_in = model_state;
        model_reset();
    end

    always @(posedge CLK) begin
        if (RST_N !== 1'b1 || SGOOD_D !== 1'b1)
            model_reset();
        else
            model_clock();
    end

    // Each input passes two flops, and the state moves on the clock after
    // the second flop shows it. SEQ and DIV are read only on leaving OFF.
    task automatic model_clock();
        bit go;
        go = enable_seen[1] && supply_seen[1];
        enable_seen = {enable_seen[0], EN};
        supply_seen = {supply_seen[0], 1'b1};
        if (!go) begin
            model_state = STATE_OFF;
            ramp_clocks = 0;
        end else begin
            case (model_state)
                STATE_OFF: begin
                    model_state     = STATE_START;
                    model_divide    = DIV;
                    model_sequenced = SEQ;
                end
                STATE_START: begin
                    model_state = STATE_RAMP;
                    ramp_clocks = 0;
                end
                STATE_RAMP: begin
                    ramp_clocks++;
                    if (ramp_clocks > (START_CODE << model_divide))
                        model_state = STATE_DONE;
                end
                STATE_DONE: begin
                    if (model_sequenced)
                        model_state = STATE_PARK;
                end
                STATE_PARK:
                    model_state = STATE_SELECT;
                STATE_SELECT:
                    model_state = STATE_START2;
                STATE_START2: begin
                    model_state = STATE_RAMP2;
                    ramp_clocks = 0;
                end
                STATE_RAMP2: begin
                    ramp_clocks++;
                    if (ramp_clocks > (START_CODE << model_divide))
                        model_state = STATE_DONE2;
                end
                default: ;
            endcase
        end
    endtask

    function automatic bit model_final();
        return model_state == STATE_DONE2 || (model_state == STATE_DONE && !model_sequenced);
    endfunction

    function automatic string state_label(input state_t state);
        string name;
        name = state.name();
        return name.substr(6, name.len() - 1);
    endfunction

    // ------------------------------------------------------------------------
    // Counters and reporting
    // ------------------------------------------------------------------------
    int    failures = 0;
    int    unknown_outputs = 0;
    int    checks = 0;
    string case_name = "power-up";

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0d ns [%s] %s", $time, case_name, message);
    endtask

    function automatic logic [15:0] outputs();
        return {RUN, RELEASE, SINK_EN, DONE, RUN2, SELECT1, SELECT2, RELEASE2, DONE2, CODE};
    endfunction

    // Reset test: once RST_N has been asserted, every output is known at
    // every check, each unknown port at a check counted once.
    task automatic check_known();
        if ($isunknown(CODE))     unknown_outputs++;
        if ($isunknown(SINK_EN))  unknown_outputs++;
        if ($isunknown(RUN))      unknown_outputs++;
        if ($isunknown(RELEASE))  unknown_outputs++;
        if ($isunknown(DONE))     unknown_outputs++;
        if ($isunknown(RUN2))     unknown_outputs++;
        if ($isunknown(SELECT1))  unknown_outputs++;
        if ($isunknown(SELECT2))  unknown_outputs++;
        if ($isunknown(RELEASE2)) unknown_outputs++;
        if ($isunknown(DONE2))    unknown_outputs++;
    endtask

    task automatic compare(input string where);
        logic [15:0] expected;
        logic [15:0] actual;
        if (!model_known)
            return;
        checks++;
        check_known();
        expected = model_outputs();
        actual   = outputs();
        if (actual !== expected)
            fail($sformatf({"%s: %s, RUN RELEASE SINK_EN DONE RUN2 SELECT1 SELECT2 RELEASE2",
                            " DONE2 %b CODE %0d, expected %b CODE %0d"},
                           where, model_state.name(), actual[15:7], actual[6:0],
                           expected[15:7], expected[6:0]));
    endtask

    always @(negedge CLK)
        compare("mid-cycle");

    always @(negedge RST_N) begin
        #1;
        compare("1 ns after RST_N fell");
    end

    always @(negedge SGOOD_D) begin
        #1;
        compare("1 ns after SGOOD_D fell");
    end

    // ------------------------------------------------------------------------
    // Sequence shape, from the outputs alone
    // ------------------------------------------------------------------------
    // The state-table row of the outputs at each mid-cycle check, and the
    // count of clocks that each code was held. PARK drives the outputs of
    // DONE with SEQ high, so the two are one row here, two clocks long.
    typedef enum int {
        ROW_OFF, ROW_START, ROW_RAMP, ROW_DONE, ROW_SELECT, ROW_START2,
        ROW_RAMP2, ROW_DONE2, ROW_NONE
    } row_t;

    row_t       last_row = ROW_OFF;
    int         last_code = 0;
    logic       last_done = 1'b0;
    int         held_clocks = 0;
    int         done_clocks = 0;
    int         shape_divide = 0;
    logic       shape_sequenced = 1'b0;
    logic [1:0] divide_at_edge;
    logic       sequence_at_edge;
    int         whole_ramps [8];
    int         whole_second_ramps [4];

    always @(posedge CLK) begin
        divide_at_edge   = DIV;
        sequence_at_edge = SEQ;
    end

    function automatic row_t row_of(input logic [15:0] value);
        logic [8:0] flags;
        logic [7:0] first;
        int         code;
        flags = value[15:7];
        first = {flags[8:5], flags[3:0]};
        code  = value[6:0];
        if (flags == 9'b0000_0_0000 && code == 0)
            return ROW_OFF;
        if (first == 8'b1010_1000 && code == START_CODE)
            return ROW_START;
        if (first == 8'b1110_1000 && code <= START_CODE)
            return ROW_RAMP;
        if (flags[8:5] == 4'b1101 && flags[3] == !flags[4] && flags[2:0] == 3'b000 && code == 0)
            return ROW_DONE;
        if (flags == 9'b1101_1_0100 && code == 0)
            return ROW_SELECT;
        if (flags == 9'b1111_1_0100 && code == START_CODE)
            return ROW_START2;
        if (flags == 9'b1111_1_0110 && code <= START_CODE)
            return ROW_RAMP2;
        if (flags == 9'b1101_1_0111 && code == 0)
            return ROW_DONE2;
        return ROW_NONE;
    endfunction

    // One code of either ramp against the code before it
    task automatic ramp_step(input row_t row, input row_t start_row, input int code);
        int hold;
        hold = last_code == 0 ? 1 : 1 << shape_divide;
        if (last_row == start_row) begin
            if (code != START_CODE)
                fail($sformatf("%s begins at CODE %0d", row.name(), code));
            held_clocks = 0;
        end else if (last_row != row) begin
            fail($sformatf("%s follows %s", row.name(), last_row.name()));
        end else if (code == last_code) begin
            if (held_clocks >= hold)
                fail($sformatf("CODE %0d held longer than %0d clocks", code, hold));
        end else if (code != last_code - 1 || held_clocks != hold) begin
            fail($sformatf("CODE %0d after %0d held %0d clocks, DIV = %0d",
                           code, last_code, held_clocks, shape_divide));
            held_clocks = 0;
        end else begin
            held_clocks = 0;
        end
        held_clocks++;
    endtask

    // The end of either ramp, one clock after CODE 0
    task automatic ramp_end(input row_t row, output bit whole);
        whole = last_code == 0 && held_clocks == 1;
        if (!whole)
            fail($sformatf("%s after CODE %0d held %0d clocks", row.name(), last_code, held_clocks));
    endtask

    always @(negedge CLK) begin
        row_t row;
        int   code;
        bit   whole;
        if (model_known && !$isunknown(outputs())) begin
            row  = row_of(outputs());
            code = CODE;
            case (row)
                ROW_NONE:
                    fail($sformatf("outputs %b CODE %0d are no row of the state table",
                                   outputs() >> 7, code));
                ROW_START: begin
                    if (last_row != ROW_OFF)
                        fail($sformatf("START follows %s", last_row.name()));
                    shape_divide    = divide_at_edge;
                    shape_sequenced = sequence_at_edge;
                end
                ROW_RAMP:
                    ramp_step(ROW_RAMP, ROW_START, code);
                ROW_DONE: begin
                    if (last_row == ROW_RAMP) begin
                        ramp_end(ROW_DONE, whole);
                        if (whole)
                            whole_ramps[4 * shape_sequenced + shape_divide]++;
                        done_clocks = 0;
                    end else if (last_row != ROW_DONE) begin
                        fail($sformatf("DONE follows %s", last_row.name()));
                    end else if (shape_sequenced && done_clocks >= 2) begin
                        fail("DONE and PARK last more than 2 clocks");
                    end
                    done_clocks++;
                end
                ROW_SELECT:
                    if (last_row != ROW_DONE || done_clocks != 2)
                        fail($sformatf("SELECT follows %s after %0d clocks of DONE and PARK",
                                       last_row.name(), done_clocks));
                ROW_START2:
                    if (last_row != ROW_SELECT)
                        fail($sformatf("START2 follows %s", last_row.name()));
                ROW_RAMP2:
                    ramp_step(ROW_RAMP2, ROW_START2, code);
                ROW_DONE2: begin
                    if (last_row == ROW_RAMP2) begin
                        ramp_end(ROW_DONE2, whole);
                        if (whole)
                            whole_second_ramps[shape_divide]++;
                    end else if (last_row != ROW_DONE2) begin
                        fail($sformatf("DONE2 follows %s", last_row.name()));
                    end
                end
                default: ;
            endcase

            // RUN2 holds the SEQ of the last exit from OFF, and DONE stays
            // high until OFF
            if (row != ROW_OFF && row != ROW_NONE && RUN2 !== shape_sequenced)
                fail($sformatf("RUN2 %b in %s, SEQ was %b on leaving OFF",
                               RUN2, row.name(), shape_sequenced));
            if (last_done && !DONE && row != ROW_OFF)
                fail($sformatf("DONE fell in %s", row.name()));

            last_row  = row;
            last_code = code;
            last_done = DONE;
        end
    end

    // ------------------------------------------------------------------------
    // Coverage of input edges in each state
    // ------------------------------------------------------------------------
    // SGOOD_D and RST_N reset at once, so they can rise only in OFF. Their
    // falls are counted by the model.
    always @(negedge EN)
        if (model_known)
            enable_falls[model_state]++;

    always @(posedge EN)
        if (model_known)
            enable_rises[model_state]++;

    always @(posedge SGOOD_D)
        if (model_known && $time - supply_fell < PERIOD)
            short_supply[supply_fell_in]++;

    always @(SEQ)
        if (model_known)
            sequence_moves[model_state]++;

    task automatic check_coverage();
        state_t state;
        for (int index = STATE_OFF; index <= STATE_DONE2; index++) begin
            state = state_t'(index);
            if (enable_falls[index] == 0)
                fail($sformatf("EN never fell in %s", state.name()));
            if (enable_rises[index] == 0)
                fail($sformatf("EN never rose in %s", state.name()));
            if (supply_falls[index] == 0)
                fail($sformatf("SGOOD_D never fell in %s", state.name()));
            if (short_supply[index] == 0)
                fail($sformatf("no SGOOD_D pulse shorter than a clock in %s", state.name()));
            if (reset_falls[index] == 0)
                fail($sformatf("RST_N never fell in %s", state.name()));
            if (sequence_moves[index] == 0)
                fail($sformatf("SEQ never moved in %s", state.name()));
        end
        for (int divide = 0; divide < 4; divide++) begin
            if (whole_ramps[divide] == 0)
                fail($sformatf("no whole ramp with SEQ low, DIV = %0d", divide));
            if (whole_ramps[4 + divide] == 0)
                fail($sformatf("no whole first ramp with SEQ high, DIV = %0d", divide));
            if (whole_second_ramps[divide] == 0)
                fail($sformatf("no whole second ramp, DIV = %0d", divide));
        end
    endtask

    task automatic report_coverage();
        $display("coverage state   EN falls  EN rises  SGOOD_D falls  short SGOOD_D  RST_N falls  SEQ moves");
        for (int index = STATE_OFF; index <= STATE_DONE2; index++)
            $display("coverage %-6s  %8d  %8d  %13d  %13d  %11d  %9d",
                     state_label(state_t'(index)), enable_falls[index], enable_rises[index],
                     supply_falls[index], short_supply[index], reset_falls[index],
                     sequence_moves[index]);
        $display("coverage DIV  whole ramps SEQ low  first ramps SEQ high  second ramps");
        for (int divide = 0; divide < 4; divide++)
            $display("coverage %3d  %20d  %20d  %12d", divide, whole_ramps[divide],
                     whole_ramps[4 + divide], whole_second_ramps[divide]);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    // Wait for a rising edge, then offset ns (an odd multiple of 5)
    task automatic after_edge(input int offset);
        @(posedge CLK);
        #(offset);
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Wait until the model shows state (and code, unless negative), and
    // return 5 ns after the edge that brought it there
    task automatic await_state(input state_t state, input int code);
        int waited;
        waited = 0;
        while (!(model_state == state && (code < 0 || model_code() == code))) begin
            after_edge(5);
            waited++;
            if (waited > 4 * (START_CODE << 3)) begin
                fail($sformatf("model never reached %s, CODE %0d", state.name(), code));
                return;
            end
        end
    endtask

    // DONE with SEQ low, DONE2 with SEQ high
    task automatic await_final();
        int waited;
        waited = 0;
        while (!model_final()) begin
            after_edge(5);
            waited++;
            if (waited > 4 * (START_CODE << 3)) begin
                fail("model never reached its final state");
                return;
            end
        end
    endtask

    // OFF with every input quiet, EN low
    task automatic quiet_off(input int divide, input bit sequenced);
        after_edge(505);
        RST_N   = 1'b1;
        SGOOD_D = 1'b1;
        EN      = 1'b0;
        DIV     = 2'(divide);
        SEQ     = sequenced;
        clocks(3);
        #505;
    endtask

    task automatic begin_ramp(input int divide, input bit sequenced);
        quiet_off(divide, sequenced);
        EN = 1'b1;
    endtask

    task automatic finish_ramp();
        await_final();
        clocks(3);
        #505 EN = 1'b0;
        clocks(4);
    endtask

    // Inverts one input for width ns and restores it
    task automatic pulse(input int which, input int width);
        case (which)
            0: EN = ~EN;
            1: SGOOD_D = 1'b0;
            default: RST_N = 1'b0;
        endcase
        #(width);
        case (which)
            0: EN = ~EN;
            1: SGOOD_D = 1'b1;
            default: RST_N = 1'b1;
        endcase
    endtask

    function automatic string input_name(input int which);
        case (which)
            0: return "EN";
            1: return "SGOOD_D";
            default: return "RST_N";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Points of the sequence at which each input is pulsed. Points after
    // DONE are reached with SEQ high only.
    localparam int POINTS = 16;
    localparam int WIDTHS = 5;

    state_t point_states [POINTS] = '{STATE_OFF, STATE_OFF, STATE_START, STATE_RAMP,
                                      STATE_RAMP, STATE_RAMP, STATE_RAMP, STATE_DONE,
                                      STATE_PARK, STATE_SELECT, STATE_START2, STATE_RAMP2,
                                      STATE_RAMP2, STATE_RAMP2, STATE_RAMP2, STATE_DONE2};
    int     point_codes [POINTS]  = '{-1, -1, -1, 100, 50, 1, 0, -1,
                                      -1, -1, -1, 100, 50, 1, 0, -1};
    int     widths [WIDTHS]       = '{200, 1010, 2500, 7500, 25000};

    function automatic string point_name(input int point);
        case (point)
            0: return "OFF with EN low";
            1: return "OFF while EN is synchronised";
            default:
                if (point_codes[point] < 0)
                    return state_label(point_states[point]);
                else
                    return $sformatf("%s at CODE %0d", state_label(point_states[point]),
                                     point_codes[point]);
        endcase
    endfunction

    // Power-up with every input unknown, and RST_N asserted before the
    // first clock edge
    task automatic power_up();
        case_name = "power-up reset";
        RST_N   = 1'bx;
        EN      = 1'bx;
        SGOOD_D = 1'bx;
        DIV     = 2'bxx;
        SEQ     = 1'bx;
        #100 RST_N = 1'b0;
        clocks(3);
        #505;
        EN      = 1'b0;
        SGOOD_D = 1'b1;
        DIV     = 2'd0;
        SEQ     = 1'b0;
        clocks(2);
        #505 RST_N = 1'b1;
        clocks(4);
    endtask

    // A reset held while EN and SGOOD_D are already high
    task automatic reset_with_inputs_high();
        for (int sequenced = 0; sequenced < 2; sequenced++) begin
            case_name = $sformatf("reset with EN and SGOOD_D high, SEQ %0d", sequenced);
            after_edge(305);
            RST_N = 1'b0;
            #200;
            EN      = 1'b1;
            SGOOD_D = 1'b1;
            DIV     = 2'd0;
            SEQ     = 1'(sequenced);
            clocks(3);
            #305 RST_N = 1'b1;
            finish_ramp();
        end
    endtask

    task automatic whole_ramps_each_divide();
        for (int sequenced = 0; sequenced < 2; sequenced++)
            for (int divide = 0; divide < 4; divide++) begin
                case_name = $sformatf("whole sequence, SEQ %0d, DIV = %0d", sequenced, divide);
                begin_ramp(divide, 1'(sequenced));
                finish_ramp();
            end
    endtask

    // Output edges at DIV = 0, each as its edge number counted from the
    // edge that enters START, in order
    localparam int HORIZON = 300;

    string edges_low  = "1 RELEASE, 101 CODE = 0, 102 SINK_EN, 102 DONE";
    string edges_high = {"1 RELEASE, 101 CODE = 0, 102 SINK_EN, 102 DONE, 102 SELECT1, ",
                         "104 SELECT2, 105 SINK_EN, 106 RELEASE2, 206 CODE = 0, ",
                         "207 SINK_EN, 207 DONE2"};

    function automatic string output_name(input int index);
        case (index)
            0:       return "RUN";
            1:       return "RELEASE";
            2:       return "SINK_EN";
            3:       return "DONE";
            4:       return "RUN2";
            5:       return "SELECT1";
            6:       return "SELECT2";
            7:       return "RELEASE2";
            8:       return "DONE2";
            default: return "CODE = 0";
        endcase
    endfunction

    task automatic sequence_edges();
        string       seen;
        string       expected;
        logic [15:0] previous;
        logic [15:0] present;
        bit          changed;
        for (int sequenced = 0; sequenced < 2; sequenced++) begin
            case_name = $sformatf("output edges, SEQ %0d, DIV = 0", sequenced);
            if (sequenced)
                expected = edges_high;
            else
                expected = edges_low;
            seen = "";

            begin_ramp(0, 1'(sequenced));
            await_state(STATE_START, -1);
            previous = outputs();
            for (int edge_index = 1; edge_index <= HORIZON; edge_index++) begin
                after_edge(5);
                present = outputs();
                for (int index = 0; index < 10; index++) begin
                    if (index < 9)
                        changed = present[15 - index] !== previous[15 - index];
                    else
                        changed = present[6:0] === 7'd0 && previous[6:0] !== 7'd0;
                    if (changed && seen == "")
                        seen = $sformatf("%0d %s", edge_index, output_name(index));
                    else if (changed)
                        seen = $sformatf("%s, %0d %s", seen, edge_index, output_name(index));
                end
                previous = present;
            end

            if (seen != expected)
                fail($sformatf("output edges {%s}, expected {%s}", seen, expected));
            finish_ramp();
        end
    endtask

    // Every input pulsed at every point of the sequence, with widths from
    // well inside one clock to ten clocks. Pulses start 305 to 705 ns after
    // the edge that reached the point.
    task automatic pulses_at_each_point();
        for (int which = 0; which < 3; which++)
            for (int point = 0; point < POINTS; point++)
                for (int sequenced = 0; sequenced < 2; sequenced++) begin
                    if (!sequenced && point_states[point] > STATE_DONE)
                        continue;
                    for (int width = 0; width < WIDTHS; width++) begin
                        case_name = $sformatf("%s pulsed for %0d ns at %s, SEQ %0d",
                                              input_name(which), widths[width],
                                              point_name(point), sequenced);
                        if (point == 0) begin
                            quiet_off((point + width) % 4, 1'(sequenced));
                            after_edge(5);
                        end else begin
                            begin_ramp((point + width) % 4, 1'(sequenced));
                            if (point == 1)
                                after_edge(5);
                            else
                                await_state(point_states[point], point_codes[point]);
                        end
                        #(300 + 100 * width);
                        pulse(which, widths[width]);
                        if (point == 0) begin
                            clocks(2);
                            #505 EN = 1'b1;
                        end
                        finish_ramp();
                    end
                end
    endtask

    // DIV moved in either ramp, which must not change its pace
    task automatic divide_moves_in_ramp();
        for (int divide = 0; divide < 4; divide++) begin
            case_name = $sformatf("DIV moved in both ramps, DIV = %0d", divide);
            begin_ramp(divide, 1'b1);
            await_state(STATE_RAMP, 90);
            #500 DIV = 2'(3 - divide);
            await_state(STATE_RAMP, 40);
            #500 DIV = 2'(divide ^ 1);
            await_state(STATE_RAMP2, 90);
            #500 DIV = 2'(divide ^ 2);
            await_state(STATE_RAMP2, 40);
            #500 DIV = 2'(3 - divide);
            finish_ramp();
        end
    endtask

    // SEQ moved while the sequencer runs, which must take effect only at
    // the next exit from OFF
    localparam int MOVES = 8;

    state_t move_states [MOVES] = '{STATE_START, STATE_RAMP, STATE_DONE, STATE_PARK,
                                    STATE_SELECT, STATE_START2, STATE_RAMP2, STATE_DONE2};
    int     move_codes [MOVES]  = '{-1, 90, -1, -1, -1, -1, 50, -1};

    task automatic sequence_moves_while_running();
        for (int sequenced = 0; sequenced < 2; sequenced++)
            for (int divide = 0; divide < 4; divide++) begin
                case_name = $sformatf("SEQ moved while running, SEQ %0d, DIV = %0d",
                                      sequenced, divide);
                begin_ramp(divide, 1'(sequenced));
                for (int move = 0; move < MOVES; move++) begin
                    if (!sequenced && move_states[move] > STATE_DONE)
                        break;
                    await_state(move_states[move], move_codes[move]);
                    #300 SEQ = ~SEQ;
                end

                // final state held with SEQ moved
                clocks(6);
                if (!model_final())
                    fail($sformatf("left the final state for %s", model_state.name()));
                if (SEQ == 1'(sequenced))
                    #305 SEQ = ~SEQ;

                case_name = $sformatf("restart after SEQ moved, SEQ %0d, DIV = %0d",
                                      1 - sequenced, divide);
                clocks(3);
                #505 EN = 1'b0;
                clocks(4);
                #505 EN = 1'b1;
                await_state(STATE_START, -1);
                #300;
                if (RUN2 !== !sequenced)
                    fail($sformatf("RUN2 %b in START with SEQ %0d", RUN2, 1 - sequenced));
                finish_ramp();
            end
    endtask

    // Fixed-seed random stimulus. Every delay keeps changes at an odd
    // multiple of 5 ns after an edge.
    task automatic random_events();
        int seed;
        int wait_clocks;
        int choice;
        int width;
        seed = SEED;
        case_name = "random";
        begin_ramp(0, 1'b1);
        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            choice = $unsigned($random(seed)) % 100;
            if (choice < 60)
                wait_clocks = $unsigned($random(seed)) % 4;
            else if (choice < 90)
                wait_clocks = $unsigned($random(seed)) % 150;
            else
                wait_clocks = $unsigned($random(seed)) % 900;
            if (wait_clocks == 0) begin
                #(10 + 10 * ($unsigned($random(seed)) % 100));
            end else begin
                clocks(wait_clocks);
                #(5 + 10 * ($unsigned($random(seed)) % 249));
            end
            choice = $unsigned($random(seed)) % 100;
            width  = 10 + 10 * ($unsigned($random(seed)) % 1000);
            if (choice < 45)
                EN = ~EN;
            else if (choice < 65)
                pulse(1, width);
            else if (choice < 80)
                pulse(2, width);
            else if (choice < 90)
                DIV = 2'($unsigned($random(seed)) % 4);
            else
                SEQ = ~SEQ;
        end
        clocks(2);
        #505 EN = 1'b1;
        finish_ramp();
    endtask

    initial begin
        power_up();
        reset_with_inputs_high();
        whole_ramps_each_divide();
        sequence_edges();
        pulses_at_each_point();
        divide_moves_in_ramp();
        sequence_moves_while_running();
        random_events();

        case_name = "coverage";
        check_coverage();
        report_coverage();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
