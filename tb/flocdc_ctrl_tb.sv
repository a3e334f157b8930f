`timescale 1ns / 1ns

// Self-checking testbench of the conversion controller against a cycle model
module flocdc_ctrl_tb;

    localparam int PERIOD = 2000;
    localparam int BIT_DELAY = 1060;
    localparam int WAKE_CYCLES = 3;
    localparam int CONVERT_CYCLES = 128;
    localparam int CODE_MAX = 4095;
    localparam int PRINT_LIMIT = 20;

    localparam int ASLEEP = 0;
    localparam int WAKING = 1;
    localparam int CONVERTING = 2;

    localparam int ZEROS = 0;
    localparam int ONES = 1;
    localparam int RANDOM = 2;
    localparam int PATTERN = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        dyn_pd = 1'b0;
    logic        bit_in = 1'b0;
    logic        en;
    logic        rsti;
    logic        run;
    logic        dynpd;
    logic [11:0] code;
    logic        done;
    logic        bs;

    flocdc_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .dyn_pd(dyn_pd),
        .bit_in(bit_in),
        .en(en),
        .rsti(rsti),
        .run(run),
        .dynpd(dynpd),
        .code(code),
        .done(done),
        .bs(bs)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    int          mode = ASLEEP;
    int          cycle = 0;
    logic        bits [0:CONVERT_CYCLES - 1];
    logic        model_dynpd = 1'b0;
    logic [11:0] model_code = '0;
    logic        model_done = 1'b0;
    logic        model_bs = 1'b0;
    int          conversions = 0;

    // round(64 S / 129), which never falls on a half
    function automatic int expected_code();
        int ones;
        int sum;
        int rounded;
        ones = 0;
        sum = 0;
        for (int n = 0; n < CONVERT_CYCLES; n++) begin
            ones += bits[n];
            sum += ones;
        end
        rounded = (128 * sum + 129) / 258;
        return rounded > CODE_MAX ? CODE_MAX : rounded;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode = ASLEEP;
            cycle = 0;
            model_dynpd = 1'b0;
            model_code = '0;
            model_done = 1'b0;
            model_bs = 1'b0;
        end else begin
            model_done = 1'b0;
            model_bs = 1'b0;
            case (mode)
                ASLEEP: begin
                    if (start) begin
                        mode = WAKING;
                        cycle = 0;
                        model_dynpd = dyn_pd;
                    end
                end
                WAKING: begin
                    cycle++;
                    if (cycle == WAKE_CYCLES) begin
                        mode = CONVERTING;
                        cycle = 0;
                    end
                end
                default: begin
                    bits[cycle] = bit_in;
                    model_bs = bit_in;
                    cycle++;
                    if (cycle == CONVERT_CYCLES) begin
                        model_code = expected_code();
                        model_done = 1'b1;
                        mode = ASLEEP;
                        conversions++;
                    end
                end
            endcase
        end
    end

    // Comparison
    string test_case = "reset";
    int    failures = 0;
    int    compared = 0;

    // The outputs are compared together first, because the sweep over every S makes millions of comparisons.
    task automatic compare();
        logic model_en;
        logic model_run;
        int   wrong;
        model_en = rst_n && (start || mode != ASLEEP);
        model_run = mode == CONVERTING;
        compared += 7;
        if ({en, run, rsti, dynpd, code, done, bs} !== {model_en, model_run, !model_run, model_dynpd, model_code, model_done, model_bs}) begin
            wrong = (en !== model_en) + (run !== model_run) + (rsti !== !model_run) + (dynpd !== model_dynpd)
                + (code !== model_code) + (done !== model_done) + (bs !== model_bs);
            if (failures < PRINT_LIMIT)
                $display("mismatch in %s at %0t ns: en run rsti dynpd code done bs read %b %b %b %b %0d %b %b, model %b %b %b %b %0d %b %b",
                    test_case, $time, en, run, rsti, dynpd, code, done, bs,
                    model_en, model_run, !model_run, model_dynpd, model_code, model_done, model_bs);
            failures += wrong;
        end
    endtask

    // Registered outputs just after each edge, and every output again after the inputs have moved.
    always @(posedge clk) begin
        #1 compare();
        #(PERIOD - 2) compare();
    end

    // Comparator bit
    // It changes after the falling edge, as the comparator's does, and is a function of the model's
    // cycle only for the patterns that must line up with a conversion.
    int   source = ZEROS;
    int   density = 500;
    int   seed = 1;
    logic pattern [0:CONVERT_CYCLES - 1];

    always @(posedge clk) begin
        #BIT_DELAY;
        case (source)
            ZEROS: bit_in = 1'b0;
            ONES: bit_in = 1'b1;
            RANDOM: bit_in = ($unsigned($random(seed)) % 1000) < density;
            default: bit_in = mode == CONVERTING ? pattern[cycle] : 1'b0;
        endcase
    end

    // Stimulus helpers
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // START rises at an offset into the cycle and falls a quarter cycle after a number of edges
    task automatic raise_start(input logic dynamic, input int offset, input int held);
        @(posedge clk);
        #offset;
        dyn_pd = dynamic;
        start = 1'b1;
        wait_edges(held);
        #(PERIOD / 4);
        start = 1'b0;
    endtask

    // one conversion, returning after the DONE cycle
    task automatic convert(input logic dynamic, input int offset, input int held);
        raise_start(dynamic, offset, held);
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES + 2 - held);
    endtask

    // Bits for an exact S, largest weight first: bit n adds 128 - n to S.
    task automatic set_pattern(input int sum);
        int rest;
        rest = sum;
        for (int n = 0; n < CONVERT_CYCLES; n++) begin
            pattern[n] = (CONVERT_CYCLES - n) <= rest;
            if (pattern[n])
                rest -= CONVERT_CYCLES - n;
        end
    endtask

    int done_count = 0;
    always @(posedge done)
        done_count++;

    initial begin
        // reset held across two edges, released mid-cycle
        wait_edges(2);
        #(PERIOD / 3);
        rst_n = 1'b1;
        wait_edges(2);

        test_case = "all zeros, DYN_PD high";
        source = ZEROS;
        convert(1'b1, 300, 1);

        test_case = "all ones, DYN_PD low";
        source = ONES;
        convert(1'b0, 300, 1);

        test_case = "all ones, DYN_PD high";
        convert(1'b1, 1500, 1);

        // random density, DYN_PD, START offset and length
        test_case = "random streams";
        source = RANDOM;
        for (int run_index = 0; run_index < 64; run_index++) begin
            density = $unsigned($random(seed)) % 1001;
            convert($random(seed) & 1, 10 + $unsigned($random(seed)) % (PERIOD - 20), 1 + $unsigned($random(seed)) % 4);
        end

        // DYN_PD falls during the first conversion, which keeps it high, and the next two take it low.
        test_case = "START held across three conversions";
        density = 500;
        @(posedge clk);
        #700;
        dyn_pd = 1'b1;
        start = 1'b1;
        wait_edges(40);
        #500;
        dyn_pd = 1'b0;
        wait_edges(3 * (WAKE_CYCLES + CONVERT_CYCLES + 1) - 40);
        #300;
        start = 1'b0;
        wait_edges(4);

        test_case = "START pulsed across one edge";
        @(posedge clk);
        #(PERIOD - 50);
        dyn_pd = 1'b1;
        start = 1'b1;
        #100;
        start = 1'b0;
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES + 3);

        // The bias starts from START itself, so EN follows even a pulse that no edge takes.
        test_case = "START pulsed between edges";
        @(posedge clk);
        #400;
        start = 1'b1;
        #1 compare();
        #200;
        start = 1'b0;
        #1 compare();
        wait_edges(WAKE_CYCLES + 3);

        test_case = "RST_N during wake";
        @(posedge clk);
        #300;
        start = 1'b1;
        wait_edges(2);
        #800;
        rst_n = 1'b0;
        #1 compare();
        wait_edges(2);
        #900;
        rst_n = 1'b1;
        #1 compare();
        wait_edges(1);
        #500;
        start = 1'b0;
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES + 3);

        test_case = "RST_N during conversion";
        raise_start(1'b0, 300, 1);
        wait_edges(WAKE_CYCLES + 60);
        #1200;
        rst_n = 1'b0;
        #1 compare();
        wait_edges(1);
        #600;
        rst_n = 1'b1;
        #1 compare();
        wait_edges(3);
        convert(1'b1, 900, 2);

        test_case = "RST_N in the DONE cycle";
        raise_start(1'b1, 300, 1);
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES);
        #400;
        rst_n = 1'b0;
        #1 compare();
        #400;
        rst_n = 1'b1;
        wait_edges(3);

        test_case = "second START pulse before DONE";
        raise_start(1'b1, 300, 1);
        wait_edges(WAKE_CYCLES + 50);
        #700;
        dyn_pd = 1'b0;
        start = 1'b1;
        #(PERIOD * 3);
        start = 1'b0;
        wait_edges(CONVERT_CYCLES);

        // Still high at the DONE cycle's edge, so the next conversion follows at once.
        test_case = "second START held into DONE";
        raise_start(1'b1, 300, 1);
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES - 10);
        #700;
        dyn_pd = 1'b0;
        start = 1'b1;
        wait_edges(11);
        #300;
        start = 1'b0;
        wait_edges(WAKE_CYCLES + CONVERT_CYCLES + 2);

        // Every S from 0 to 8256 once, START held, so the rounding is checked for every code.
        test_case = "every S";
        source = PATTERN;
        for (int sum = 0; sum <= CONVERT_CYCLES * (CONVERT_CYCLES + 1) / 2; sum++) begin
            set_pattern(sum);
            if (sum == 0) begin
                @(posedge clk);
                #300;
                start = 1'b1;
                dyn_pd = 1'b1;
            end
            wait_edges(WAKE_CYCLES + CONVERT_CYCLES + 1);
        end
        #300;
        start = 1'b0;
        wait_edges(4);

        // The model and the DONE pulses must agree on how many conversions ran.
        if (done_count != conversions) begin
            failures++;
            $display("mismatch: %0d DONE pulses against %0d conversions of the model", done_count, conversions);
        end

        $display("conversions = %0d", conversions);
        $display("compared_outputs = %0d", compared);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
