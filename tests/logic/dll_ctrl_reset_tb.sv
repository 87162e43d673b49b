// =============================================================================
// dll_ctrl_reset_tb.sv     unknown outputs of dll_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module dll_ctrl_reset_tb;

    // ========================================================================= stimulus
    localparam real T0_HALF_NS   = 3.333;
    localparam real PCLK_HALF_NS = 4.85;
    localparam int  RUN_CYCLES   = 64;

    logic       t0 = 1'b0;
    logic       t0_running = 1'b1;
    logic       pclk = 1'b0;
    logic       rst_n;
    logic       presetn;
    logic       early, late, hm2, hm3, vc_lo, vc_hi;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [4:2] paddr;
    logic [7:0] pwdata;

    wire  [1:0] band;
    wire        preset, en, locked;
    wire  [1:0] fail;
    wire  [7:0] prdata;
    wire        pready, pslverr;

    always #(T0_HALF_NS)   if (t0_running) t0 = !t0;
    always #(PCLK_HALF_NS) pclk = !pclk;

    dll_ctrl dut (.*);

    // ========================================================================= checker
    // Every output bit is looked at on both clocks from 1 ns on, so that an
    // unknown that lasts less than a cycle is still counted once.
    localparam int WIDTH = 17;

    wire  [WIDTH-1:0] outputs = {band, preset, en, locked, fail, prdata, pready, pslverr};
    string            names [WIDTH] = '{
        "band[1]", "band[0]", "preset", "en", "locked", "fail[1]", "fail[0]",
        "prdata[7]", "prdata[6]", "prdata[5]", "prdata[4]",
        "prdata[3]", "prdata[2]", "prdata[1]", "prdata[0]", "pready", "pslverr"};
    logic [WIDTH-1:0] seen_unknown = '0;
    logic             checking = 1'b0;

    always @(posedge t0 or posedge pclk)
        if (checking)
            seen_unknown |= unknown_bits(outputs);

    function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
        for (int i = 0; i < WIDTH; i++)
            unknown_bits[i] = $isunknown(value[i]);
    endfunction

    // ========================================================================= sequence
    task automatic apb_read(input logic [2:0] address);
        @(posedge pclk) #1;
        psel    = 1'b1;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge pclk) #1;
        penable = 1'b1;
        @(posedge pclk) #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        int count;

        // Both resets fall from unknown at time 0, as at power-up, and
        // the samplers and bus stay unknown until they are released.
        rst_n   = 1'b0;
        presetn = 1'b0;
        {early, late, hm2, hm3, vc_lo, vc_hi} = 'x;
        paddr  = 'x;
        pwdata = 'x;
        #1 checking = 1'b1;

        repeat (8) @(posedge t0);
        #1;
        {early, late, hm2, hm3, vc_lo, vc_hi} = 6'b000001;
        paddr   = 3'd0;
        pwdata  = 8'h00;
        rst_n   = 1'b1;
        presetn = 1'b1;

        repeat (RUN_CYCLES) @(posedge t0);
        for (int address = 0; address < 8; address++)
            apb_read(address[2:0]);
        repeat (4) @(posedge t0);

        // t0 stopped past the reference monitor's limit, then running again
        t0_running = 1'b0;
        repeat (RUN_CYCLES) @(posedge pclk);
        apb_read(3'd1);
        t0_running = 1'b1;
        repeat (RUN_CYCLES) @(posedge t0);
        apb_read(3'd1);
        repeat (4) @(posedge t0);

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            if (seen_unknown[WIDTH - 1 - i]) begin
                $display("unknown output: %s", names[i]);
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

`default_nettype wire
