// Reset test of the sequencer, counting PRE and READY samples that are X or Z

`timescale 1ns / 1ps

module reset_test;

    localparam int Timeout = 40;

    logic refclk = 1'b0;
    logic pd;
    wire  pre;
    wire  ready;

    int unknowns = 0;
    int samples  = 0;
    int readies  = 0;

    sequencer dut (
        .refclk(refclk),
        .pd(pd),
        .pre(pre),
        .ready(ready)
    );

    always #5 refclk = ~refclk;

    task automatic sample();
        if ($isunknown(pre)) unknowns++;
        if ($isunknown(ready)) unknowns++;
        samples += 2;
    endtask

    // one sample 1 ns after each edge of one REF cycle
    task automatic sample_cycle();
        @(posedge refclk);
        #1 sample();
        @(negedge refclk);
        #1 sample();
    endtask

    task automatic hold_pd(int cycles);
        pd = 1'b1;
        repeat (2) @(posedge refclk);
        repeat (cycles) sample_cycle();
    endtask

    task automatic release_pd();
        int cycle;
        @(posedge refclk);
        #3 pd = 1'b0;
        for (cycle = 0; cycle < Timeout && ready !== 1'b1; cycle++) sample_cycle();
        if (ready === 1'b1) readies++;
        repeat (2) sample_cycle();
    endtask

    initial begin
        // PD comes up high with the supply, then goes low for a wake-up
        pd = 1'bx;
        #1 hold_pd(8);
        release_pd();

        // power-down after READY, and again in the middle of a count
        hold_pd(4);
        @(posedge refclk);
        #3 pd = 1'b0;
        repeat (6) sample_cycle();
        hold_pd(4);
        release_pd();

        $display("unknowns = %0d samples = %0d readies = %0d", unknowns, samples, readies);
        $finish;
    end

endmodule
