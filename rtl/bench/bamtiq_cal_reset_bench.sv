// ----------------------------------------------------------------------------
// bamtiq_cal_reset_bench.sv : unknown outputs of the search logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bamtiq_cal_reset_bench;

    logic       clk;
    logic       rst_n;
    logic       cal;
    logic       vtiq_ok;
    logic       t8;
    logic [4:0] trim;
    logic       sel_ref;
    logic       ready;
    logic       cal_fail;

    bamtiq_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cal     (cal),
        .vtiq_ok (vtiq_ok),
        .t8      (t8),
        .trim    (trim),
        .sel_ref (sel_ref),
        .ready   (ready),
        .cal_fail(cal_fail)
    );

    int unknown;
    int looks;

    // X and Z both count as unknown.
    task automatic look(input string where);
        logic [7:0] outputs;
        int         count;
        outputs = {trim, sel_ref, ready, cal_fail};
        count   = 0;
        for (int k = 0; k < 8; k++)
            if ($isunknown(outputs[k])) count++;
        unknown += count;
        looks++;
        if (count != 0)
            $display("UNKNOWN %0d outputs at %s: trim=%b sel_ref=%b ready=%b cal_fail=%b",
                     count, where, trim, sel_ref, ready, cal_fail);
    endtask

    task automatic edges(input int count, input string where);
        for (int k = 1; k <= count; k++) begin
            #5 clk = 1'b1;
            #1 look($sformatf("%s, edge %0d", where, k));
            #4 clk = 1'b0;
        end
    endtask

    // Reset with the inputs and the clock unknown, then released with the
    // inputs at each combination of levels.
    initial begin
        unknown = 0;
        looks   = 0;
        for (int levels = 0; levels < 8; levels++) begin
            clk     = 1'bx;
            rst_n   = 1'bx;
            cal     = 1'bx;
            vtiq_ok = 1'bx;
            t8      = 1'bx;
            #10 rst_n = 1'b0;
            #1 look($sformatf("reset asserted, clock unknown, levels %03b", levels));
            clk = 1'b0;
            edges(3, $sformatf("in reset, inputs unknown, levels %03b", levels));
            {cal, vtiq_ok, t8} = levels[2:0];
            edges(2, $sformatf("in reset, inputs %03b", levels));
            #2 rst_n = 1'b1;
            #1 look($sformatf("reset released, inputs %03b", levels));
            edges(8, $sformatf("after release, inputs %03b", levels));
        end
        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
