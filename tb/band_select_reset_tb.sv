// Band select reset test

`timescale 1ns/1ps

module band_select_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        aux_en = 1'bx;
    logic        flag_hi = 1'bx;
    logic        flag_lo = 1'bx;
    logic [14:0] bank;
    logic        preset, osc_en, sense, locked;
    logic [18:0] outputs;
    logic [18:0] unknown = '0;

    band_select selector (
        .clk     (clk),
        .rst_n   (rst_n),
        .aux_en  (aux_en),
        .flag_hi (flag_hi),
        .flag_lo (flag_lo),
        .bank    (bank),
        .preset  (preset),
        .osc_en  (osc_en),
        .sense   (sense),
        .locked  (locked)
    );

    assign outputs = {bank, preset, osc_en, sense, locked};

    always #10 clk = ~clk;

    // Mark every output bit that is X or Z
    task automatic sample(input string phase);
        for (int i = 0; i < 19; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        $display("%s: bank %b preset %b osc_en %b sense %b locked %b", phase, bank, preset, osc_en, sense, locked);
    endtask

    initial begin
        // Assert reset between clock edges with unknown data inputs
        #3 rst_n = 1'b0;
        #2 sample("reset asserted");
        repeat (4) @(posedge clk);
        #5 sample("reset held");

        // Release reset with aux_en low and the flags still unknown
        rst_n = 1'b1;
        aux_en = 1'b0;
        repeat (8) @(posedge clk);
        #5 sample("aux_en low");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
