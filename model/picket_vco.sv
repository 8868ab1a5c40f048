`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// picket_vco.sv   real-number model of the two ring VCOs
// ---------------------------------------------------------------------------

module picket_vco #(
    parameter real PHASE_R = 0.37,   // cycles, reference start phase
    parameter real STEP_NS = 10.0
) (
    input  logic en,
    input  real  f0_t,     // Hz
    input  real  k_t,      // Hz/A
    input  real  i_t,      // A, sunk from ictl_t
    input  real  f0_r,     // Hz
    input  real  k_r,      // Hz/A, against the reference ring's own current
    input  real  i_r,      // A, sunk from ictl_r
    output logic fout_t,
    output logic fout_r
);

    // -----------------------------------------------------------------------
    // Frequencies
    // -----------------------------------------------------------------------
    // The split diode takes half of i_r, so the reference ring runs on i_r/2.
    // A ring whose line gives no positive rate stands still.

    real f_t;
    real f_r;

    assign f_t = (f0_t + k_t * i_t > 0.0) ? f0_t + k_t * i_t : 0.0;
    assign f_r = (f0_r + k_r * i_r / 2.0 > 0.0) ? f0_r + k_r * i_r / 2.0 : 0.0;

    // -----------------------------------------------------------------------
    // Phase accumulators
    // -----------------------------------------------------------------------
    // Each step adds f * dt to the phase, in cycles. An output takes the level
    // of the half cycle that the phase is in, from the point inside the step
    // where the phase crossed into it, so the edges carry no error from the
    // step.

    real phase_t;
    real phase_r;

    initial begin
        phase_t = 0.0;
        phase_r = PHASE_R;
        fout_t  = 1'b0;
        fout_r  = 1'b0;
    end

    function automatic int half_cycle(input real phase);
        return int'($floor(2.0 * phase));
    endfunction

    function automatic real crossing_ns(input real phase, input real advance);
        return (half_cycle(phase + advance) / 2.0 - phase) / advance * STEP_NS;
    endfunction

    always #(STEP_NS) begin
        real advance_t;
        real advance_r;

        if (en === 1'b1) begin
            advance_t = f_t * STEP_NS * 1.0e-9;
            advance_r = f_r * STEP_NS * 1.0e-9;

            if (half_cycle(phase_t + advance_t) != half_cycle(phase_t))
                fout_t <= #(crossing_ns(phase_t, advance_t)) half_cycle(phase_t + advance_t) % 2;
            if (half_cycle(phase_r + advance_r) != half_cycle(phase_r))
                fout_r <= #(crossing_ns(phase_r, advance_r)) half_cycle(phase_r + advance_r) % 2;

            phase_t = phase_t + advance_t;
            phase_r = phase_r + advance_r;
            phase_t = phase_t - $floor(phase_t);
            phase_r = phase_r - $floor(phase_r);
        end
    end

endmodule
