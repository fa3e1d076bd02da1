// ============================================================================
// sequencer_tb.sv  self-checking sequencer testbench with reset test
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD     = 2500.0;
    localparam int  START_CODE = 100;
    localparam int  SEED       = 1;
    localparam int  EVENTS     = 3000;
    localparam int  SHOWN      = 20;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN;
    logic       SGOOD_D;
    logic [1:0] DIV;
    wire  [6:0] CODE;
    wire        SINK_EN;
    wire        RUN;
    wire        RELEASE;
    wire        DONE;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .SGOOD_D(SGOOD_D), .DIV(DIV),
        .CODE(CODE), .SINK_EN(SINK_EN), .RUN(RUN), .RELEASE(RELEASE), .DONE(DONE)
    );

    // Rising edges fall at 1250 ns + k x 2500 ns. Every input change is made
    // at an odd multiple of 5 ns after an edge, so none meets an edge or a
    // mid-cycle check.
    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    typedef enum int {STATE_OFF, STATE_START, STATE_RAMP, STATE_DONE} state_t;

    state_t     model_state = STATE_OFF;
    bit         model_known = 0;
    logic [1:0] enable_seen = 2'b00;
    logic [1:0] supply_seen = 2'b00;
    int         model_divide = 0;
    int         ramp_clocks = 0;

    // input edges in each state, for coverage
    int         enable_falls [4] = '{0, 0, 0, 0};
    int         enable_rises [4] = '{0, 0, 0, 0};
    int         supply_falls [4] = '{0, 0, 0, 0};
    int         reset_falls [4]  = '{0, 0, 0, 0};
    int         short_supply [4] = '{0, 0, 0, 0};
    time        supply_fell = 0;
    state_t     supply_fell_in = STATE_OFF;

    function automatic int model_code();
        case (model_state)
            STATE_START: return START_CODE;
            STATE_RAMP:  return START_CODE - (ramp_clocks >> model_divide);
            default:     return 0;
        endcase
    endfunction

    // {RUN, RELEASE, SINK_EN, DONE, CODE} as the state table gives them
    function automatic logic [10:0] model_outputs();
        case (model_state)
            STATE_START: return {4'b1010, 7'(model_code())};
            STATE_RAMP:  return {4'b1110, 7'(model_code())};
            STATE_DONE:  return {4'b1101, 7'd0};
            default:     return {4'b0000, 7'd0};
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
    // the second flop shows it.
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
                    model_state  = STATE_START;
                    model_divide = DIV;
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
                default: ;
            endcase
        end
    endtask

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

    function automatic logic [10:0] outputs();
        return {RUN, RELEASE, SINK_EN, DONE, CODE};
    endfunction

    // Reset test: once RST_N has been asserted, every output is known at
    // every check, each unknown port at a check counted once.
    task automatic check_known();
        if ($isunknown(CODE))    unknown_outputs++;
        if ($isunknown(SINK_EN)) unknown_outputs++;
        if ($isunknown(RUN))     unknown_outputs++;
        if ($isunknown(RELEASE)) unknown_outputs++;
        if ($isunknown(DONE))    unknown_outputs++;
    endtask

    task automatic compare(input string where);
        logic [10:0] expected;
        logic [10:0] actual;
        if (!model_known)
            return;
        checks++;
        check_known();
        expected = model_outputs();
        actual   = outputs();
        if (actual !== expected)
            fail($sformatf("%s: %s, RUN RELEASE SINK_EN DONE %b CODE %0d, expected %b CODE %0d",
                           where, model_state.name(), actual[10:7], actual[6:0],
                           expected[10:7], expected[6:0]));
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
    // Ramp shape, from the outputs alone
    // ------------------------------------------------------------------------
    // The state-table row of the outputs at each mid-cycle check, and the
    // count of clocks that each code was held.
    typedef enum int {ROW_OFF, ROW_START, ROW_RAMP, ROW_DONE, ROW_NONE} row_t;

    row_t       last_row = ROW_OFF;
    int         last_code = 0;
    int         held_clocks = 0;
    int         shape_divide = 0;
    logic [1:0] divide_at_edge;
    int         whole_ramps [4] = '{0, 0, 0, 0};

    always @(posedge CLK)
        divide_at_edge = DIV;

    function automatic row_t row_of(input logic [10:0] value);
        int code;
        code = value[6:0];
        if (value[10:7] == 4'b0000 && code == 0)
            return ROW_OFF;
        if (value[10:7] == 4'b1010 && code == START_CODE)
            return ROW_START;
        if (value[10:7] == 4'b1110 && code <= START_CODE)
            return ROW_RAMP;
        if (value[10:7] == 4'b1101 && code == 0)
            return ROW_DONE;
        return ROW_NONE;
    endfunction

    always @(negedge CLK) begin
        row_t row;
        int   code;
        int   hold;
        if (model_known && !$isunknown(outputs())) begin
            row  = row_of(outputs());
            code = CODE;
            hold = last_code == 0 ? 1 : 1 << shape_divide;
            case (row)
                ROW_NONE:
                    fail($sformatf("outputs %b CODE %0d are no row of the state table",
                                   outputs() >> 7, code));
                ROW_START: begin
                    if (last_row != ROW_OFF)
                        fail($sformatf("START follows %s", last_row.name()));
                    shape_divide = divide_at_edge;
                end
                ROW_RAMP: begin
                    if (last_row == ROW_START) begin
                        if (code != START_CODE)
                            fail($sformatf("RAMP begins at CODE %0d", code));
                        held_clocks = 0;
                    end else if (last_row != ROW_RAMP) begin
                        fail($sformatf("RAMP follows %s", last_row.name()));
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
                end
                ROW_DONE: begin
                    if (last_row == ROW_RAMP) begin
                        if (last_code != 0 || held_clocks != 1)
                            fail($sformatf("DONE after CODE %0d held %0d clocks",
                                           last_code, held_clocks));
                        else
                            whole_ramps[shape_divide]++;
                    end else if (last_row != ROW_DONE) begin
                        fail($sformatf("DONE follows %s", last_row.name()));
                    end
                end
                default: ;
            endcase
            last_row  = row;
            last_code = code;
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

    task automatic check_coverage();
        state_t state;
        for (int index = STATE_OFF; index <= STATE_DONE; index++) begin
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
        end
        for (int divide = 0; divide < 4; divide++)
            if (whole_ramps[divide] == 0)
                fail($sformatf("no whole ramp with DIV = %0d", divide));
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

    // OFF with every input quiet, EN low
    task automatic quiet_off(input int divide);
        after_edge(505);
        RST_N   = 1'b1;
        SGOOD_D = 1'b1;
        EN      = 1'b0;
        DIV     = 2'(divide);
        clocks(3);
        #505;
    endtask

    task automatic begin_ramp(input int divide);
        quiet_off(divide);
        EN = 1'b1;
    endtask

    task automatic finish_ramp();
        await_state(STATE_DONE, -1);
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
    // Points of the sequence at which each input is pulsed
    localparam int POINTS = 8;
    localparam int WIDTHS = 5;

    state_t point_states [POINTS] = '{STATE_OFF, STATE_OFF, STATE_START, STATE_RAMP,
                                      STATE_RAMP, STATE_RAMP, STATE_RAMP, STATE_DONE};
    int     point_codes [POINTS]  = '{-1, -1, -1, 100, 50, 1, 0, -1};
    int     widths [WIDTHS]       = '{200, 1010, 2500, 7500, 25000};

    function automatic string point_name(input int point);
        case (point)
            0:       return "OFF with EN low";
            1:       return "OFF while EN is synchronised";
            2:       return "START";
            7:       return "DONE";
            default: return $sformatf("RAMP at CODE %0d", point_codes[point]);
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
        #100 RST_N = 1'b0;
        clocks(3);
        #505;
        EN      = 1'b0;
        SGOOD_D = 1'b1;
        DIV     = 2'd0;
        clocks(2);
        #505 RST_N = 1'b1;
        clocks(4);
    endtask

    // A reset held while EN and SGOOD_D are already high
    task automatic reset_with_inputs_high();
        case_name = "reset with EN and SGOOD_D high";
        after_edge(305);
        RST_N = 1'b0;
        #200;
        EN      = 1'b1;
        SGOOD_D = 1'b1;
        DIV     = 2'd0;
        clocks(3);
        #305 RST_N = 1'b1;
        finish_ramp();
    endtask

    task automatic whole_ramps_each_divide();
        for (int divide = 0; divide < 4; divide++) begin
            case_name = $sformatf("whole ramp, DIV = %0d", divide);
            begin_ramp(divide);
            finish_ramp();
        end
    endtask

    // Every input pulsed at every point of the sequence, with widths from
    // well inside one clock to ten clocks. Pulses start 305 to 705 ns after
    // the edge that reached the point.
    task automatic pulses_at_each_point();
        for (int which = 0; which < 3; which++)
            for (int point = 0; point < POINTS; point++)
                for (int width = 0; width < WIDTHS; width++) begin
                    case_name = $sformatf("%s pulsed for %0d ns at %s", input_name(which),
                                          widths[width], point_name(point));
                    if (point == 0) begin
                        quiet_off((point + width) % 4);
                        after_edge(5);
                    end else begin
                        begin_ramp((point + width) % 4);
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
    endtask

    // DIV moved while the ramp runs, which must not change its pace
    task automatic divide_moves_in_ramp();
        for (int divide = 0; divide < 4; divide++) begin
            case_name = $sformatf("DIV moved in the ramp, DIV = %0d", divide);
            begin_ramp(divide);
            await_state(STATE_RAMP, 90);
            #500 DIV = 2'(3 - divide);
            await_state(STATE_RAMP, 40);
            #500 DIV = 2'(divide ^ 1);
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
        begin_ramp(0);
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
            else
                DIV = 2'($unsigned($random(seed)) % 4);
        end
        clocks(2);
        #505 EN = 1'b1;
        finish_ramp();
    endtask

    initial begin
        power_up();
        reset_with_inputs_high();
        whole_ramps_each_divide();
        pulses_at_each_point();
        divide_moves_in_ramp();
        random_events();
        check_coverage();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
