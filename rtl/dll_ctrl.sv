// =============================================================================
// dll_ctrl.sv              dll_x4 sequencer, band search and registers
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

// ----------------------------------------------------------------------------- synchroniser
module dll_ctrl_sync #(
    parameter int WIDTH = 1
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire [WIDTH-1:0]  d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// ----------------------------------------------------------------------------- reset release
// Asserted at once, released on the second clock edge, so that no flip-flop
// of the domain leaves reset close to its own clock edge.
module dll_ctrl_reset (
    input  wire  clk,
    input  wire  rst_n,
    output logic rst_n_sync
);
    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            stage      <= 1'b1;
            rst_n_sync <= stage;
        end
    end
endmodule

// ----------------------------------------------------------------------------- top
module dll_ctrl (
    // line clock and reset
    input  wire        t0,
    input  wire        rst_n,

    // samplers and window comparators
    input  wire        early,
    input  wire        late,
    input  wire        hm2,
    input  wire        hm3,
    input  wire        vc_lo,
    input  wire        vc_hi,

    // analog controls and status pins
    output logic [1:0] band,
    output logic       preset,
    output logic       en,
    output logic       locked,
    output logic [1:0] fail,

    // APB register port
    input  wire        pclk,
    input  wire        presetn,
    input  wire        psel,
    input  wire        penable,
    input  wire        pwrite,
    input  wire  [4:2] paddr,
    input  wire  [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr
);

    // ========================================================================= constants
    // Preset and release take 8 cycles a band
    localparam int PRESET_CYCLES   = 7;
    localparam int RELEASE_CYCLES  = 1;

    // The slowest lock of the loop model at K = 0.03, over the tt, ss and ff
    // parameters and references of 75 to 150 MHz, is declared 357 cycles
    // after en (band 2 at 84 MHz, ff, lock point 3 mV over vc_lo). The bands
    // tried before a lock end on vc_lo, and the slowest such search at 75 MHz,
    // with each corner's line scaled by 0.8 to 1.25, takes 818 cycles (10.9 us).
    localparam int TRIAL_CYCLES    = 400;

    // vc_hi is judged at the first band's time-out. A 150 MHz lock point 25 mV
    // under the level at which vc_hi clears takes 140 cycles at K = 0.03 to
    // clear it, and a shorter wait would call it too_fast.
    localparam int TOO_FAST_CYCLES = TRIAL_CYCLES;

    // Four cycles ride out a single sampled glitch of vwin at its threshold.
    localparam int VC_LO_CYCLES    = 4;

    // Lock needs 32 clean cycles in a row. Loss of lock needs early or late in
    // 32 cycles in a row, because a 100 ps step stays over the 80 ps sampler
    // threshold for 8 cycles at K = 0.03 and must not trip it.
    localparam int LOCK_CYCLES     = 32;
    localparam int LOSS_CYCLES     = 32;

    // (hm2, hm3) away from (0, 0) this long while locked is a harmonic lock
    localparam int HARMONIC_CYCLES = 8;

    // A new report request reaches pclk at least every 3 pclk plus 3 t0
    // cycles while t0 runs. 16 pclk cycles without one cover a t0 of 23 MHz
    // or more at pclk 100 MHz, and a stopped t0 is seen within 19 pclk
    // cycles, so a 1 us dropout is caught at pclk 25 MHz and above.
    localparam int REF_QUIET_CYCLES = 16;

    localparam logic [7:0] ID_VALUE = 8'h44;

    localparam logic [1:0] FAIL_NONE     = 2'd0;
    localparam logic [1:0] FAIL_TOO_FAST = 2'd1;
    localparam logic [1:0] FAIL_TOO_SLOW = 2'd2;

    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_STATUS   = 3'd1;
    localparam logic [2:0] ADDR_LOCKTIME = 3'd2;
    localparam logic [2:0] ADDR_ID       = 3'd3;

    // CTRL fields: enable, fast relock, band override, override band
    localparam logic [4:0] CTRL_RESET    = 5'b00001;

    // ========================================================================= resets
    // presetn comes from the bus, already released on a pclk edge, and is used
    // as it is so that the first access after reset is not lost.
    //
    // A lost reference holds the sequencer in reset without the help of t0.
    // The band, the sticky status bits and the clock crossings are outside
    // that reset, so the heartbeat starts again with t0 and the band that was
    // in use gets the first trial.
    logic t0_rst_n;
    logic seq_rst_n;
    logic seq_hold_n;
    logic pclk_rst_n;
    logic ref_missing;

    assign seq_hold_n = rst_n && !ref_missing;
    assign pclk_rst_n = presetn;

    dll_ctrl_reset u_t0_reset  (.clk(t0), .rst_n(rst_n),      .rst_n_sync(t0_rst_n));
    dll_ctrl_reset u_seq_reset (.clk(t0), .rst_n(seq_hold_n), .rst_n_sync(seq_rst_n));

    // ========================================================================= input synchronisers
    logic early_s, late_s, hm2_s, hm3_s, vc_lo_s, vc_hi_s;

    dll_ctrl_sync #(.WIDTH(6)) u_input_sync (
        .clk   (t0),
        .rst_n (t0_rst_n),
        .d     ({early,   late,   hm2,   hm3,   vc_lo,   vc_hi}),
        .q     ({early_s, late_s, hm2_s, hm3_s, vc_lo_s, vc_hi_s})
    );

    logic in_window, phase_clean, harmonic, clean;

    assign in_window   = !vc_lo_s && !vc_hi_s;
    assign phase_clean = !early_s && !late_s;
    assign harmonic    = hm2_s || hm3_s;
    assign clean       = in_window && phase_clean && !harmonic;

    // ========================================================================= CTRL, pclk to t0
    // Request/acknowledge handshake, restarted as soon as each one ends. The
    // word is loaded on the edge that toggles the request and held until the
    // acknowledge returns, so the t0 side always copies a settled word.
    logic [4:0] ctrl_pclk;
    logic [4:0] ctrl_send;
    logic [4:0] ctrl_t0;
    logic       ctrl_req, ctrl_req_s, ctrl_req_seen, ctrl_ack_s;

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            ctrl_send <= CTRL_RESET;
            ctrl_req  <= 1'b0;
        end else if (ctrl_ack_s == ctrl_req) begin
            ctrl_send <= ctrl_pclk;
            ctrl_req  <= !ctrl_req;
        end
    end

    dll_ctrl_sync u_ctrl_req_sync (.clk(t0),   .rst_n(t0_rst_n),   .d(ctrl_req),      .q(ctrl_req_s));
    dll_ctrl_sync u_ctrl_ack_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(ctrl_req_seen), .q(ctrl_ack_s));

    always_ff @(posedge t0 or negedge t0_rst_n) begin
        if (!t0_rst_n) begin
            ctrl_t0       <= CTRL_RESET;
            ctrl_req_seen <= 1'b0;
        end else if (ctrl_req_s != ctrl_req_seen) begin
            ctrl_t0       <= ctrl_send;
            ctrl_req_seen <= ctrl_req_s;
        end
    end

    logic       enable, fast_relock, band_override;
    logic [1:0] override_band;

    assign enable        = ctrl_t0[0];
    assign fast_relock   = ctrl_t0[1];
    assign band_override = ctrl_t0[2];
    assign override_band = ctrl_t0[4:3];

    // ========================================================================= sequencer
    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        PRESET  = 3'd1,
        RELEASE = 3'd2,
        TRACK   = 3'd3,
        LOCKED  = 3'd4,
        FAILED  = 3'd5
    } state_t;

    state_t      state,          state_next;
    logic [8:0]  trial_count,    trial_count_next;
    logic [2:0]  vc_lo_count,    vc_lo_count_next;
    logic [5:0]  clean_count,    clean_count_next;
    logic [5:0]  loss_count,     loss_count_next;
    logic [3:0]  harmonic_count, harmonic_count_next;
    logic [11:0] lock_cycles,    lock_cycles_next;
    logic [1:0]  fail_code,      fail_code_next;
    logic        retry,          retry_next;
    logic [1:0]                  band_next;
    logic        out_of_window,  out_of_window_next;
    logic        harmonic_event, harmonic_event_next;
    logic        acquiring,      acquiring_next;

    logic [1:0]  first_band;
    logic        last_band;
    logic        trial_failed;
    logic        resumed;

    assign first_band   = band_override ? override_band : 2'd0;
    assign last_band    = band_override || band == 2'd3;
    assign trial_failed = vc_lo_count == VC_LO_CYCLES[2:0] - 3'd1 && vc_lo_s
                       || trial_count == TRIAL_CYCLES[8:0] - 9'd1;

    // IDLE with acquisition under way follows a lost reference
    assign resumed = acquiring && !band_override;

    always_comb begin
        state_next          = state;
        band_next           = band;
        trial_count_next    = trial_count;
        vc_lo_count_next    = vc_lo_count;
        clean_count_next    = clean_count;
        loss_count_next     = loss_count;
        harmonic_count_next = harmonic_count;
        lock_cycles_next    = lock_cycles;
        fail_code_next      = fail_code;
        retry_next          = retry;
        out_of_window_next  = out_of_window;
        harmonic_event_next = harmonic_event;
        acquiring_next      = acquiring;

        if (!enable) begin
            state_next     = IDLE;
            fail_code_next = FAIL_NONE;
            retry_next     = 1'b0;
            acquiring_next = 1'b0;
        end else begin
            if (state == PRESET || state == RELEASE || state == TRACK)
                trial_count_next = trial_count + 9'd1;
            if (lock_cycles != '1 && state != LOCKED && state != FAILED)
                lock_cycles_next = lock_cycles + 12'd1;

            case (state)
                IDLE: begin
                    state_next       = PRESET;
                    band_next        = resumed ? band : first_band;
                    retry_next       = resumed;
                    trial_count_next = '0;
                    lock_cycles_next = '0;
                    acquiring_next   = 1'b1;
                    if (!acquiring) begin
                        out_of_window_next  = 1'b0;
                        harmonic_event_next = 1'b0;
                    end
                end

                PRESET:
                    if (trial_count == PRESET_CYCLES[8:0] - 9'd1) begin
                        state_next       = RELEASE;
                        trial_count_next = '0;
                    end

                RELEASE:
                    if (trial_count == RELEASE_CYCLES[8:0] - 9'd1) begin
                        state_next       = TRACK;
                        trial_count_next = '0;
                        vc_lo_count_next = '0;
                        clean_count_next = '0;
                    end

                TRACK: begin
                    vc_lo_count_next = vc_lo_s ? vc_lo_count + 3'd1 : 3'd0;
                    clean_count_next = clean ? clean_count + 6'd1 : 6'd0;

                    if (clean && clean_count == LOCK_CYCLES[5:0] - 6'd1) begin
                        state_next          = LOCKED;
                        retry_next          = 1'b0;
                        loss_count_next     = '0;
                        harmonic_count_next = '0;
                    end else if (band == first_band && !retry && vc_hi_s
                                 && trial_count == TOO_FAST_CYCLES[8:0] - 9'd1) begin
                        state_next     = FAILED;
                        fail_code_next = FAIL_TOO_FAST;
                    end else if (trial_failed) begin
                        trial_count_next = '0;
                        if (retry) begin
                            state_next = PRESET;
                            band_next  = first_band;
                            retry_next = 1'b0;
                        end else if (last_band) begin
                            state_next     = FAILED;
                            fail_code_next = FAIL_TOO_SLOW;
                        end else begin
                            state_next = PRESET;
                            band_next  = band + 2'd1;
                        end
                    end
                end

                LOCKED: begin
                    loss_count_next     = early_s || late_s ? loss_count + 6'd1 : 6'd0;
                    harmonic_count_next = harmonic ? harmonic_count + 4'd1 : 4'd0;
                    if (!in_window)
                        out_of_window_next = 1'b1;

                    // A lock to 2T or 3T shows no phase error, so the band it
                    // was found in is no guide and the search starts again.
                    if (harmonic && harmonic_count == HARMONIC_CYCLES[3:0] - 4'd1) begin
                        state_next          = PRESET;
                        band_next           = first_band;
                        trial_count_next    = '0;
                        lock_cycles_next    = '0;
                        retry_next          = 1'b0;
                        harmonic_event_next = 1'b1;
                    end else if ((early_s || late_s) && loss_count == LOSS_CYCLES[5:0] - 6'd1) begin
                        state_next       = PRESET;
                        trial_count_next = '0;
                        lock_cycles_next = '0;
                        retry_next       = fast_relock && !band_override;
                        if (!fast_relock)
                            band_next = first_band;
                    end
                end

                FAILED: ;

                default: state_next = IDLE;
            endcase
        end
    end

    // kept through a lost reference
    always_ff @(posedge t0 or negedge t0_rst_n) begin
        if (!t0_rst_n) begin
            band           <= 2'd0;
            out_of_window  <= 1'b0;
            harmonic_event <= 1'b0;
            acquiring      <= 1'b0;
        end else begin
            band           <= band_next;
            out_of_window  <= out_of_window_next;
            harmonic_event <= harmonic_event_next;
            acquiring      <= acquiring_next;
        end
    end

    // reset by a lost reference
    always_ff @(posedge t0 or negedge seq_rst_n) begin
        if (!seq_rst_n) begin
            state          <= IDLE;
            trial_count    <= '0;
            vc_lo_count    <= '0;
            clean_count    <= '0;
            loss_count     <= '0;
            harmonic_count <= '0;
            lock_cycles    <= '0;
            fail_code      <= FAIL_NONE;
            retry          <= 1'b0;
        end else begin
            state          <= state_next;
            trial_count    <= trial_count_next;
            vc_lo_count    <= vc_lo_count_next;
            clean_count    <= clean_count_next;
            loss_count     <= loss_count_next;
            harmonic_count <= harmonic_count_next;
            lock_cycles    <= lock_cycles_next;
            fail_code      <= fail_code_next;
            retry          <= retry_next;
        end
    end

    assign preset = state == IDLE || state == PRESET || state == FAILED;
    assign en     = state == TRACK || state == LOCKED;
    assign locked = state == LOCKED;
    assign fail   = fail_code;

    // ========================================================================= STATUS and LOCKTIME, t0 to pclk
    // Same handshake as CTRL in the other direction. Nothing is sent while t0
    // is stopped, so the registers then keep their last value.
    logic [7:0]  status_t0;
    logic [7:0]  locktime_t0;
    logic [15:0] report_send;
    logic [7:0]  status_pclk;
    logic [7:0]  locktime_pclk;
    logic        report_req, report_req_s, report_req_seen, report_ack_s;
    logic        report_new;

    assign status_t0   = {harmonic_event, out_of_window, band, 1'b0, fail_code, locked};
    assign locktime_t0 = lock_cycles[11:4];

    always_ff @(posedge t0 or negedge t0_rst_n) begin
        if (!t0_rst_n) begin
            report_send <= '0;
            report_req  <= 1'b0;
        end else if (report_ack_s == report_req) begin
            report_send <= {locktime_t0, status_t0};
            report_req  <= !report_req;
        end
    end

    dll_ctrl_sync u_report_req_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(report_req),      .q(report_req_s));
    dll_ctrl_sync u_report_ack_sync (.clk(t0),   .rst_n(t0_rst_n),   .d(report_req_seen), .q(report_ack_s));

    assign report_new = report_req_s != report_req_seen;

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            status_pclk     <= '0;
            locktime_pclk   <= '0;
            report_req_seen <= 1'b0;
        end else if (report_new) begin
            {locktime_pclk, status_pclk} <= report_send;
            report_req_seen <= report_req_s;
        end
    end

    // ========================================================================= reference monitor
    // Each report request is a heartbeat of t0. A handshake cannot alias as a
    // sampled toggle of t0 would when pclk is an exact fraction of the reference.
    logic [3:0] quiet_count;

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            quiet_count <= '0;
            ref_missing <= 1'b0;
        end else if (report_new) begin
            quiet_count <= '0;
            ref_missing <= 1'b0;
        end else if (quiet_count == REF_QUIET_CYCLES[3:0] - 4'd1) begin
            ref_missing <= 1'b1;
        end else begin
            quiet_count <= quiet_count + 4'd1;
        end
    end

    // ========================================================================= APB
    // Words 4 to 7 are unmapped and STATUS, LOCKTIME and ID are read-only:
    // such an access answers pslverr and changes nothing.
    logic       access, unmapped, write_error;
    logic [7:0] status_read;

    assign access      = psel && penable;
    assign unmapped    = paddr[4];
    assign write_error = unmapped || (pwrite && paddr != ADDR_CTRL);

    // The last report is stale while t0 is stopped. The sequencer is then
    // held in reset, so locked and fail read 0.
    assign status_read = ref_missing ? {status_pclk[7:4], 4'b1000} : status_pclk;

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n)
            ctrl_pclk <= CTRL_RESET;
        else if (access && pwrite && !write_error)
            ctrl_pclk <= pwdata[4:0];
    end

    always_comb begin
        prdata = 8'h00;
        if (psel && !pwrite && !unmapped)
            case (paddr)
                ADDR_CTRL:     prdata = {3'b000, ctrl_pclk};
                ADDR_STATUS:   prdata = status_read;
                ADDR_LOCKTIME: prdata = locktime_pclk;
                ADDR_ID:       prdata = ID_VALUE;
            endcase
    end

    assign pready  = 1'b1;
    assign pslverr = access && write_error;

endmodule

`default_nettype wire
