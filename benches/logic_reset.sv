// -----------------------------------------------------------------------------
// logic_reset.sv   band_trim outputs known after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset;

    localparam int CHANNELS = 3;
    localparam int RUNNING  = 0;
    localparam int HELD_LOW = 1;
    localparam int HELD_HIGH = 2;

    logic                clk_ref = 1'b0;
    logic                rst_n;
    logic                start   = 1'b0;
    logic                fdiv_clock = 1'b0;
    logic [10:0]         target  = 11'd1295;
    logic [CHANNELS-1:0] fdiv;
    logic [3:0]          band         [CHANNELS];
    logic                done         [CHANNELS];
    logic                no_clock     [CHANNELS];
    logic                out_of_range [CHANNELS];

    string names [CHANNELS] = '{"fdiv running", "fdiv held low", "fdiv held high"};
    int    unknown = 0;
    int    checks  = 0;

    // clocks
    always #50 clk_ref = ~clk_ref;
    always #1.55 fdiv_clock = ~fdiv_clock;

    assign fdiv[RUNNING]   = fdiv_clock;
    assign fdiv[HELD_LOW]  = 1'b0;
    assign fdiv[HELD_HIGH] = 1'b1;

    // one search block a DIV8 condition, each from power-up
    for (genvar i = 0; i < CHANNELS; i++) begin : dut
        band_trim search (
            .clk_ref      (clk_ref),
            .rst_n        (rst_n),
            .start        (start),
            .fdiv         (fdiv[i]),
            .target       (target),
            .band         (band[i]),
            .done         (done[i]),
            .no_clock     (no_clock[i]),
            .out_of_range (out_of_range[i])
        );
    end

    task automatic check(input string label, input int channel);
        int found;
        found = $isunknown(band[channel]) + $isunknown(done[channel])
              + $isunknown(no_clock[channel]) + $isunknown(out_of_range[channel]);
        unknown += found;
        checks  += 1;
        $display("%-22s %-15s band %b  done %b  no_clock %b  out_of_range %b  unknown %0d",
                 label, names[channel], band[channel], done[channel],
                 no_clock[channel], out_of_range[channel], found);
    endtask

    task automatic check_all(input string label);
        for (int i = 0; i < CHANNELS; i++)
            check(label, i);
    endtask

    initial begin
        // power-up reset, before any start
        #5   rst_n = 1'b0;
        #20  check_all("in reset");
        #217 rst_n = 1'b1;
        #100 check_all("one cycle after");
        #2000 check_all("twenty cycles after");

        // reset in the second window of a search
        start = 1'b1;
        #300 start = 1'b0;
        #2200;
        if (done[RUNNING] !== 1'b0 || no_clock[RUNNING] !== 1'b0)
            $fatal(1, "search on the running DIV8 is not in progress at the mid-search reset");
        check("before mid reset", RUNNING);
        #13  rst_n = 1'b0;
        #20  check("in mid-search reset", RUNNING);
        #250 rst_n = 1'b1;
        #100 check("one cycle after", RUNNING);
        #2000 check("twenty cycles after", RUNNING);
        if (done[RUNNING] !== 1'b0)
            $fatal(1, "search did not stop at the mid-search reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
