// Background calibration of the LO's free-running frequency. While cal_en is
// high the LO runs free, and each window counts prescaler edges over 256
// reference cycles and moves the code one step toward 192 counts, with a dead
// band of 190 to 194. A window cut short by cal_en falling is discarded, a div
// domain that never answers reads as count 0, and the reference clock is gated
// only once the logic is idle and locked.

`default_nettype none

module kedlo_cal #(
    parameter int WINDOW_CYCLES = 256,
    parameter int SETTLE_CYCLES = 8,
    parameter int TIMEOUT_CYCLES = 16,
    parameter int DEAD_LOW = 190,
    parameter int DEAD_HIGH = 194
) (
    input  wire       clk_ref,
    input  wire       clk_div,
    input  wire       rst_n,
    input  wire       cal_en,
    input  wire [5:0] code_preset,
    output logic [5:0] code,
    output logic       inj_en,
    output logic       div_en,
    output logic [8:0] count
);

    // reset and cal_en synchronisers, free-running clock
    logic rst_meta, rst_sync_n;
    logic cal_meta, cal_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync_n <= 1'b0;
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync_n <= rst_meta;
            cal_meta <= cal_en;
            cal_sync <= cal_meta;
        end
    end

    // clock gate
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WINDOW,
        HANDSHAKE,
        FINISH
    } state_t;

    state_t state;
    logic preset_pending;
    logic clock_enable, enable_latched, clk_gated;

    assign clock_enable = cal_sync | preset_pending | (state != IDLE) | !rst_sync_n;

    always_latch begin
        if (!clk_ref) enable_latched = clock_enable;
    end

    assign clk_gated = clk_ref & enable_latched;

    // window gate and done handshake
    logic gate;
    logic done;
    logic done_meta, done_sync;
    logic done_cleared;
    logic abort;
    logic [8:0] count_div;
    logic [7:0] cycle;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
        end else begin
            done_meta <= done;
            done_sync <= done_meta;
        end
    end

    // reference-domain sequence
    function automatic logic [5:0] step_code(input logic [5:0] current, input logic [8:0] measured);
        if (measured < DEAD_LOW[8:0]) step_code = (current == 6'd63) ? current : current + 6'd1;
        else if (measured > DEAD_HIGH[8:0]) step_code = (current == 6'd0) ? current : current - 6'd1;
        else step_code = current;
    endfunction

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            preset_pending <= 1'b1;
            code <= 6'd0;
            count <= 9'd0;
            inj_en <= 1'b1;
            div_en <= 1'b0;
            gate <= 1'b0;
            done_cleared <= 1'b0;
            abort <= 1'b0;
            cycle <= 8'd0;
        end else if (!rst_sync_n) begin
            state <= IDLE;
            preset_pending <= 1'b1;
        end else begin
            if (preset_pending) begin
                code <= code_preset;
                preset_pending <= 1'b0;
            end

            case (state)
                IDLE: begin
                    inj_en <= 1'b1;
                    div_en <= 1'b0;
                    if (cal_sync && !preset_pending) begin
                        inj_en <= 1'b0;
                        div_en <= 1'b1;
                        cycle <= 8'd0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (!cal_sync) begin
                        state <= FINISH;
                    end else if (cycle == 8'(SETTLE_CYCLES - 1)) begin
                        gate <= 1'b1;
                        done_cleared <= 1'b0;
                        abort <= 1'b0;
                        cycle <= 8'd0;
                        state <= WINDOW;
                    end else begin
                        cycle <= cycle + 8'd1;
                    end
                end

                WINDOW: begin
                    if (!done_sync) done_cleared <= 1'b1;
                    cycle <= cycle + 8'd1;
                    if (!cal_sync || cycle == 8'(WINDOW_CYCLES - 1)) begin
                        gate <= 1'b0;
                        abort <= !cal_sync;
                        cycle <= 8'd0;
                        state <= HANDSHAKE;
                    end
                end

                HANDSHAKE: begin
                    cycle <= cycle + 8'd1;
                    if (done_sync && done_cleared) begin
                        if (!abort) begin
                            count <= count_div;
                            code <= step_code(code, count_div);
                        end
                        cycle <= 8'd0;
                        if (cal_sync) state <= SETTLE;
                        else state <= FINISH;
                    end else if (cycle == 8'(TIMEOUT_CYCLES - 1)) begin
                        // no done from the div domain: the ring or prescaler is stopped
                        if (!abort) begin
                            count <= 9'd0;
                            code <= step_code(code, 9'd0);
                        end
                        cycle <= 8'd0;
                        if (cal_sync) state <= SETTLE;
                        else state <= FINISH;
                    end
                end

                FINISH: begin
                    div_en <= 1'b0;
                    inj_en <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // div-domain counter, reset asynchronously
    logic gate_meta, gate_sync, gate_last;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count_div <= 9'd0;
            done <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;

            if (gate_sync && !gate_last) begin
                count_div <= 9'd1;
                done <= 1'b0;
            end else if (gate_sync) begin
                if (count_div != 9'h1ff) count_div <= count_div + 9'd1;
            end else if (gate_last) begin
                done <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
