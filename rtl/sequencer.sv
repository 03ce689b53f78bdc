// Wake-up sequencer for squall-tank.
// While pd is high everything is held in reset with PRE high and READY low, and the reference clock
// is gated off so nothing toggles. After pd falls, two flip-flops synchronise the release to the
// reference, then the counter holds PRE for 3 cycles and raises READY 13 cycles later, which is
// 170 to 180 ns after pd falls at 100 MHz.
// The reference input is called refclk because ref is a SystemVerilog keyword.

`timescale 1ns / 1ps

module sequencer (
    input  logic refclk,
    input  logic pd,
    output logic pre,
    output logic ready
);

    localparam logic [4:0] PreRelease = 5'd2;
    localparam logic [4:0] ReadyCount = 5'd15;

    logic       clock;
    logic [1:0] sync;
    logic [4:0] count;

    // Gate the reference with pd at the first cell. An OR holds the clock high in power-down, so a
    // pd fall never makes a rising edge of its own and the first count edge is a true reference edge.
    assign clock = refclk | pd;

    // pd synchroniser
    always_ff @(posedge clock or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    // precharge and ready count
    always_ff @(posedge clock or posedge pd) begin
        if (pd) begin
            count <= '0;
            pre   <= 1'b1;
            ready <= 1'b0;
        end else if (sync[1] && !ready) begin
            count <= count + 5'd1;
            if (count == PreRelease) pre <= 1'b0;
            if (count == ReadyCount) ready <= 1'b1;
        end
    end

endmodule
