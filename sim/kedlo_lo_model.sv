// Real-number model of the Kedlo LO and its divide-by-4 prescaler
`timescale 1ps/1fs

module kedlo_lo_model #(
    // free-running frequency, f = f_zero + f_slope * code, per band
    parameter real LOW_ZERO_MHZ = 318.0,
    parameter real LOW_SLOPE_MHZ = 4.2,
    parameter real HIGH_ZERO_MHZ = 636.0,
    parameter real HIGH_SLOPE_MHZ = 8.4,
    // lock range as a fraction of the free-running frequency
    parameter real LOCK_FRACTION = 0.025,
    // fixed-code temperature coefficient, per kelvin
    parameter real TEMPCO = 0.0
) (
    input  wire       ref_clk,
    input  wire       band,
    input  wire [5:0] code,
    input  wire       inj_en,
    input  wire       div_en,
    input  wire       stopped,
    output logic      div_out,
    output logic      locked
);
    real temperature = 27.0;
    real ref_period_ps = 0.0;
    real last_ref_ps = -1.0;
    real free_mhz = 0.0, lo_mhz = 0.0, target_mhz = 0.0;

    always @(posedge ref_clk) begin
        if (last_ref_ps >= 0.0) ref_period_ps = $realtime - last_ref_ps;
        last_ref_ps = $realtime;
    end

    function automatic real free_running_mhz(input logic high, input logic [5:0] setting, input real temp_c);
        real zero, slope;
        zero = high ? HIGH_ZERO_MHZ : LOW_ZERO_MHZ;
        slope = high ? HIGH_SLOPE_MHZ : LOW_SLOPE_MHZ;
        return (zero + slope * setting) * (1.0 + TEMPCO * (temp_c - 27.0));
    endfunction

    // injection pulls the LO to 3x the reference inside the lock range
    always @(band or code or inj_en or temperature or ref_period_ps) begin
        free_mhz = free_running_mhz(band, code, temperature);
        target_mhz = (ref_period_ps > 0.0) ? 3.0e6 / ref_period_ps : 0.0;
        locked = inj_en && target_mhz > 0.0
                 && (target_mhz - free_mhz) <= LOCK_FRACTION * free_mhz
                 && (free_mhz - target_mhz) <= LOCK_FRACTION * free_mhz;
        lo_mhz = locked ? target_mhz : free_mhz;
    end

    initial div_out = 1'b0;

    always begin
        if (!div_en || stopped || lo_mhz <= 0.0) begin
            div_out = 1'b0;
            @(div_en or stopped or lo_mhz);
        end else begin
            #(2.0e6 / lo_mhz) div_out = ~div_out;
        end
    end
endmodule
