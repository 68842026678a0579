// Coedra control logic: registers on hclk, loop control on ref, edge counting on div

// The top's file keeps the block's place in the file list (top.sv) while the module carries the
// product's name, so Verilator's file-name rule is waived here alone.
/* verilator lint_off DECLFILENAME */
module coedra_logic (
/* verilator lint_on DECLFILENAME */
    input  logic        hclk,
    input  logic        hrst_n,
    input  logic        hwe,
    input  logic [3:0]  haddr,
    input  logic [15:0] hwdata,
    output logic [15:0] hrdata,
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        up,
    input  logic        dn,
    output logic        en,
    output logic        preset,
    output logic        run,
    output logic [1:0]  vsel,
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic [1:0]  m
);
    logic       ref_rst_n, div_rst_n, monitor_rst_n;
    logic       enable_host;
    logic       enable, start_request, restart_request, use_override;
    logic [4:0] override_band;
    logic [9:0] preset_wait, target;
    logic [8:0] edges;
    logic       no_reference_div, no_reference;
    logic       seq_en, seq_preset, seq_run;
    logic       search_go, search_clear, kv_go, trim_go;
    logic       search_done, no_fit, kv_done, kv_fail, trim_done, lock, loss;
    logic [3:0] state_code;
    logic       locked, loss_toggle, searched, no_fit_flag, kv_fail_flag, timeout_flag;
    logic [7:0] count, kv;

    // resets
    reset_sync u_ref_reset (.clk(ref_clk), .rst_n_in(hrst_n), .rst_n(ref_rst_n));
    reset_sync u_div_reset (.clk(div_clk), .rst_n_in(hrst_n), .rst_n(div_rst_n));

    regs u_regs (
        .hclk, .hrst_n, .hwe, .haddr, .hwdata, .hrdata, .enable_host,
        .ref_clk, .ref_rst_n, .enable, .start_request, .restart_request, .use_override, .m,
        .override_band, .preset_wait, .target,
        .locked, .loss_toggle, .searched, .no_fit(no_fit_flag), .timeout(timeout_flag),
        .kv_fail(kv_fail_flag), .state_code, .band, .trim, .count, .kv,
        .no_reference_div
    );

    // divided edges and the reference monitor
    edge_count u_edges (.div_clk, .div_rst_n, .ref_clk, .ref_rst_n, .edges);

    // The monitor is held in reset while disabled: with en low the divided clock stops, and a
    // stale no reference would outlive the reference's return.
    reset_sync u_monitor_reset (.clk(div_clk), .rst_n_in(hrst_n && enable_host),
                                .rst_n(monitor_rst_n));
    ref_monitor u_monitor (.ref_clk, .ref_rst_n, .div_clk, .div_rst_n(monitor_rst_n),
                           .no_reference(no_reference_div));
    sync2 u_no_reference (.clk(ref_clk), .rst_n(ref_rst_n), .d(no_reference_div), .q(no_reference));

    seq u_seq (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable, .start_request, .restart_request, .preset_wait,
        .no_reference, .search_done, .no_fit, .kv_done, .kv_fail, .trim_done, .lock, .loss,
        .en(seq_en), .preset(seq_preset), .run(seq_run), .search_go, .search_clear, .kv_go,
        .trim_go, .state_code, .locked, .loss_toggle, .searched, .no_fit_flag, .kv_fail_flag,
        .timeout_flag
    );

    band_search u_search (
        .clk(ref_clk), .rst_n(ref_rst_n), .go(search_go), .clear(search_clear), .use_override,
        .override_band, .edges, .band, .count, .done(search_done), .no_fit
    );

    kv_cal u_kv (
        .clk(ref_clk), .rst_n(ref_rst_n), .go(kv_go), .preset_wait, .edges, .vsel, .kv,
        .done(kv_done), .fail(kv_fail)
    );

    icp_trim u_trim (
        .clk(ref_clk), .rst_n(ref_rst_n), .go(trim_go), .target, .kv, .trim, .done(trim_done)
    );

    lock_detect u_lock (
        .clk(ref_clk), .rst_n(ref_rst_n), .active(seq_run), .edges, .up, .dn, .lock, .loss
    );

    // A disable acts at once, without the reference: the host's enable gates the analog pins.
    assign en     = seq_en && enable_host;
    assign run    = seq_run && enable_host;
    assign preset = seq_preset || !enable_host;
endmodule
