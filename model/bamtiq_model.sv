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
    real   ok_rise_vddio;
    real   ok_fall_vddio;
    real   ok_band_v;
    real   ok_hold_ns;
    real   track_tau_ns;
    real   pedestal_v;
    real   pedestal_slope;
    real   resolution_lsb_ns [1:15];
    real   resolution_tau_ns [1:15];
    real   noise_v;
    real   capture_window_ns;

    // A name missing from the file keeps UNSET, and the run stops, so a
    // file older than the model cannot pass.
    localparam real UNSET = -1.0e300;

    task automatic require(input real value, input string name);
        if (value == UNSET) $fatal(1, "model parameter %s is not set by bamtiq_params.svh", name);
    endtask

    initial begin
        corner_name       = "";
        rail_centre       = UNSET;
        rail_tau_ns       = UNSET;
        startup_tau_ns    = UNSET;
        dropout_v         = UNSET;
        ok_level          = UNSET;
        ok_rise_vddio     = UNSET;
        ok_fall_vddio     = UNSET;
        ok_band_v         = UNSET;
        ok_hold_ns        = UNSET;
        track_tau_ns      = UNSET;
        pedestal_v        = UNSET;
        pedestal_slope    = UNSET;
        noise_v           = UNSET;
        capture_window_ns = UNSET;
        for (int k = 1; k <= 15; k++) begin
            transition[k]        = UNSET;
            slope[k]             = UNSET;
            curvature[k]         = UNSET;
            resolution_lsb_ns[k] = UNSET;
            resolution_tau_ns[k] = UNSET;
        end
        for (int code = 0; code < 32; code++) rail_at_code[code] = UNSET;

        `include "bamtiq_params.svh"

        if (corner_name == "") $fatal(1, "model parameter corner_name is not set by bamtiq_params.svh");
        require(rail_centre, "rail_centre");
        require(rail_tau_ns, "rail_tau_ns");
        require(startup_tau_ns, "startup_tau_ns");
        require(dropout_v, "dropout_v");
        require(ok_level, "ok_level");
        require(ok_rise_vddio, "ok_rise_vddio");
        require(ok_fall_vddio, "ok_fall_vddio");
        require(ok_band_v, "ok_band_v");
        require(ok_hold_ns, "ok_hold_ns");
        require(track_tau_ns, "track_tau_ns");
        require(pedestal_v, "pedestal_v");
        require(pedestal_slope, "pedestal_slope");
        require(noise_v, "noise_v");
        require(capture_window_ns, "capture_window_ns");
        for (int k = 1; k <= 15; k++) begin
            require(transition[k], $sformatf("transition[%0d]", k));
            require(slope[k], $sformatf("slope[%0d]", k));
            require(curvature[k], $sformatf("curvature[%0d]", k));
            require(resolution_lsb_ns[k], $sformatf("resolution_lsb_ns[%0d]", k));
            require(resolution_tau_ns[k], $sformatf("resolution_tau_ns[%0d]", k));
        end
        for (int code = 0; code < 32; code++)
            require(rail_at_code[code], $sformatf("rail_at_code[%0d]", code));
        if (ok_fall_vddio >= ok_rise_vddio)
            $fatal(1, "ok_fall_vddio %.3f V is not below ok_rise_vddio %.3f V", ok_fall_vddio, ok_rise_vddio);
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

    real  track;
    real  rail_code;
    real  rail_goal;
    real  rail_tau;
    real  source;
    logic dropout;
    logic level_ok;
    logic loop_ok;
    real  ok_held_ns;

    initial begin
        vtiq     = 0.0;
        track    = 0.0;
        held     = 0.0;
        level_ok = 1'b0;
        loop_ok    = 1'b0;
        ok_held_ns = 0.0;
        vtiq_ok    = 1'b0;
    end

    // The pass device saturates below vddio - dropout_v, which gives start-up
    // and a falling vddio the same rule as a code change.
    always #(STEP_NS) begin
        rail_code = $isunknown(trim) ? rail_at_code[16] : rail_at_code[trim];

        // dropout = (vddio - dropout_v < rail_at_code[trim])
        dropout = (vddio - dropout_v < rail_code);

        // goal = min(rail_at_code[trim], vddio - dropout_v)
        rail_goal = dropout ? vddio - dropout_v : rail_code;
        if (rail_goal < 0.0) rail_goal = 0.0;

        // first-order rail, start-up tau below ok_level
        rail_tau = (vtiq < ok_level) ? startup_tau_ns : rail_tau_ns;
        vtiq     = vtiq + (rail_goal - vtiq) * (1.0 - $exp(-STEP_NS / rail_tau));

        // level flag, hysteresis on vddio
        if (vddio > ok_rise_vddio)
            level_ok = 1'b1;
        else if (vddio < ok_fall_vddio)
            level_ok = 1'b0;

        // loop flag, cleared in dropout
        if (dropout)
            loop_ok = 1'b0;
        else if (rail_code - vtiq < ok_band_v)
            loop_ok = 1'b1;

        // vtiq_ok = level flag AND loop flag, held for ok_hold_ns
        ok_held_ns = (level_ok && loop_ok) ? ok_held_ns + STEP_NS : 0.0;
        vtiq_ok    = (ok_held_ns >= ok_hold_ns);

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
