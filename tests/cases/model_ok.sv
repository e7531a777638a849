// ----------------------------------------------------------------------------
// model_ok.sv : vtiq_ok of the model through ramps, steps and dropout
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_ok;

    real  vin = 0.6, vref = 0.6, vddio = 0.0, vtiq, held;
    logic clk = 1'b0, sel_ref = 1'b1;
    logic [4:0] trim = 5'd16;
    logic [3:0] d;
    logic t8, vtiq_ok;
    real  stepped;

    bamtiq_model #(.STEP_NS(0.5)) dut (.vin, .vref, .vddio, .clk, .sel_ref, .trim, .d, .t8, .vtiq_ok, .vtiq, .held);

    // linear ramp in 1 ns steps
    task automatic ramp(input real target, input real span);
        real start;
        int  steps;
        start = vddio;
        steps = int'(span);
        for (int k = 1; k <= steps; k++) begin
            #1;
            vddio = start + (target - start) * k / steps;
        end
    endtask

    initial begin
        fork
            ramp(3.3, 100000.0);
            begin
                @(posedge vtiq_ok);
                $display("rise_vddio = %0.4f", vddio);
            end
        join
        fork
            ramp(2.0, 100000.0);
            begin
                @(negedge vtiq_ok);
                $display("fall_vddio = %0.4f", vddio);
            end
        join
        ramp(3.3, 10000.0);
        #5000;
        $display("ok_at_3v3 = %0d", vtiq_ok);

        // a code step stays in regulation
        trim = 5'd30;
        #5;
        $display("ok_after_step = %0d", vtiq_ok);

        // vddio inside the hysteresis
        vddio = 2.4;
        #5000;
        $display("ok_at_2v4 = %0d", vtiq_ok);

        // dropout with the level flag set
        vddio = 3.3;
        trim  = 5'd31;
        #5000;
        vddio = 2.6;
        #1000;
        $display("ok_in_dropout = %0d", vtiq_ok);
        vddio   = 3.3;
        stepped = $realtime;
        @(posedge vtiq_ok);
        $display("band_delay_ns = %0.2f", $realtime - stepped);
        $finish;
    end

endmodule
