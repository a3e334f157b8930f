`timescale 1ns / 1ns

// Conversion controller of flocdc. A start sampled in power-down wakes the
// analog for 3 cycles with the integrators in reset, then runs 128 conversion
// cycles and accumulates the comparator bits in two accumulators. The code
// round(64 S / 129) is loaded with a one-cycle done pulse at the edge that
// takes the last bit, and the controller returns to power-down.

module flocdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dyn_pd,
    input  logic        bit_in,
    output logic        en,
    output logic        rsti,
    output logic        run,
    output logic        dynpd,
    output logic [11:0] code,
    output logic        done,
    output logic        bs
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAKE = 2'd1;
    localparam logic [1:0] CONVERT = 2'd2;

    localparam logic [6:0] WAKE_LAST = 7'd2;
    localparam logic [6:0] CONVERT_LAST = 7'd127;

    logic [1:0]  state;
    logic [6:0]  count;
    logic [7:0]  acc1;
    logic [13:0] acc2;

    logic [7:0]  acc1_next;
    logic [13:0] acc2_next;
    logic [6:0]  high;
    logic [6:0]  low;
    logic [13:0] half_code;
    logic [11:0] code_next;

    // Analog enables
    // The bias must start from start itself, before the edge that samples it.
    assign en = rst_n & (start | (state != IDLE));
    assign run = (state == CONVERT);
    assign rsti = ~run;

    // Decimator
    assign acc1_next = acc1 + {7'd0, bit_in};
    assign acc2_next = acc2 + {6'd0, acc1_next};

    // Code without a divider
    // 16257 / 32768 exceeds 64 / 129 by a relative 2^-21, which is less than
    // the 1/258 gap between 64 S / 129 and the nearest half-integer, so
    // rounding 16257 S / 32768 is exact. With S = 128 high + low that becomes
    // (S + 1 - high - (low > high)) / 2, which matches round(64 S / 129) for
    // every S from 0 to 8256.
    assign high = acc2_next[13:7];
    assign low = acc2_next[6:0];
    assign half_code = acc2_next + 14'd1 - {7'd0, high} - {13'd0, low > high};
    assign code_next = half_code[13] ? 12'hfff : half_code[12:1];

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            dynpd <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= WAKE;
                        count <= '0;
                        dynpd <= dyn_pd;
                    end
                end
                WAKE: begin
                    if (count == WAKE_LAST) begin
                        state <= CONVERT;
                        count <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end
                CONVERT: begin
                    if (count == CONVERT_LAST) begin
                        state <= IDLE;
                    end
                    count <= count + 7'd1;
                end
                default: state <= IDLE;
            endcase
        end
    end

    // Accumulators, bitstream and code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            bs <= 1'b0;
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            bs <= 1'b0;
            if (state == WAKE) begin
                acc1 <= '0;
                acc2 <= '0;
            end else if (state == CONVERT) begin
                acc1 <= acc1_next;
                acc2 <= acc2_next;
                bs <= bit_in;
                if (count == CONVERT_LAST) begin
                    code <= code_next;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
