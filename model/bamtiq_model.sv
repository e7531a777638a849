// ----------------------------------------------------------------------------
// bamtiq_model.sv : real-number model of the Bamtiq macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bamtiq_model #(
    parameter int  SEED    = 1,
    parameter real STEP_NS = 0.05
) (
    input  real        vin,
    input  real        vref,
    input  real        vddio,
    input  logic       clk,
    input  logic       sel_ref,
    input  logic [4:0] trim,
    output logic [3:0] d,
    output logic       t8,
    output logic       vtiq_ok,
    output real        vtiq,
    output real        held
);

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------

    string corner_name;
    real   rail_centre;
    real   transition        [1:15];
    real   slope             [1:15];
    real   curvature         [1:15];
    real   rail_at_code      [0:31];
    real   rail_tau_ns;
    real   startup_tau_ns;
    real   dropout_v;
    real   ok_level;
    real   track_tau_ns;
    real   pedestal_v;
    real   pedestal_slope;
    real   resolution_lsb_ns [1:15];
    real   resolution_tau_ns [1:15];
    real   noise_v;
    real   capture_window_ns;

    initial begin
        `include "bamtiq_params.svh"
    end

    // ------------------------------------------------------------------------
    // Bank
    // ------------------------------------------------------------------------

    // T_k(v) = T_k + S_k (v - v0) + C_k (v - v0)^2
    function automatic real transition_at(input int k, input real rail);
        real offset;
        offset = rail - rail_centre;
        return transition[k] + slope[k] * offset + curvature[k] * offset * offset;
    endfunction

    function automatic real lsb_at(input real rail);
        return (transition_at(15, rail) - transition_at(1, rail)) / 14.0;
    endfunction

    // t_res = t_1LSB + tau ln(LSB / |overdrive|)
    function automatic real resolution_ns(input int k, input real overdrive, input real lsb);
        real magnitude;
        magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
        if (magnitude < 1.0e-9) magnitude = 1.0e-9;
        return resolution_lsb_ns[k] + resolution_tau_ns[k] * $ln(lsb / magnitude);
    endfunction

    // ------------------------------------------------------------------------
    // Rail and track node
    // ------------------------------------------------------------------------

    real track;
    real rail_goal;
    real rail_tau;
    real source;

    initial begin
        vtiq    = 0.0;
        track   = 0.0;
        held    = 0.0;
        vtiq_ok = 1'b0;
    end

    // The pass device saturates below vddio - dropout_v, which gives start-up
    // and a falling vddio the same rule as a code change.
    always #(STEP_NS) begin
        rail_goal = $isunknown(trim) ? rail_at_code[16] : rail_at_code[trim];
        if (vddio - dropout_v < rail_goal) rail_goal = vddio - dropout_v;
        if (rail_goal < 0.0) rail_goal = 0.0;
        rail_tau = (vtiq < ok_level) ? startup_tau_ns : rail_tau_ns;
        vtiq     = vtiq + (rail_goal - vtiq) * (1.0 - $exp(-STEP_NS / rail_tau));
        vtiq_ok  = (vtiq > ok_level);

        source = (sel_ref === 1'b1) ? vref : vin;
        if (clk === 1'b1)
            track = track + (source - track) * (1.0 - $exp(-STEP_NS / track_tau_ns));
    end

    // ------------------------------------------------------------------------
    // Sample, compare and capture
    // ------------------------------------------------------------------------

    integer     seed = SEED;
    logic [1:15] captured;
    logic [1:15] row;

    // held = track + q_ped + k_ped (track - vref)
    always @(negedge clk)
        held = track + pedestal_v + pedestal_slope * (track - vref);

    // An overdrive too small to resolve before the capturing edge leaves the
    // flip-flop with either level, drawn at random.
    always @(posedge clk) begin
        real lsb;
        real overdrive;
        lsb = lsb_at(vtiq);
        for (int k = 1; k <= 15; k++) begin
            overdrive = held + noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6
                        - transition_at(k, vtiq);
            if (resolution_ns(k, overdrive, lsb) > capture_window_ns)
                captured[k] = $random(seed) & 1;
            else
                captured[k] = (overdrive > 0.0);
        end
        d   <= encode(row);
        row <= captured;
        t8  <= captured[8];
    end

    // ------------------------------------------------------------------------
    // Bubble correction and mux-tree encoder
    // ------------------------------------------------------------------------

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    function automatic logic [3:0] encode(input logic [1:15] q);
        logic [0:16] edge_q;
        logic [1:15] m;
        logic        b3, b2, b1, b0;
        edge_q = {1'b1, q, 1'b0};
        for (int k = 1; k <= 15; k++)
            m[k] = majority(edge_q[k - 1], edge_q[k], edge_q[k + 1]);
        b3 = m[8];
        b2 = b3 ? m[12] : m[4];
        b1 = b3 ? (m[12] ? m[14] : m[10]) : (m[4] ? m[6] : m[2]);
        b0 = b3 ? (m[12] ? (m[14] ? m[15] : m[13]) : (m[10] ? m[11] : m[9]))
                : (m[4]  ? (m[6]  ? m[7]  : m[5])  : (m[2]  ? m[3]  : m[1]));
        return {b3, b2, b1, b0};
    endfunction

endmodule
