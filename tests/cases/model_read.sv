// ----------------------------------------------------------------------------
// model_read.sv : prints parameters as the model reads them
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_read;

    real  vin = 0.6, vref = 0.6, vddio = 3.3, vtiq, held;
    logic clk = 1'b0, sel_ref = 1'b1;
    logic [4:0] trim = 5'd16;
    logic [3:0] d;
    logic t8, vtiq_ok;

    bamtiq_model dut (.vin, .vref, .vddio, .clk, .sel_ref, .trim, .d, .t8, .vtiq_ok, .vtiq, .held);

    initial begin
        #1;
        $display("corner = %s", dut.corner_name);
        $display("t8_at_centre = %0.6f", dut.transition_at(8, 1.2));
        $display("t8_at_high = %0.6f", dut.transition_at(8, 1.3));
        $display("lsb = %0.6f", dut.lsb_at(1.2));
        $display("rail31 = %0.6f", dut.rail_at_code[31]);
        $display("resolution15 = %0.4f", dut.resolution_tau_ns[15]);
        $display("window = %0.3f", dut.capture_window_ns);
        $finish;
    end

endmodule
