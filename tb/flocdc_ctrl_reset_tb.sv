`timescale 1ns / 1ns

// Reset test of the conversion controller: no output may be unknown after reset
module flocdc_ctrl_reset_tb;

    localparam int PERIOD = 2000;
    localparam int OUTPUT_BITS = 18;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        dyn_pd = 1'b1;
    logic        bit_in = 1'bx;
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

    // Each output bit counts once, however often it is seen unknown.
    logic [OUTPUT_BITS - 1:0] unknown = '0;
    int                       checks = 0;

    task automatic check(input string when);
        logic [OUTPUT_BITS - 1:0] outputs;
        outputs = {en, rsti, run, dynpd, code, done, bs};
        checks++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output %s: en rsti run dynpd code done bs read %b", when, outputs);
            end
        end
    endtask

    // The comparator's bit is left unknown throughout, as it can be in power-down.
    initial begin
        int count;

        // reset from the power-up state, held across a rising edge
        #300;
        rst_n = 1'b0;
        #1 check("as reset is asserted");
        @(posedge clk);
        #1 check("in reset after a rising edge");
        #(PERIOD / 2) check("in reset at the falling edge");

        // released mid-cycle, then idle
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1 check("as reset is released");
        repeat (4) begin
            @(posedge clk);
            #1 check("idle after reset");
        end

        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            count += unknown[index];
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
