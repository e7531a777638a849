// ----------------------------------------------------------------------------
// model_bench.sv : power-up search and sine runs of the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// +mode=search: vddio ramps as in the LDO start-up bench, reset releases at
// the start of the ramp, and the search logic runs to ready. Start-up counts
// from vddio passing SUPPLY_V, the lowest vddio of the specification.
// +mode=sine: trim fixed, sel_ref low, a sine from +mid, +amplitude and
// +cycles over +samples conversions, whose codes go to +codes.
module model_bench;

    localparam real PERIOD_NS  = 10.0;
    localparam real STEP_NS    = 0.05;
    localparam real RAMP_START = 1000.0;
    localparam real RAMP_NS    = 1000.0;
    localparam real LIMIT_NS   = 60000.0;
    localparam real SUPPLY_V   = 3.0;
    localparam real PI         = 3.141592653589793;

    real        vin, vref, vddio, vddio_final;
    real        mid, amplitude, cycles;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic [4:0] trim_fixed;
    logic [4:0] trim_search;
    logic       sel_search, ready, cal_fail;
    logic       sine;
    logic [3:0] d;
    logic       t8, vtiq_ok;
    real        vtiq, held;
    integer     samples, trim_arg, handle;
    string      mode, codes_path;

    wire [4:0] trim    = sine ? trim_fixed : trim_search;
    wire       sel_ref = sine ? 1'b0 : sel_search;

    bamtiq_model #(.SEED(7), .STEP_NS(STEP_NS)) dut (
        .vin, .vref, .vddio, .clk, .sel_ref, .trim,
        .d, .t8, .vtiq_ok, .vtiq, .held
    );

    bamtiq_cal search (
        .clk, .rst_n, .cal, .vtiq_ok, .t8,
        .trim(trim_search), .sel_ref(sel_search), .ready, .cal_fail
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // arguments
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref");
        if (!$value$plusargs("vddio=%f", vddio_final)) $fatal(1, "no +vddio");
        sine = (mode == "sine");
        if (!sine && mode != "search") $fatal(1, "unknown mode %s", mode);
        if (sine) begin
            if (!$value$plusargs("trim=%d", trim_arg)) $fatal(1, "no +trim");
            if (!$value$plusargs("mid=%f", mid)) $fatal(1, "no +mid");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
            if (!$value$plusargs("cycles=%f", cycles)) $fatal(1, "no +cycles");
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
            if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes");
            trim_fixed = trim_arg[4:0];
        end
        vin   = vref;
        vddio = 0.0;
    end

    // supply ramp and input
    always #(STEP_NS) begin
        if (sine)
            vddio = vddio_final;
        else if ($realtime <= RAMP_START)
            vddio = 0.0;
        else if ($realtime < RAMP_START + RAMP_NS)
            vddio = vddio_final * ($realtime - RAMP_START) / RAMP_NS;
        else
            vddio = vddio_final;
        if (sine)
            vin = mid + amplitude * $sin(2.0 * PI * cycles * $realtime / (samples * PERIOD_NS));
        else
            vin = vref;
    end

    // vddio passing SUPPLY_V
    initial begin
        #(1);
        if (!sine) begin
            wait (vddio >= SUPPLY_V);
            $display("supply_ns = %0.3f", $realtime);
        end
    end

    // power-up search
    initial begin
        #(1);
        if (!sine) begin
            #(RAMP_START - 1);
            rst_n = 1'b1;
            $display("release_ns = %0.3f", $realtime);
            fork
                begin
                    @(posedge ready);
                    $display("ready_ns = %0.3f", $realtime);
                    $display("trim = %0d", trim_search);
                    #(20 * PERIOD_NS);
                    $display("vtiq = %0.6f", vtiq);
                    $finish;
                end
                begin
                    @(posedge cal_fail);
                    $fatal(1, "the search's check failed at trim %0d, %0.3f ns", trim_search, $realtime);
                end
                begin
                    #(LIMIT_NS);
                    $fatal(1, "ready did not rise within %0.0f ns", LIMIT_NS);
                end
            join_any
        end
    end

    // sine: settle the rail, then one code per conversion at the falling edge
    initial begin
        #(1);
        if (sine) begin
            wait (vtiq_ok === 1'b1);
            while (vtiq < dut.rail_at_code[trim_fixed] - 1.0e-6
                   || vtiq > dut.rail_at_code[trim_fixed] + 1.0e-6) begin
                #(PERIOD_NS);
                if ($realtime > LIMIT_NS) $fatal(1, "the rail did not settle");
            end
            // four conversions to fill the pipeline
            repeat (4) @(negedge clk);
            handle = $fopen(codes_path, "w");
            if (handle == 0) $fatal(1, "cannot write %s", codes_path);
            repeat (samples) begin
                @(negedge clk);
                if ($isunknown(d)) $fatal(1, "unknown code at %0.1f ns", $realtime);
                $fdisplay(handle, "%0d", d);
            end
            $fclose(handle);
            $display("vtiq = %0.6f", vtiq);
            $finish;
        end
    end

endmodule
