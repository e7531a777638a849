// ----------------------------------------------------------------------------
// bamtiq_logic_bench.sv : search logic against the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bamtiq_logic_bench #(
    parameter int  SEED       = 11,
    parameter real VDDIO      = 3.3,
    parameter real VREF       = 0.6,
    parameter real STEP_NS    = 0.05,
    parameter int  SLOW_RAMPS = 0
);

    localparam real PERIOD_NS = 10.0;

    // Shortest whole search in cycles: start wait, five counts of 8, four
    // step waits, the check's two step waits and counts, and recovery. The
    // MSB is counted straight after the start wait, which settles the rail
    // at its trial code.
    localparam int START_CYCLES  = 256;
    localparam int SEARCH_CYCLES = START_CYCLES + 5 * 8 + 4 * 160 + 2 * (160 + 8) + 128;

    // start-up row, from vddio passing the lowest vddio of the specification
    localparam real STARTUP_NS = 20000.0;
    localparam real SUPPLY_V   = 3.0;
    localparam real ERROR_LSB  = 0.5;

    // vref beyond the trim range in the range cases
    localparam real RANGE_LSB = 3.0;

    // vtiq_ok glitch, long enough to pass the synchroniser
    localparam int GLITCH_CYCLES = 3;

    // vddio dip below regulation while converting
    localparam real DIP_V  = 1.5;
    localparam real DIP_NS = 20000.0;

    // The level flag holds vtiq_ok low below ok_rise_vddio on a rising
    // vddio, so a slow ramp's clock starts at 2.0 V to save run time. The
    // bench checks that vtiq_ok stays low until then.
    localparam real CLOCK_START_V = 2.0;

    // whole run, far beyond its cases
    localparam real LIMIT_NS = (SLOW_RAMPS != 0) ? 4.0e6 : 1.5e6;

    // ------------------------------------------------------------------------
    // Model and search logic
    // ------------------------------------------------------------------------

    real        vin;
    real        vref;
    real        vddio;
    logic       clk;
    logic       rst_n;
    logic       cal;
    logic [4:0] trim;
    logic       sel_ref;
    logic       ready;
    logic       cal_fail;
    logic [3:0] d;
    logic       t8;
    logic       vtiq_ok;

    bamtiq_model #(.SEED(SEED), .STEP_NS(STEP_NS)) model (
        .vin     (vin),
        .vref    (vref),
        .vddio   (vddio),
        .clk     (clk),
        .sel_ref (sel_ref),
        .trim    (trim),
        .d       (d),
        .t8      (t8),
        .vtiq_ok (vtiq_ok),
        .vtiq    (),
        .held    ()
    );

    // t8 from the model, or a fixed pattern in the kept-bit rule's case
    logic       scripted;
    logic [7:0] pattern;
    logic       t8_script;
    int         phase;

    // vtiq_ok pulled low for a glitch
    logic       ok_glitch;

    initial begin
        scripted  = 1'b0;
        pattern   = 8'h00;
        phase     = 0;
        ok_glitch = 1'b0;
    end

    always @(posedge clk) begin
        t8_script <= pattern[phase % 8];
        phase     <= phase + 1;
    end

    bamtiq_cal cal_logic (
        .clk     (clk),
        .rst_n   (rst_n),
        .cal     (cal),
        .vtiq_ok (vtiq_ok && !ok_glitch),
        .t8      (scripted ? t8_script : t8),
        .trim    (trim),
        .sel_ref (sel_ref),
        .ready   (ready),
        .cal_fail(cal_fail)
    );

    // clock, held low in the slow ramps' early part
    logic clock_on;

    initial begin
        clk      = 1'b0;
        clock_on = 1'b1;
    end

    always #(PERIOD_NS / 2.0) clk = clock_on ? ~clk : 1'b0;

    // ------------------------------------------------------------------------
    // Expected code from the model's parameters
    // ------------------------------------------------------------------------

    // Settled rail at a code, the pass device limited by the supply.
    function automatic real rail_at(input int code, input real supply);
        real rail;
        rail = model.rail_at_code[code];
        if (supply - model.dropout_v < rail) rail = supply - model.dropout_v;
        return rail;
    endfunction

    // T8 referred to the input with vref selected: t8 reads 1 when
    // vref + pedestal_v lies above T8.
    function automatic real t8_at_input(input int code, input real supply);
        return model.transition_at(8, rail_at(code, supply)) - model.pedestal_v;
    endfunction

    // The search keeps a bit when vref lies above T8, so the right code is
    // the highest whose T8 lies below vref, or 0.
    function automatic int expected_code(input real reference, input real supply);
        int code;
        code = 0;
        for (int k = 0; k < 32; k++)
            if (t8_at_input(k, supply) < reference) code = k;
        return code;
    endfunction

    // Overdrive below which t8 is a random bit, with four sigma of noise.
    function automatic real unresolved_v(input int code, input real supply);
        real rail;
        real lsb;
        rail = rail_at(code, supply);
        lsb  = model.lsb_at(rail);
        return lsb * $exp(-(model.capture_window_ns - model.resolution_lsb_ns[8])
                          / model.resolution_tau_ns[8]) + 4.0 * model.noise_v;
    endfunction

    // Distance from vref to the nearest trip of the codes about the answer.
    function automatic real trip_margin(input real reference, input real supply);
        int  code;
        real margin;
        code   = expected_code(reference, supply);
        margin = 1.0;
        // code 0 is never a trial, so its trip does not count
        for (int k = (code < 1) ? 1 : code; k <= code + 1 && k < 32; k++)
            if ((reference - t8_at_input(k, supply) < margin)
                && (t8_at_input(k, supply) - reference < margin))
                margin = (reference > t8_at_input(k, supply))
                         ? reference - t8_at_input(k, supply)
                         : t8_at_input(k, supply) - reference;
        return margin;
    endfunction

    function automatic real trim_step_v(input real supply);
        return (t8_at_input(31, supply) - t8_at_input(0, supply)) / 31.0;
    endfunction

    // |T8 at the input - vref| in LSB at the code's rail, the calibration row
    function automatic real error_lsb(input int code, input real reference, input real supply);
        real error;
        error = t8_at_input(code, supply) - reference;
        if (error < 0.0) error = -error;
        return error / model.lsb_at(rail_at(code, supply));
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    checks;
    int    failures;
    string case_name;

    task automatic check(input bit pass, input string expected, input string seen);
        checks++;
        if (pass) begin
            $display("PASS %s: expected %s, seen %s", case_name, expected, seen);
        end else begin
            failures++;
            $display("FAIL %s: expected %s, seen %s", case_name, expected, seen);
        end
    endtask

    // Exact where vref lies clear of every trip about the answer, else
    // within one code, since t8 is then a random bit.
    task automatic check_code(input real reference, input real supply);
        int  want;
        real margin;
        real guard;
        want   = expected_code(reference, supply);
        margin = trip_margin(reference, supply);
        guard  = unresolved_v(want, supply);
        if (margin > guard)
            check(trim === 5'(want),
                  $sformatf("trim %0d (vref %.4f V, nearest trip %.2f mV away)",
                            want, reference, 1.0e3 * margin),
                  $sformatf("trim %0d", trim));
        else
            check(!$isunknown(trim) && (int'(trim) - want <= 1) && (want - int'(trim) <= 1),
                  $sformatf("trim %0d +/- 1 (vref %.4f V within %.2f mV of a trip, inside the %.2f mV noise band)",
                            want, reference, 1.0e3 * margin, 1.0e3 * guard),
                  $sformatf("trim %0d", trim));
    endtask

    function automatic string outcome_after(input realtime rose, input bit failed, input realtime since);
        string name;
        if (rose < 0.0) return "neither ready nor cal_fail";
        if (failed) name = "cal_fail";
        else        name = "ready";
        return $sformatf("%s %.0f cycles (%.2f us) after it", name,
                         (rose - since) / PERIOD_NS, (rose - since) / 1000.0);
    endfunction

    function automatic string ready_after(input realtime rose, input realtime since);
        if (rose < 0.0) return "no ready";
        if (rose < since) return $sformatf("ready %.2f us before it", (since - rose) / 1000.0);
        return $sformatf("ready %.0f cycles (%.2f us) after it", (rose - since) / PERIOD_NS,
                         (rose - since) / 1000.0);
    endfunction

    // Ready settled: sel_ref and cal_fail low, code right and within the
    // calibration row, and all still there 2 us later. The simulator's
    // messages are told apart by the word error, which no check prints.
    task automatic check_settled(input real reference, input real supply);
        logic [4:0] kept;
        check(sel_ref === 1'b0 && cal_fail === 1'b0, "sel_ref 0 and cal_fail 0 at ready",
              $sformatf("sel_ref %b, cal_fail %b", sel_ref, cal_fail));
        check_code(reference, supply);
        if ($isunknown(trim))
            check(1'b0, "T8 within the calibration row", "trim unknown");
        else
            check(error_lsb(trim, reference, supply) <= ERROR_LSB,
                  $sformatf("T8 within %.1f LSB of vref", ERROR_LSB),
                  $sformatf("%.3f LSB off at trim %0d", error_lsb(trim, reference, supply), trim));
        kept = trim;
        wait_ns(2000.0);
        check(ready === 1'b1 && cal_fail === 1'b0 && trim === kept,
              $sformatf("ready 1, cal_fail 0 and trim %0d held 2 us later", kept),
              $sformatf("ready %b, cal_fail %b, trim %0d", ready, cal_fail, trim));
    endtask

    // Failed check: cal_fail high, ready low, sel_ref high and trim at the
    // code found, all still there 2 us later.
    task automatic check_failed(input int want);
        check(cal_fail === 1'b1 && ready === 1'b0 && sel_ref === 1'b1,
              "cal_fail 1, ready 0 and sel_ref 1",
              $sformatf("cal_fail %b, ready %b, sel_ref %b", cal_fail, ready, sel_ref));
        check(trim === 5'(want), $sformatf("trim %0d at the failed check", want),
              $sformatf("trim %0d", trim));
        wait_ns(2000.0);
        check(cal_fail === 1'b1 && ready === 1'b0 && sel_ref === 1'b1 && trim === 5'(want),
              "the same 2 us later",
              $sformatf("cal_fail %b, ready %b, sel_ref %b, trim %0d", cal_fail, ready, sel_ref, trim));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic wait_ns(input real span);
        #(span);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Supplies down, reset low, rail discharged.
    task automatic power_down();
        rst_n = 1'b0;
        cal   = 1'b0;
        vddio = 0.0;
        vref  = VREF;
        vin   = VREF;
        while (model.vtiq > 0.01) cycles(10);
        cycles(10);
    endtask

    task automatic ramp_vddio(input real target, input real span_ns);
        real start;
        int  steps;
        start = vddio;
        steps = (span_ns < 10.0) ? 1 : int'(span_ns / 10.0);
        for (int k = 1; k <= steps; k++) begin
            #(span_ns / steps);
            vddio = start + (target - start) * k / steps;
        end
    endtask

    // Time of ready's rise, or -1 after the time-out.
    task automatic wait_ready(input real timeout_ns, output realtime rose);
        realtime start;
        start = $realtime;
        rose  = -1.0;
        while ($realtime - start < timeout_ns) begin
            @(posedge clk);
            if (ready === 1'b1) begin
                rose = $realtime;
                break;
            end
        end
    endtask

    // Time of ready's or cal_fail's rise, whichever comes first, or -1 after
    // the time-out.
    task automatic wait_outcome(input real timeout_ns, output realtime rose, output bit failed);
        realtime start;
        start  = $realtime;
        rose   = -1.0;
        failed = 1'b0;
        while ($realtime - start < timeout_ns) begin
            @(posedge clk);
            if (ready === 1'b1 || cal_fail === 1'b1) begin
                rose   = $realtime;
                failed = (cal_fail === 1'b1);
                break;
            end
        end
    endtask

    // Ready stays low, and trim and sel_ref stay known, for span_ns.
    task automatic watch_low(input real span_ns, output int high, output int unknown);
        realtime start;
        start   = $realtime;
        high    = 0;
        unknown = 0;
        while ($realtime - start < span_ns) begin
            @(posedge clk);
            if (ready !== 1'b0) high++;
            if ($isunknown({trim, sel_ref})) unknown++;
        end
    endtask

    // Standard power-up: vddio up in 1 us, reset released 1 us later.
    task automatic power_up(output realtime released);
        power_down();
        ramp_vddio(VDDIO, 1000.0);
        wait_ns(1000.0);
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_power_up();
        realtime released;
        realtime rose;
        int      high;
        int      unknown;
        case_name = {"power_up_", model.corner_name};
        power_up(released);
        watch_low(PERIOD_NS * (SEARCH_CYCLES - 20), high, unknown);
        check(high == 0 && unknown == 0, "ready 0, trim and sel_ref known through the search",
              $sformatf("ready high at %0d edges, unknown at %0d", high, unknown));
        wait_ready(20000.0 - ($realtime - released), rose);
        check(rose > 0.0, "ready within 20 us of reset release",
              ready_after(rose, released));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // Design review R4: vdd and rst_n up 10 us before vddio.
    task automatic case_rail_late();
        realtime released;
        realtime arrived;
        realtime rose;
        int      high;
        int      unknown;
        case_name = {"rail_late_", model.corner_name};
        power_down();
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        watch_low(10000.0, high, unknown);
        check(high == 0, "no ready in 10 us on a dead rail",
              $sformatf("ready high at %0d edges", high));
        check(trim === 5'd16 && sel_ref === 1'b1, "trim 16 and sel_ref 1 while the rail is dead",
              $sformatf("trim %0d, sel_ref %b", trim, sel_ref));
        arrived = $realtime;
        ramp_vddio(VDDIO, 1000.0);
        wait_ready(20000.0, rose);
        check(rose > 0.0, "ready within 20 us of vddio",
              ready_after(rose, arrived));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // vddio rises slowly and reaches 90% during the MSB's start wait, or
    // its final value where the level flag sets above 85% of it.
    task automatic case_slow_vddio();
        realtime released;
        realtime rail_ok;
        realtime at_level;
        realtime rose;
        real     span;
        real     level;
        case_name = {"slow_vddio_", model.corner_name};
        power_down();
        check(model.ok_rise_vddio < 0.97 * VDDIO, "ok_rise_vddio below 97% of vddio, so the case can be built",
              $sformatf("ok_rise_vddio %.3f V", model.ok_rise_vddio));
        level = (model.ok_rise_vddio < 0.85 * VDDIO) ? 0.9 : 1.0;
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        // A linear ramp whose point at level falls 70% into the 2.56 us
        // wait, counted from vddio passing ok_rise_vddio, where the level
        // flag sets with the rail already in regulation.
        span = 0.7 * START_CYCLES * PERIOD_NS / (level - model.ok_rise_vddio / VDDIO);
        fork
            ramp_vddio(VDDIO, span);
            begin
                wait (vtiq_ok === 1'b1);
                rail_ok = $realtime;
            end
            begin
                wait (vddio >= level * VDDIO);
                at_level = $realtime;
            end
        join
        check(at_level > rail_ok && at_level < rail_ok + START_CYCLES * PERIOD_NS,
              $sformatf("vddio at %.0f%% inside the start wait after vtiq_ok", 100.0 * level),
              $sformatf("vtiq_ok at %.2f us, %.0f%% at %.2f us", (rail_ok - released) / 1000.0,
                        100.0 * level, (at_level - released) / 1000.0));
        wait_ready(STARTUP_NS, rose);
        check(rose > 0.0, "ready within 20 us of vtiq_ok",
              ready_after(rose, rail_ok));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // cal rises in the middle of a search: the search starts over.
    task automatic case_cal_during_search();
        realtime released;
        realtime pulse;
        realtime rose;
        case_name = {"cal_during_search_", model.corner_name};
        power_up(released);
        // third bit's count
        wait_ns(PERIOD_NS * (START_CYCLES + 2 * 170 + 100));
        @(negedge clk) cal = 1'b1;
        pulse = $realtime;
        wait_ns(200.0);
        cal = 1'b0;
        check(ready === 1'b0, "ready 0 after cal", $sformatf("ready %b", ready));
        wait_ready(20000.0, rose);
        check(rose > 0.0 && rose - pulse >= PERIOD_NS * SEARCH_CYCLES,
              $sformatf("ready at least %0d cycles after cal, a whole new search", SEARCH_CYCLES),
              ready_after(rose, pulse));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // cal rises after ready, with vref moved: ready clears, and the rerun
    // finds the new code. cal stays high, so the search runs once.
    task automatic case_cal_after_ready();
        realtime released;
        realtime pulse;
        realtime rose;
        int      high;
        int      unknown;
        int      old_code;
        int      shift;
        case_name = {"cal_after_ready_", model.corner_name};
        power_up(released);
        wait_ready(20000.0, rose);
        check(rose > 0.0, "ready before cal", ready_after(rose, released));
        old_code = trim;
        // midway between the trips of the code three steps away
        shift = (old_code <= 15) ? 3 : -4;
        vref  = 0.5 * (t8_at_input(old_code + shift, vddio) + t8_at_input(old_code + shift + 1, vddio));
        check(expected_code(vref, vddio) != old_code, "the moved vref needs another code",
              $sformatf("code %0d against %0d", expected_code(vref, vddio), old_code));
        cycles(100);
        @(negedge clk) cal = 1'b1;
        pulse = $realtime;
        cycles(4);
        check(ready === 1'b0 && sel_ref === 1'b1, "ready 0 and sel_ref 1 within 4 cycles of cal",
              $sformatf("ready %b, sel_ref %b", ready, sel_ref));
        watch_low(PERIOD_NS * (SEARCH_CYCLES - 30), high, unknown);
        check(high == 0, "ready 0 through the rerun", $sformatf("ready high at %0d edges", high));
        wait_ready(20000.0, rose);
        check(rose > 0.0, "ready after the rerun",
              ready_after(rose, pulse));
        if (rose > 0.0) check_settled(vref, vddio);
        cal = 1'b0;
    endtask

    // vtiq_ok falls after ready: ready clears at once and the search reruns.
    task automatic case_rail_drop();
        realtime released;
        realtime fell;
        realtime rose;
        case_name = {"rail_drop_", model.corner_name};
        power_up(released);
        wait_ready(20000.0, rose);
        check(rose > 0.0, "ready before the drop", ready_after(rose, released));
        vddio = 1.0;
        wait (vtiq_ok === 1'b0);
        fell = $realtime;
        cycles(4);
        check(ready === 1'b0 && trim === 5'd16 && sel_ref === 1'b1,
              "ready 0, trim 16 and sel_ref 1 within 4 cycles of vtiq_ok's fall",
              $sformatf("ready %b, trim %0d, sel_ref %b", ready, trim, sel_ref));
        wait_ns(2000.0);
        check(ready === 1'b0, "ready 0 while the rail is down", $sformatf("ready %b", ready));
        ramp_vddio(VDDIO, 1000.0);
        wait_ready(20000.0, rose);
        check(rose > 0.0 && rose - fell >= PERIOD_NS * SEARCH_CYCLES,
              "ready after a whole new search",
              ready_after(rose, fell));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // vref on T8's trip at a mid code, so t8 reads noise.
    task automatic case_trip_noise();
        realtime released;
        realtime rose;
        int      middle;
        int      want;
        bit      failed;
        case_name = {"trip_noise_", model.corner_name};
        power_down();
        middle = expected_code(VREF, VDDIO);
        if (middle < 2) middle = 2;
        if (middle > 30) middle = 30;
        vref = t8_at_input(middle, VDDIO);
        want = expected_code(vref, VDDIO);
        vin  = vref;
        ramp_vddio(VDDIO, 1000.0);
        wait_ns(1000.0);
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        // The search's own counts read noise here, but the check's bracket
        // lies a code away from either trip, so it passes.
        wait_outcome(STARTUP_NS, rose, failed);
        check(rose > 0.0 && !failed, "ready", outcome_after(rose, failed, released));
        check(!$isunknown(trim) && (int'(trim) - want <= 1) && (want - int'(trim) <= 1),
              $sformatf("trim %0d +/- 1 (vref %.4f V on the trip of code %0d)", want, vref, middle),
              $sformatf("trim %0d", trim));
        check(ready === 1'b1 && cal_fail === 1'b0 && sel_ref === 1'b0,
              "ready 1, cal_fail 0, sel_ref 0",
              $sformatf("ready %b, cal_fail %b, sel_ref %b", ready, cal_fail, sel_ref));
    endtask

    // vref a few LSB beyond either end of the trim range: the search ends
    // at the end code and its check fails.
    task automatic case_range_end(input bit top);
        realtime released;
        realtime rose;
        real     beyond;
        bit      failed;
        if (top) case_name = {"range_top_", model.corner_name};
        else     case_name = {"range_bottom_", model.corner_name};
        power_down();
        beyond = RANGE_LSB * model.lsb_at(rail_at(top ? 31 : 0, VDDIO));
        vref   = top ? t8_at_input(31, VDDIO) + beyond : t8_at_input(0, VDDIO) - beyond;
        vin    = vref;
        ramp_vddio(VDDIO, 1000.0);
        wait_ns(1000.0);
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        wait_outcome(STARTUP_NS, rose, failed);
        check(rose > 0.0 && failed,
              $sformatf("cal_fail with vref %.4f V, %.0f LSB %s T8 at code %0d", vref, RANGE_LSB,
                        top ? "above" : "below", top ? 31 : 0),
              outcome_after(rose, failed, released));
        if (rose > 0.0) check_failed(top ? 31 : 0);
    endtask

    // t8 as a pattern with a fixed count of ones in every 8 cycles: 4 keeps
    // every bit, 3 clears every bit. Both end codes then fail the check.
    task automatic case_kept_rule(input logic [7:0] ones_pattern, input int want);
        realtime released;
        realtime rose;
        bit      failed;
        case_name = $sformatf("kept_rule_%0d_of_8_%s", $countones(ones_pattern), model.corner_name);
        power_down();
        pattern  = ones_pattern;
        scripted = 1'b1;
        ramp_vddio(VDDIO, 1000.0);
        wait_ns(1000.0);
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        wait_outcome(STARTUP_NS, rose, failed);
        check(rose > 0.0 && failed, "cal_fail", outcome_after(rose, failed, released));
        check(trim === 5'(want),
              $sformatf("trim %0d with t8 at %0d of every 8 samples", want, $countones(ones_pattern)),
              $sformatf("trim %0d", trim));
        scripted = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(cal_fail === 1'b0 && ready === 1'b0 && sel_ref === 1'b1 && trim === 5'd16,
              "cal_fail 0, ready 0, sel_ref 1 and trim 16 in reset",
              $sformatf("cal_fail %b, ready %b, sel_ref %b, trim %0d", cal_fail, ready, sel_ref, trim));
    endtask

    // vtiq_ok glitches low for GLITCH_CYCLES: in the start wait the wait
    // starts over, and after ready the search reruns.
    task automatic case_ok_glitch();
        realtime released;
        realtime cleared;
        realtime rose;
        case_name = {"ok_glitch_", model.corner_name};
        power_up(released);
        // halfway through the start wait
        cycles(START_CYCLES / 2);
        @(negedge clk) ok_glitch = 1'b1;
        cycles(GLITCH_CYCLES);
        @(negedge clk) ok_glitch = 1'b0;
        cleared = $realtime;
        wait_ready(STARTUP_NS, rose);
        check(rose > 0.0 && rose - cleared >= PERIOD_NS * SEARCH_CYCLES,
              $sformatf("ready at least %0d cycles after a glitch in the start wait", SEARCH_CYCLES),
              ready_after(rose, cleared));
        if (rose > 0.0) check_settled(vref, vddio);
        @(negedge clk) ok_glitch = 1'b1;
        cycles(GLITCH_CYCLES);
        @(negedge clk) ok_glitch = 1'b0;
        cleared = $realtime;
        check(ready === 1'b0 && trim === 5'd16 && sel_ref === 1'b1,
              "ready 0, trim 16 and sel_ref 1 after a glitch at ready",
              $sformatf("ready %b, trim %0d, sel_ref %b", ready, trim, sel_ref));
        wait_ready(STARTUP_NS, rose);
        check(rose > 0.0 && rose - cleared >= PERIOD_NS * SEARCH_CYCLES,
              "ready after a whole new search", ready_after(rose, cleared));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // t8 stuck: the search ends at an end code and the check fails. The
    // fault then clears and cal reruns the search, which passes and clears
    // cal_fail.
    task automatic case_stuck(input logic level);
        realtime released;
        realtime rose;
        realtime pulse;
        bit      failed;
        int      want;
        case_name = $sformatf("t8_stuck_%0d_%s", level, model.corner_name);
        want      = level ? 31 : 0;
        power_down();
        pattern  = level ? 8'hff : 8'h00;
        scripted = 1'b1;
        ramp_vddio(VDDIO, 1000.0);
        wait_ns(1000.0);
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        wait_outcome(STARTUP_NS, rose, failed);
        check(rose > 0.0 && failed, "cal_fail within 20 us", outcome_after(rose, failed, released));
        if (rose > 0.0) check_failed(want);
        scripted = 1'b0;
        @(negedge clk) cal = 1'b1;
        pulse = $realtime;
        cycles(20);
        check(cal_fail === 1'b1 && ready === 1'b0 && sel_ref === 1'b1,
              "cal_fail 1, ready 0 and sel_ref 1 into the rerun",
              $sformatf("cal_fail %b, ready %b, sel_ref %b", cal_fail, ready, sel_ref));
        wait_ready(STARTUP_NS, rose);
        check(rose > 0.0, "ready after the rerun", ready_after(rose, pulse));
        if (rose > 0.0) check_settled(vref, vddio);
        cal = 1'b0;
    endtask

    // vddio ramps from 0 with reset already released, as at power-up. The
    // search starts on a regulated rail and ends with the right code. On a
    // slow ramp the clock is held until vddio passes CLOCK_START_V.
    task automatic case_ramp(input real span, input bit hold_clock);
        realtime released;
        realtime rail_ok;
        realtime supplied;
        realtime rose;
        real     start_rail;
        real     start_supply;
        int      falls;
        int      ended;
        int      early;
        bit      ramped;
        case_name = $sformatf("ramp_%0.0fus_%s", span / 1000.0, model.corner_name);
        power_down();
        @(negedge clk) rst_n = 1'b1;
        released = $realtime;
        clock_on = !hold_clock;
        early    = 0;
        rail_ok  = -1.0;
        supplied = -1.0;
        rose     = -1.0;
        falls    = 0;
        ramped = 1'b0;
        fork
            begin
                ramp_vddio(VDDIO, span);
                ramped = 1'b1;
            end
            begin
                wait (vddio >= CLOCK_START_V);
                if (vtiq_ok !== 1'b0) early++;
                clock_on = 1'b1;
            end
            begin
                wait (vtiq_ok === 1'b1);
                rail_ok = $realtime;
                // the MSB's count begins after the synchroniser and the wait
                repeat (START_CYCLES + 3) @(posedge clk);
                start_rail   = model.vtiq;
                start_supply = vddio;
            end
            begin
                wait (vddio >= ((VDDIO < SUPPLY_V) ? VDDIO : SUPPLY_V));
                supplied = $realtime;
            end
            begin
                wait (ready === 1'b1);
                rose = $realtime;
                forever begin
                    @(negedge ready);
                    falls++;
                end
            end
        join_none
        // to the end of the ramp, past its last step's watchers, then ready
        // within the row
        wait (ramped === 1'b1);
        wait_ns(1.0);
        while (rose < 0.0 && cal_fail !== 1'b1 && $realtime < released + span + STARTUP_NS
               && (supplied < 0.0 || $realtime < supplied + STARTUP_NS))
            @(posedge clk);
        ended = falls;
        disable fork;
        clock_on = 1'b1;
        if (hold_clock)
            check(early == 0, $sformatf("vtiq_ok low while the clock is held below %.1f V", CLOCK_START_V),
                  $sformatf("vtiq_ok high early %0d times", early));
        check(rail_ok >= 0.0 && rose > rail_ok + PERIOD_NS * SEARCH_CYCLES,
              "ready a whole search after vtiq_ok", ready_after(rose, rail_ok));
        check(rose > 0.0 && rose <= supplied + STARTUP_NS,
              $sformatf("ready within 20 us of vddio passing %.1f V", SUPPLY_V),
              ready_after(rose, supplied));
        check(rail_ok >= 0.0
              && start_rail - model.rail_at_code[16] < 0.001 && model.rail_at_code[16] - start_rail < 0.001,
              "rail within 1 mV of code 16's at the first count",
              $sformatf("rail %.4f V against %.4f V, vddio %.3f V", start_rail,
                        model.rail_at_code[16], start_supply));
        check(ended == 0 && ready === 1'b1, "ready 1 to the end of the ramp, never falling",
              $sformatf("ready %b, %0d falls", ready, ended));
        check_settled(vref, vddio);
    endtask

    // vddio dips below regulation while converting: ready falls, the rail
    // state holds the search at its start, and the search reruns once
    // vddio is back.
    task automatic case_dip();
        realtime released;
        realtime fell;
        realtime back;
        realtime rose;
        int      high;
        int      unknown;
        int      moved;
        case_name = {"dip_", model.corner_name};
        power_up(released);
        wait_ready(STARTUP_NS, rose);
        check(rose > 0.0, "ready before the dip", ready_after(rose, released));
        cycles(100);
        vddio = DIP_V;
        wait (vtiq_ok === 1'b0);
        fell = $realtime;
        cycles(4);
        check(ready === 1'b0 && trim === 5'd16 && sel_ref === 1'b1,
              "ready 0, trim 16 and sel_ref 1 within 4 cycles of vtiq_ok's fall",
              $sformatf("ready %b, trim %0d, sel_ref %b", ready, trim, sel_ref));
        moved = 0;
        high  = 0;
        while ($realtime - fell < DIP_NS) begin
            @(posedge clk);
            if (ready !== 1'b0) high++;
            if (trim !== 5'd16 || sel_ref !== 1'b1) moved++;
        end
        check(high == 0 && moved == 0, "ready 0, trim 16 and sel_ref 1 through the dip",
              $sformatf("ready high at %0d edges, trim or sel_ref off at %0d", high, moved));
        vddio = VDDIO;
        back  = $realtime;
        watch_low(PERIOD_NS * (SEARCH_CYCLES - 20), high, unknown);
        check(high == 0 && unknown == 0, "ready 0, trim and sel_ref known through the rerun",
              $sformatf("ready high at %0d edges, unknown at %0d", high, unknown));
        wait_ready(STARTUP_NS - ($realtime - back), rose);
        check(rose > 0.0, "ready within 20 us of vddio's return", ready_after(rose, back));
        if (rose > 0.0) check_settled(vref, vddio);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // A case that hangs stops the run, so its summary is never printed.
    initial begin
        #(LIMIT_NS);
        $fatal(1, "the bench ran past %.0f us", LIMIT_NS / 1000.0);
    end

    initial begin
        checks   = 0;
        failures = 0;
        rst_n    = 1'b0;
        cal      = 1'b0;
        vddio    = 0.0;
        vref     = VREF;
        vin      = VREF;
        #1;
        $display("corner = %s", model.corner_name);
        $display("vddio_v = %.3f", VDDIO);
        $display("vref_v = %.4f", VREF);
        $display("expected_code = %0d", expected_code(VREF, VDDIO));
        $display("trim_step_mv = %.3f", 1.0e3 * trim_step_v(VDDIO));
        $display("step_ns = %.3f", STEP_NS);
        // Ramps of 200 us and more run alone, on a coarser model step, since
        // the track node then plays no part.
        if (SLOW_RAMPS != 0) begin
            case_ramp(200000.0, 1'b1);
            case_ramp(2000000.0, 1'b1);
        end else begin
            case_power_up();
            case_ramp(1000.0, 1'b0);
            case_rail_late();
            case_slow_vddio();
            case_cal_during_search();
            case_cal_after_ready();
            case_rail_drop();
            case_dip();
            case_ok_glitch();
            case_trip_noise();
            case_range_end(1'b0);
            case_range_end(1'b1);
            case_kept_rule(8'b0101_0101, 31);
            case_kept_rule(8'b0010_0101, 0);
            case_stuck(1'b0);
            case_stuck(1'b1);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
