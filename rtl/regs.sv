// Host registers and their crossings to and from the reference domain.
// Settings reach the reference domain as one word through a toggle handshake, and writes made
// during a transfer leave the word dirty for the next one. The reference domain answers with a
// status snapshot through a second handshake, which carries the acknowledgement of the last
// transfer, so the registers read without the reference and host-visible lock stays clear from a
// write of M, enable or restart until the snapshot that answers it. No snapshot within 256 hclk
// cycles while enabled sets no reference. After no reference from the monitor, lock stays clear
// until a snapshot shows the sequencer out of lock, because the first snapshots taken when the
// reference returns still show the state from before the loss.
module regs (
    // host
    input  logic        hclk,
    input  logic        hrst_n,
    input  logic        hwe,
    input  logic [3:0]  haddr,
    input  logic [15:0] hwdata,
    output logic [15:0] hrdata,
    output logic        enable_host,

    // reference domain settings
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic        enable,
    output logic        start_request,
    output logic        restart_request,
    output logic        use_override,
    output logic [1:0]  m,
    output logic [4:0]  override_band,
    output logic [9:0]  preset_wait,
    output logic [9:0]  target,

    // reference domain status
    input  logic        locked,
    input  logic        loss_toggle,
    input  logic        searched,
    input  logic        no_fit,
    input  logic        timeout,
    input  logic        kv_fail,
    input  logic [3:0]  state_code,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [7:0]  count,
    input  logic [7:0]  kv,

    // divided-clock domain
    input  logic        no_reference_div
);
    localparam int SETTINGS = 31;
    localparam int STATUS   = 37;

    // ---------------------------------------------------------------- host domain
    logic        host_override, host_start, host_restart;
    logic [1:0]  host_m;
    logic [4:0]  host_band;
    logic [9:0]  host_wait;
    logic [9:0]  host_target [4];
    logic        refused, loss_sticky;
    logic        dirty, busy, transfer_toggle, lock_hold, lock_stale;
    logic [SETTINGS-1:0] transfer;
    logic [STATUS-1:0]   copy;
    logic        snapshot_seen, snapshot_toggle_host, no_reference_host;
    logic [7:0]  watchdog;
    logic        no_answer;

    logic        write_ctrl, write_msel, m_valid, write_setting, start_transfer, hold_now;
    logic        enable_change, restart_write, snapshot_arrives;

    // reference side
    logic                transfer_seen, transfer_sync, settings_ack;
    logic                snapshot_toggle_ref, snapshot_ack;
    logic [STATUS-1:0]   snapshot;
    logic                snapshot_loss, snapshot_lock;

    // snapshot fields as copied
    logic        copy_lock, copy_loss, copy_searched, copy_no_fit, copy_timeout, copy_kv_fail;
    logic        copy_ack;
    logic [3:0]  copy_state;
    logic [4:0]  copy_band, copy_trim;
    logic [7:0]  copy_count, copy_kv;
    assign {copy_ack, copy_lock, copy_loss, copy_searched, copy_no_fit, copy_timeout, copy_kv_fail,
            copy_state, copy_band, copy_trim, copy_count, copy_kv} = copy;
    assign snapshot_lock = snapshot[STATUS-2];
    assign snapshot_loss = snapshot[STATUS-3];

    // write decode
    assign write_ctrl     = hwe && haddr == 4'h0;
    assign write_msel     = hwe && haddr == 4'h1;
    assign m_valid        = hwdata >= 16'd4 && hwdata <= 16'd7;
    assign write_setting  = hwe && !haddr[3] && !(haddr == 4'h1 && !m_valid);
    assign enable_change  = write_ctrl && hwdata[0] != enable_host;
    assign restart_write  = write_ctrl && hwdata[1];
    assign hold_now       = enable_change || restart_write || (write_msel && m_valid);
    assign start_transfer = dirty && !busy;

    sync2 u_snapshot_sync (.clk(hclk), .rst_n(hrst_n), .d(snapshot_toggle_ref), .q(snapshot_toggle_host));
    sync2 u_no_reference (.clk(hclk), .rst_n(hrst_n), .d(no_reference_div), .q(no_reference_host));
    assign snapshot_arrives = snapshot_toggle_host != snapshot_seen;

    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            enable_host   <= 1'b0;
            host_override <= 1'b0;
            host_start    <= 1'b0;
            host_restart  <= 1'b0;
            host_m        <= 2'd3;
            host_band     <= '0;
            host_wait     <= 10'd128;
            for (int k = 0; k < 4; k++) host_target[k] <= 10'd317;
            refused       <= 1'b0;
            loss_sticky   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable_host   <= hwdata[0];
                host_override <= hwdata[2];
                if (hwdata[0] && !enable_host) host_start <= !host_start;
                if (hwdata[1])                 host_restart <= !host_restart;
            end
            if (write_msel && m_valid) begin
                host_m       <= hwdata[1:0];
                host_restart <= !host_restart;
            end
            if (hwe && haddr == 4'h2) host_band <= hwdata[4:0];
            if (hwe && haddr == 4'h3) host_wait <= hwdata[9:0];
            if (hwe && haddr[3:2] == 2'b01) host_target[haddr[1:0]] <= hwdata[9:0];

            // sticky status, write one to clear
            if (write_msel && !m_valid)                    refused <= 1'b1;
            else if (hwe && haddr == 4'h8 && hwdata[6])    refused <= 1'b0;
            if (snapshot_arrives && snapshot_loss != copy_loss) loss_sticky <= 1'b1;
            else if (hwe && haddr == 4'h8 && hwdata[1])    loss_sticky <= 1'b0;
        end

    // settings transfer and snapshot receipt

    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            dirty           <= 1'b0;
            busy            <= 1'b0;
            transfer_toggle <= 1'b0;
            transfer        <= {1'b0, 1'b0, 2'd3, 5'd0, 10'd128, 10'd317, 1'b0, 1'b0};
            lock_hold       <= 1'b0;
            lock_stale      <= 1'b0;
            snapshot_seen   <= 1'b0;
            copy            <= '0;
            watchdog        <= '0;
            no_answer       <= 1'b0;
        end else begin
            dirty <= (dirty && !start_transfer) || write_setting;
            if (start_transfer) begin
                transfer        <= {enable_host, host_override, host_m, host_band, host_wait,
                                    host_target[host_m], host_start, host_restart};
                transfer_toggle <= !transfer_toggle;
                busy            <= 1'b1;
            end else if (busy && copy_ack == transfer_toggle) begin
                busy <= 1'b0;
            end
            lock_hold <= hold_now || (lock_hold && (dirty || busy));

            // a lost reference
            if (no_reference_host)                       lock_stale <= 1'b1;
            else if (snapshot_arrives && !snapshot_lock) lock_stale <= 1'b0;

            if (snapshot_arrives) begin
                copy          <= snapshot;
                snapshot_seen <= snapshot_toggle_host;
            end

            // the reference must answer
            if (snapshot_arrives || !(enable_host || busy)) begin
                watchdog  <= '0;
                no_answer <= 1'b0;
            end else if (watchdog == 8'hff) begin
                no_answer <= 1'b1;
            end else begin
                watchdog <= watchdog + 8'd1;
            end
        end

    // read, combinational
    logic [15:0] status_word;
    assign status_word = {4'd0, copy_state, copy_kv_fail, refused, copy_timeout, copy_no_fit,
                          copy_searched, no_reference_host || no_answer, loss_sticky,
                          copy_lock && !lock_hold && !lock_stale && !no_reference_host &&
                          !no_answer};

    always_comb
        case (haddr)
            4'h0:    hrdata = {13'd0, host_override, 1'b0, enable_host};
            4'h1:    hrdata = {13'd0, 1'b1, host_m};
            4'h2:    hrdata = {11'd0, host_band};
            4'h3:    hrdata = {6'd0, host_wait};
            4'h4:    hrdata = {6'd0, host_target[0]};
            4'h5:    hrdata = {6'd0, host_target[1]};
            4'h6:    hrdata = {6'd0, host_target[2]};
            4'h7:    hrdata = {6'd0, host_target[3]};
            4'h8:    hrdata = status_word;
            4'h9:    hrdata = {11'd0, copy_band};
            4'hA:    hrdata = {11'd0, copy_trim};
            4'hB:    hrdata = {8'd0, copy_count};
            4'hC:    hrdata = {8'd0, copy_kv};
            default: hrdata = 16'd0;
        endcase

    // ---------------------------------------------------------------- reference domain
    sync2 u_transfer_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(transfer_toggle), .q(transfer_sync));
    sync2 u_ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(snapshot_seen), .q(snapshot_ack));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            transfer_seen <= 1'b0;
            {enable, use_override, m, override_band, preset_wait, target, start_request,
             restart_request} <= {1'b0, 1'b0, 2'd3, 5'd0, 10'd128, 10'd317, 1'b0, 1'b0};
            settings_ack        <= 1'b0;
            snapshot_toggle_ref <= 1'b0;
            snapshot            <= '0;
        end else begin
            // the word has held still since its toggle moved
            if (transfer_sync != transfer_seen) begin
                transfer_seen <= transfer_sync;
                {enable, use_override, m, override_band, preset_wait, target, start_request,
                 restart_request} <= transfer;
            end

            // acknowledged one cycle on, with the sequencer's answer to it
            settings_ack <= transfer_seen;

            if (snapshot_ack == snapshot_toggle_ref) begin
                snapshot            <= {settings_ack, locked, loss_toggle, searched, no_fit, timeout,
                                        kv_fail, state_code, band, trim, count, kv};
                snapshot_toggle_ref <= !snapshot_toggle_ref;
            end
        end
endmodule
