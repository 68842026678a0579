// Coedra logic bench: the logic and a self-checking host, as one d_cosim block.
//
// The host runs one case's program (chosen by the case pins) on hclk: register writes, reads
// checked against a mask, polls with a time-out in hclk cycles, holds (a field that must keep its
// value), checks of the logic's pins, marks for the analog side and one stimulus request. Between
// steps and after the program it polls STATUS, whose low byte is an output, so that the deck
// records when each flag rose. A read sets haddr and samples hrdata two cycles later, which suits
// a registered or a combinational hrdata.
// vlnggen reorders the ports of a top module, so there is one input and one output vector; in
// the d_cosim instance line the first node of each is its most significant bit.
module cosim_top (
    input  logic [10:0] pins_in,    // hclk hrst_n ref div up dn case[4:0]
    output logic [28:0] pins_out    // en preset run vsel[1:0] band[4:0] trim[4:0] m[1:0]
                                    // stim mark done fail status[7:0]
);
    logic hclk, hrst_n, ref_clk, div_clk, up, dn;
    logic [4:0] case_number;
    assign {hclk, hrst_n, ref_clk, div_clk, up, dn, case_number} = pins_in;

    // the logic
    logic        hwe;
    logic [3:0]  haddr;
    logic [15:0] hwdata, hrdata;
    logic        en, preset, run;
    logic [1:0]  vsel, m;
    logic [4:0]  band, trim;

    coedra_logic logic_0 (
        .hclk(hclk), .hrst_n(hrst_n), .hwe(hwe), .haddr(haddr), .hwdata(hwdata),
        .hrdata(hrdata), .ref_clk(ref_clk), .div_clk(div_clk), .up(up), .dn(dn), .en(en),
        .preset(preset), .run(run), .vsel(vsel), .band(band), .trim(trim), .m(m)
    );

    logic       stim_request, stim, mark, done, fail;
    logic [7:0] status_seen;
    assign pins_out = {en, preset, run, vsel, band, trim, m, stim, mark, done, fail, status_seen};

    // The stimulus acts on the analog side in the middle of ref's low phase (the deck delays it
    // 2 ns from ref's falling edge), where a stepped or stopped reference has no runt edge.
    always_ff @(negedge ref_clk or negedge hrst_n)
        if (!hrst_n) stim <= 1'b0;
        else         stim <= stim_request;

    // program steps
    typedef enum logic [3:0] {
        END, WRITE, CHECK, WAIT, HOLD, IDLE, MARK, STIM, PINS, SAVE, SAME, RELOCK
    } op_t;

    // registers
    localparam logic [3:0] CTRL = 4'h0, MSEL = 4'h1, BAND_OVR = 4'h2,
                           TARGET7 = 4'h7, STATUS = 4'h8, BAND = 4'h9, TRIM = 4'hA,
                           COUNT = 4'hB, KV = 4'hC;
    // STATUS fields
    localparam logic [15:0] LOCK = 16'h0001, LOST = 16'h0002, NOREF = 16'h0004,
                            SEARCHED = 16'h0008, NOFIT = 16'h0010, TIMEOUT = 16'h0020,
                            REFUSED = 16'h0040, KVFAIL = 16'h0080,
                            FLAGS = LOST | NOREF | NOFIT | TIMEOUT | REFUSED | KVFAIL;
    // the sequencer's state code of LOCKED
    localparam logic [3:0] S_LOCKED = 4'd6;
    // pins word of PINS: {m, vsel, run, preset, en}
    localparam logic [15:0] P_EN = 16'h01, P_PRESET = 16'h02, P_RUN = 16'h04;
    // hclk cycles (about 50 MHz)
    localparam int US = 50;

    op_t         op;
    logic [3:0]  addr;
    logic [15:0] mask, value;
    logic [15:0] cycles;
    string       what;

    // One case's program: step `step` of case `case_number`. Mask and value are those of the
    // read (or of the pins word); cycles is the time-out of WAIT and RELOCK, the length of HOLD
    // and IDLE. RELOCK is a WAIT that fails on a match read before the sequencer has left LOCKED
    // and come back to it.
    task automatic put(input op_t o, input logic [3:0] a, input logic [15:0] mk,
                       input logic [15:0] v, input logic [15:0] c, input string s);
        op = o; addr = a; mask = mk; value = v; cycles = c; what = s;
    endtask

    logic [5:0] step;

    always_comb begin
        put(END, 4'h0, 16'h0, 16'h0, 16'h0, "end");
        case (case_number)
        // 1..4 m4..m7: each M from enable, vctrl at 0 V at enable
        5'd1, 5'd2, 5'd3, 5'd4:
            case (step)
            0: put(WRITE, MSEL, 0, 16'd3 + 16'(case_number), 0, "write M");
            1: put(MARK, 0, 0, 0, 0, "enable");
            2: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            3: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            4: put(CHECK, STATUS, FLAGS | SEARCHED, SEARCHED, 0, "search done, no flag");
            5: put(CHECK, MSEL, 16'h7, 16'd3 + 16'(case_number), 0, "M kept");
            6: put(PINS, 0, 16'h7F, 16'(case_number - 1) << 5 | P_RUN | P_EN, 0,
                   "pins m, vsel 0, run, no preset, en");
            7: put(SAVE, BAND, 0, 0, 0, "band");
            8: put(SAVE, TRIM, 0, 0, 0, "trim");
            9: put(SAVE, COUNT, 0, 0, 0, "count");
            10: put(SAVE, KV, 0, 0, 0, "kv");
            11: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            default: ;
            endcase
        // 5, 6 band_bottom, band_top; 9, 10 kv_low, kv_high (a low loop-gain target for M = 7)
        5'd5, 5'd6, 5'd9, 5'd10:
            case (step)
            0: put(WRITE, TARGET7, 0, case_number == 5'd10 ? 16'd140 : 16'd317, 0,
                   "write TARGET7");
            1: put(MARK, 0, 0, 0, 0, "enable");
            2: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            3: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            4: put(CHECK, STATUS, FLAGS | SEARCHED, SEARCHED, 0, "search done, no flag");
            5: put(SAVE, BAND, 0, 0, 0, "band");
            6: put(SAVE, TRIM, 0, 0, 0, "trim");
            7: put(SAVE, COUNT, 0, 0, 0, "count");
            8: put(SAVE, KV, 0, 0, 0, "kv");
            9:
                case (case_number)
                5'd5:    put(CHECK, BAND, 16'h1F, 16'd0, 0, "band 0");
                5'd6:    put(CHECK, BAND, 16'h1F, 16'd31, 0, "band 31");
                5'd9:    put(CHECK, TRIM, 16'h1F, 16'd31, 0, "trim 31");
                default: put(CHECK, TRIM, 16'h1F, 16'd0, 0, "trim 0");
                endcase
            10: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            default: ;
            endcase
        // 7, 8 below_band0, above_band31: no band fits, nothing locks
        5'd7, 5'd8:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, NOFIT, NOFIT, 16'(10 * US), "no band fits within 10 us");
            3: put(SAVE, BAND, 0, 0, 0, "band");
            4: put(SAVE, COUNT, 0, 0, 0, "count");
            5: put(HOLD, STATUS, LOCK | NOFIT | KVFAIL | TIMEOUT, NOFIT, 16'(2 * US),
                   "no lock, no calibration, no time-out for 2 us");
            6: put(PINS, 0, P_RUN | P_PRESET | P_EN, P_PRESET | P_EN, 0, "preset held, run low");
            default: ;
            endcase
        // 11 kv_fail: the Kv count under its range, nothing locks
        5'd11:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, KVFAIL, KVFAIL, 16'(12 * US), "Kv calibration failed within 12 us");
            3: put(SAVE, KV, 0, 0, 0, "kv");
            4: put(HOLD, STATUS, LOCK | NOFIT | KVFAIL | TIMEOUT, KVFAIL, 16'(2 * US),
                   "no lock for 2 us");
            5: put(PINS, 0, P_RUN | P_PRESET | P_EN, P_PRESET | P_EN, 0, "preset held, run low");
            default: ;
            endcase
        // 12 offset_sweep, 13 ref_step: lock kept while the stimulus moves the edge;
        // 21 ref_return: reference stopped in lock, back with enable still high
        5'd12, 5'd13, 5'd21:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(US / 2), "lock held 0.5 us");
            4: put(MARK, 0, 0, 0, 0, "stimulus");
            5: put(STIM, 0, 0, 0, 0, "stimulus");
            6:
                if (case_number == 5'd21)
                    put(WAIT, STATUS, LOCK | NOREF, NOREF, 16'(1 * US),
                        "no reference set and lock clear within 1 us");
                else
                    put(HOLD, STATUS, LOCK | FLAGS, LOCK,
                        case_number == 5'd12 ? 16'(9 * US / 2) : 16'(2 * US),
                        "lock held through the stimulus");
            7:
                if (case_number == 5'd21)
                    put(RELOCK, STATUS, LOCK, LOCK, 16'(20 * US),
                        "no lock read before the sequencer is back in LOCKED, lock within 20 us");
            8:
                if (case_number == 5'd21)
                    put(CHECK, STATUS, LOST | NOREF | SEARCHED, LOST | SEARCHED, 0,
                        "reference back, loss of lock sticky, search done");
            default: ;
            endcase
        // 14 relock: a large jump of the oscillator's frequency, loss of lock and a new lock
        5'd14:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(SAVE, BAND, 0, 0, 0, "band before");
            5: put(MARK, 0, 0, 0, 0, "stimulus");
            6: put(STIM, 0, 0, 0, 0, "stimulus");
            7: put(WAIT, STATUS, LOCK | LOST, LOST, 16'(3 * US), "loss of lock within 3 us");
            8: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock again within 15 us");
            9: put(CHECK, STATUS, LOST | SEARCHED, LOST | SEARCHED, 0, "loss of lock sticky");
            10: put(SAVE, BAND, 0, 0, 0, "band after");
            11: put(WRITE, STATUS, 0, LOST, 0, "clear loss of lock");
            12: put(CHECK, STATUS, LOCK | FLAGS, LOCK, 0, "loss of lock cleared, lock kept");
            default: ;
            endcase
        // 15 ref_loss: reference stopped in lock
        5'd15:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(SAVE, BAND, 0, 0, 0, "band");
            5: put(SAVE, TRIM, 0, 0, 0, "trim");
            6: put(SAVE, KV, 0, 0, 0, "kv");
            7: put(SAVE, COUNT, 0, 0, 0, "count");
            8: put(MARK, 0, 0, 0, 0, "stimulus");
            9: put(STIM, 0, 0, 0, 0, "stimulus");
            10: put(WAIT, STATUS, LOCK | NOREF, NOREF, 16'(1 * US),
                    "no reference set and lock clear within 1 us");
            11: put(SAME, BAND, 0, 0, 0, "band readable");
            12: put(SAME, TRIM, 0, 0, 0, "trim readable");
            13: put(SAME, KV, 0, 0, 0, "kv readable");
            14: put(SAME, COUNT, 0, 0, 0, "count readable");
            15: put(WRITE, BAND_OVR, 0, 16'd5, 0, "write BAND_OVR");
            16: put(CHECK, BAND_OVR, 16'h1F, 16'd5, 0, "BAND_OVR written without ref");
            17: put(CHECK, MSEL, 16'h7, 16'd7, 0, "MSEL readable");
            18: put(HOLD, STATUS, LOCK | NOREF, NOREF, 16'(1 * US), "no lock without ref");
            default: ;
            endcase
        // 16 m_refused: a write of M = 3 in lock
        5'd16:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(SAVE, BAND, 0, 0, 0, "band");
            5: put(MARK, 0, 0, 0, 0, "write M = 3");
            6: put(WRITE, MSEL, 0, 16'd3, 0, "write M = 3");
            7: put(CHECK, STATUS, REFUSED, REFUSED, 0, "refused write flagged");
            8: put(CHECK, MSEL, 16'h7, 16'd7, 0, "M = 7 kept");
            9: put(WAIT, STATUS, LOCK, LOCK, 16'(US / 2), "lock within 0.5 us of the write");
            10: put(HOLD, STATUS, LOCK | REFUSED | LOST, LOCK | REFUSED, 16'(1 * US),
                    "lock held, flag sticky");
            11: put(SAME, BAND, 0, 0, 0, "band kept");
            12: put(PINS, 0, 16'h7F, 16'h3 << 5 | P_RUN | P_EN, 0, "pins m = 7, run");
            13: put(WRITE, STATUS, 0, REFUSED, 0, "clear refused");
            14: put(CHECK, STATUS, LOCK | FLAGS, LOCK, 0, "refused cleared, lock kept");
            default: ;
            endcase
        // 17 restart: a restart in lock, through the preset wait
        5'd17:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(SAVE, BAND, 0, 0, 0, "band");
            5: put(MARK, 0, 0, 0, 0, "restart");
            6: put(WRITE, CTRL, 0, 16'h3, 0, "restart");
            7: put(CHECK, STATUS, LOCK, 0, 0, "lock clear after restart");
            8: put(CHECK, CTRL, 16'h7, 16'h1, 0, "restart reads 0");
            9: put(IDLE, 0, 0, 0, 16'd10, "wait");
            10: put(PINS, 0, P_RUN | P_PRESET | P_EN, P_PRESET | P_EN, 0, "preset, run low");
            11: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock again within 15 us");
            12: put(CHECK, STATUS, FLAGS, 0, 0, "no flag");
            13: put(SAME, BAND, 0, 0, 0, "same band");
            default: ;
            endcase
        // 18 lock_poll: lock read right after a write of M
        5'd18:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(SAVE, BAND, 0, 0, 0, "band at M = 7");
            5: put(MARK, 0, 0, 0, 0, "write M = 6");
            6: put(WRITE, MSEL, 0, 16'd6, 0, "write M = 6");
            7: put(CHECK, STATUS, LOCK, 0, 0, "lock clear at the first read after the write");
            8: put(CHECK, MSEL, 16'h7, 16'd6, 0, "M = 6");
            9: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock at M = 6 within 15 us");
            10: put(CHECK, STATUS, FLAGS, 0, 0, "no flag");
            11: put(PINS, 0, 16'h7F, 16'h2 << 5 | P_RUN | P_EN, 0, "pins m = 6, run");
            12: put(SAVE, BAND, 0, 0, 0, "band at M = 6");
            default: ;
            endcase
        // 19 disable_noref: reference stopped in lock, then a disable
        5'd19:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, LOCK, LOCK, 16'(15 * US), "lock within 15 us of enable");
            3: put(HOLD, STATUS, LOCK | FLAGS, LOCK, 16'(1 * US), "lock held 1 us");
            4: put(MARK, 0, 0, 0, 0, "stimulus");
            5: put(STIM, 0, 0, 0, 0, "stimulus");
            6: put(WAIT, STATUS, LOCK | NOREF, NOREF, 16'(1 * US), "no reference within 1 us");
            7: put(MARK, 0, 0, 0, 0, "disable");
            8: put(WRITE, CTRL, 0, 16'h0, 0, "disable");
            9: put(IDLE, 0, 0, 0, 16'd2, "wait");
            10: put(PINS, 0, P_RUN | P_PRESET | P_EN, P_PRESET, 0,
                    "en and run low, preset high without ref");
            11: put(CHECK, STATUS, LOCK, 0, 0, "no lock");
            12: put(HOLD, STATUS, LOCK, 0, 16'(1 * US), "no lock while disabled");
            13: put(PINS, 0, P_RUN | P_PRESET | P_EN, P_PRESET, 0, "still off");
            default: ;
            endcase
        // 20 enable_noref: an enable with no reference at all
        5'd20:
            case (step)
            0: put(MARK, 0, 0, 0, 0, "enable");
            1: put(WRITE, CTRL, 0, 16'h1, 0, "enable");
            2: put(WAIT, STATUS, NOREF, NOREF, 16'd300, "no reference within 300 hclk cycles");
            3: put(CHECK, STATUS, LOCK, 0, 0, "no lock");
            4: put(PINS, 0, P_RUN | P_EN, 0, 0, "run and en low");
            5: put(CHECK, CTRL, 16'h1, 16'h1, 0, "CTRL readable");
            6: put(HOLD, STATUS, LOCK | NOREF, NOREF, 16'(1 * US), "no reference held");
            default: ;
            endcase
        default:
            if (step == 0) put(CHECK, STATUS, 16'hFFFF, 16'hDEAD, 0, "a case number with no program");
        endcase
    end

    // host
    typedef enum logic [2:0] { FETCH, READ, POLL, IDLING, FINISHED } phase_t;
    phase_t      phase;
    logic [1:0]  settle;           // cycles since haddr was set
    logic [15:0] count;
    logic [15:0] saved [16];
    logic [7:0]  failures;
    logic [6:0]  pins;
    logic        seq_locked, seq_left, seq_back, early_read;
    assign pins = {m, vsel, run, preset, en};

    // the sequencer's own state, for RELOCK
    assign seq_locked = logic_0.state_code == S_LOCKED;
    assign seq_back   = seq_left && seq_locked;

    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            phase <= FETCH; step <= 0; settle <= 0; count <= 0;
            hwe <= 1'b0; haddr <= STATUS; hwdata <= 16'h0;
            stim_request <= 1'b0; mark <= 1'b0; done <= 1'b0; fail <= 1'b0;
            status_seen <= 8'h0; failures <= 0;
            seq_left <= 1'b0; early_read <= 1'b0;
            for (int i = 0; i < 16; i++) saved[i] <= 16'h0;
        end else begin
            hwe <= 1'b0;
            if (settle != 2'd3) settle <= settle + 2'd1;
            // every settled read of STATUS updates its outputs
            if (haddr == STATUS && !hwe && settle >= 2'd2) status_seen <= hrdata[7:0];
            case (phase)
            FETCH:
                case (op)
                END: begin
                    done <= 1'b1;
                    if (failures == 0) $display("PASS case %0d", case_number);
                    else $display("FAIL case %0d: %0d checks failed", case_number, failures);
                    haddr <= STATUS; settle <= 0;
                    phase <= FINISHED;
                end
                WRITE: begin
                    hwe <= 1'b1; haddr <= addr; hwdata <= value; settle <= 0;
                    step <= step + 1;
                end
                MARK: begin mark <= ~mark; step <= step + 1; end
                STIM: begin stim_request <= 1'b1; step <= step + 1; end
                PINS: begin
                    if ((16'(pins) & mask) != value) begin
                        $display("FAIL case %0d step %0d (%s): pins 0x%02h under mask 0x%02h, expected 0x%02h",
                                 case_number, step, what, pins, mask, value);
                        fail <= 1'b1; failures <= failures + 1;
                    end
                    step <= step + 1;
                end
                IDLE: begin
                    count <= cycles; haddr <= STATUS; settle <= 0; phase <= IDLING;
                end
                default: begin   // CHECK, WAIT, HOLD, SAVE, SAME, RELOCK
                    haddr <= addr; settle <= 0; count <= cycles;
                    seq_left <= 1'b0; early_read <= 1'b0;
                    phase <= (op == WAIT || op == HOLD || op == RELOCK) ? POLL : READ;
                end
                endcase
            READ:
                if (settle == 2'd2) begin
                    case (op)
                    CHECK:
                        if ((hrdata & mask) != value) begin
                            $display("FAIL case %0d step %0d (%s): reg 0x%01h = 0x%04h under mask 0x%04h, expected 0x%04h",
                                     case_number, step, what, addr, hrdata, mask, value);
                            fail <= 1'b1; failures <= failures + 1;
                        end
                    SAVE: begin
                        saved[addr] <= hrdata;
                        $display("INFO case %0d step %0d (%s): reg 0x%01h = 0x%04h",
                                 case_number, step, what, addr, hrdata);
                    end
                    SAME:
                        if (hrdata != saved[addr]) begin
                            $display("FAIL case %0d step %0d (%s): reg 0x%01h = 0x%04h, was 0x%04h",
                                     case_number, step, what, addr, hrdata, saved[addr]);
                            fail <= 1'b1; failures <= failures + 1;
                        end
                    default: ;
                    endcase
                    step <= step + 1; phase <= FETCH;
                end
            POLL: begin
                if (!seq_locked) seq_left <= 1'b1;
                if (settle >= 2'd2) begin
                    if (op == RELOCK && (hrdata & mask) == value && !seq_back) begin
                        // the first early read fails the step; the wait goes on to the relock
                        if (!early_read) begin
                            $display("FAIL case %0d step %0d (%s): reg 0x%01h = 0x%04h under mask 0x%04h with the sequencer in state %0d, %0d cycles before the end",
                                     case_number, step, what, addr, hrdata, mask, logic_0.state_code, count);
                            fail <= 1'b1; failures <= failures + 1;
                        end
                        early_read <= 1'b1;
                        if (count == 0) begin step <= step + 1; phase <= FETCH; end
                        else count <= count - 1;
                    end else if ((op == WAIT || op == RELOCK) && (hrdata & mask) == value) begin
                        step <= step + 1; phase <= FETCH;
                    end else if (op == HOLD && (hrdata & mask) != value) begin
                        $display("FAIL case %0d step %0d (%s): reg 0x%01h = 0x%04h under mask 0x%04h, expected 0x%04h, %0d cycles before the end",
                                 case_number, step, what, addr, hrdata, mask, value, count);
                        fail <= 1'b1; failures <= failures + 1;
                        step <= step + 1; phase <= FETCH;
                    end else if (count == 0) begin
                        if (op == WAIT || op == RELOCK) begin
                            $display("FAIL case %0d step %0d (%s): timed out, reg 0x%01h = 0x%04h under mask 0x%04h, expected 0x%04h",
                                     case_number, step, what, addr, hrdata, mask, value);
                            fail <= 1'b1; failures <= failures + 1;
                        end
                        step <= step + 1; phase <= FETCH;
                    end else count <= count - 1;
                end
            end
            IDLING:
                if (count == 0) begin step <= step + 1; phase <= FETCH; end
                else count <= count - 1;
            FINISHED: ;
            default: ;
            endcase
        end
endmodule
