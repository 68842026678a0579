# The project's own limits on the block benches: the design-review findings and the architecture's
# budgets (architecture section 2 unless noted), each judged at every corner listed. A bench prints
# "figure = number"; every value printed under a checked name is judged. Written by hand.


# DR-1: the divider chain divides at 1.25x the fastest band at vctrl = vdd, and at the slow rate.
[bench.divider]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "div2a_ok", min = 1 }, { figure = "div2b_ok", min = 1 }, { figure = "c2c_ok", min = 1 },
  { figure = "divm7_ok", min = 1 }, { figure = "divm6_ok", min = 1 }, { figure = "divm5_ok", min = 1 },
  { figure = "divm4_ok", min = 1 },                        # every M on the fastest band, both temperature ends
  { figure = "duty_pct", min = 45, max = 55 },            # cml2cmos duty 50 +/- 5 %
  { figure = "vce_max_v", max = 1.6 },                    # npn13G2 limit (R-8)
]

[bench.outbuf]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "swing_mv", min = 300 }, { figure = "rise_ps", max = 50 }, { figure = "fall_ps", max = 50 },
  { figure = "vce_max_v", max = 1.6 },                    # npn13G2 limit (R-8)
]

[bench.pfd]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "up_w_ps", min = 150, max = 300 }, { figure = "dn_w_ps", min = 150, max = 300 },  # R-14: no dead zone, short reset
  { figure = "mismatch_ps", min = -5, max = 5 },          # R-14: up and dn widths equal in lock
  { figure = "en_hold_ok", min = 1 },                     # DR-6: en low holds up and dn off
  { figure = "ref_rx_delay_ps", max = 150 },
]

# DR-9: the phases in order, non-overlapping, inside the cycle, pt never while up or dn is high.
[bench.dlf_phase]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "order_ok", min = 1 }, { figure = "overlap_updn_ok", min = 1 },
  { figure = "p2_end_ns", max = 8 },
]

[bench.dr9_phases]
corners = ["tt"]
check = [ { figure = "max_edge_diff_ps", max = 100 } ]    # DR-9: model and transistor phases agree

[bench.cp]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "mismatch_pct", min = -1.5, max = 1.5 },     # R-14: systematic up/dn over vs = 0.2..0.8 vdd
  { figure = "icp_over_ifvc", min = 47.5, max = 52.5 },   # ifvc = Icp/50, within 5 %
  { figure = "servo_pm_deg", min = 45 },                  # replica servo margin at every vs and code
  { figure = "mismatch_sigma_pct", max = 2, corners = ["tt"] },  # R-2: random up/dn, 30 seeded samples
  { figure = "mismatch_sigma_pct_vs20", max = 2, corners = ["tt"] },  # the same at vs = 0.2 vdd
  { figure = "mismatch_sigma_pct_vs80", max = 2, corners = ["tt"] },  # and at 0.8 vdd
  { figure = "dummy_pm_deg", min = 45 },                  # R-17: dummy-node buffer, every vs, code and state
  { figure = "gate_pm_deg", min = 45 },                   # R-17: up source's gate, up on into Cs
  { figure = "charge_swing_fc", max = 1 },                # R-17: charge a cycle over 20 detector cycles
  { figure = "pair_q_dev_fc", max = 0.5 },                # R-21: pulse pair at 0.2 and 0.8 vdd against 0.5
]

# DR-3: with the servo, the FVC balances at fref within the 5 ps static-phase share of the
# architecture's budget: (1/50) Tref x error <= 5 ps, so error <= 3.1 %.
# R-1, R-11: with run low the servo recovers from either rail within the bias wait (128 cycles,
# the first chance it has after enable; search and calibration follow before any release), from the
# trim step and from vpre's step from vhi back to vmid after Kv calibration (vs -0.2 V) within the
# sequencer's 64-cycle servo wait (architecture, section 5), and the main path
# sources or sinks at
# most 0.2 nA into vs: 0.02 ps of static phase (Ileak Tref / Icp), against about 0.09 nA of the
# main pair's off-state leakage at 105 C and 1.5 uA for an ungated source.
[bench.fvc]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "balance_mhz_servo", min = 121.1, max = 128.9 },
  { figure = "recover_low_ns", max = 1024 }, { figure = "recover_high_ns", max = 1024 },
  { figure = "recover_trim_ns", max = 512 }, { figure = "recover_vsel_ns", max = 512 },
  { figure = "run_off_leak_fa", min = -200000, max = 200000 },
  { figure = "servo_pm_deg", min = 45 },                  # replica servo margin at vs 0.2, 0.5 and 0.8 vdd
]

# R-2: the FVC's main-to-replica mismatch, 30 seeded samples at tt; 2 % of Tref/50 random
# (1 sigma) and 2 ps systematic (1.25 %), architecture section 7; at mid range and at vs of 0.2
# and 0.8 vdd, the lock range's ends
[bench.fvc_mismatch]
corners = ["tt"]
check = [
  { figure = "mismatch_sigma_pct", max = 2 }, { figure = "mismatch_mean_pct", min = -1.25, max = 1.25 },
  { figure = "mismatch_sigma_pct_vs20", max = 2 }, { figure = "mismatch_mean_pct_vs20", min = -1.25, max = 1.25 },
  { figure = "mismatch_sigma_pct_vs80", max = 2 }, { figure = "mismatch_mean_pct_vs80", min = -1.25, max = 1.25 },
]

# DR-6: 104 pF from 0 V to within 5 mV of vmid in 1 us; switch leakage at the corner.
[bench.preset]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "preset_err_mv", max = 5 }, { figure = "preset_settle_ns", max = 1000 },
  { figure = "leak_na", max = 10 },
]

[bench.bias]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "icp_ref_ua", min = 9.25, max = 10.75 },     # icp_ref spread at most 15 % over corners
  { figure = "vmid_err_mv", min = -10, max = 10 },
  { figure = "power_mw", max = 1.5 },
  { figure = "vce_max_v", max = 1.6 },                    # R-8: npn13G2 limit, enabled
  { figure = "vce_start_max_v", max = 1.6 },              # R-8: through the start-up after enable
  { figure = "vce_off_max_v", max = 1.6 },                # R-8: with en low
]


# R-4, R-10 and R-20: the tuning path's frequency noise at the 3.5 GHz band, and the tune current's
# and the ring's tails' start-up, first and after a disable
[bench.vco_noise]
corners = ["tt", "ss_hot", "ff_cold"]
check = [
  { figure = "fnoise_hz_1mhz", max = 30 },                # tuning path's budget (architecture, section 7)
  { figure = "fnoise_hz_10mhz", max = 30 },
  { figure = "fnoise_hz_50mhz", max = 30 },
  { figure = "ictl_settle_err_pct", min = -1, max = 1 },  # within 1 % at the band search's first count
  { figure = "fnoise_ring_bias_hz_1mhz", max = 30 },      # ring's fixed tail bias (architecture, section 7; R-15)
  { figure = "fnoise_ring_bias_hz_10mhz", max = 30 },
  { figure = "fnoise_ring_bias_hz_50mhz", max = 30 },
  { figure = "ring_main_settle_err_pct", min = -1, max = 1 },   # the tails within 1 % at the first count
  { figure = "ring_latch_settle_err_pct", min = -1, max = 1 },
  { figure = "tune_err_pct_reen2us", min = -1, max = 1 },       # R-20: the same after a 2 us disable
  { figure = "tail_err_pct_reen2us", min = -1, max = 1 },
  { figure = "latch_err_pct_reen2us", min = -1, max = 1 },
  { figure = "tune_err_pct_reen20us", min = -1, max = 1 },      # R-20: and after a 20 us disable
  { figure = "tail_err_pct_reen20us", min = -1, max = 1 },
  { figure = "latch_err_pct_reen20us", min = -1, max = 1 },
]

# The behavioural loop locks at 3.5 GHz at tt, M = 7.
[bench.model_loop]
corners = ["tt"]
check = [ { figure = "locked", min = 1 }, { figure = "lock_offset_ps", min = -100, max = 100 } ]

# Own checks on figures that the signoff benches print beside their rows, judged by
# tools/ci_report.py at every run of the bench. A figure ending in * covers every name it starts.
[signoff.tuning]
check = [
  { figure = "drift_vc_*", min = 20, max = 80 },   # band chosen at one temperature end holds at the other
  { figure = "bank_vmax_v", max = 1.32 },          # thin oxide across any two terminals, supply ramp (R-5)
  { figure = "bank_plate_max_v", max = 1.32 },     # the bank plates alone through the supply ramp (R-5)
  { figure = "vce_max_v", max = 1.6 },             # npn13G2 limit, running oscillators (R-8)
  { figure = "vce_ramp_max_v", max = 1.6 },        # npn13G2 limit through the supply ramp (R-8)
  { figure = "vce_max_en_low_v", max = 1.6 },      # npn13G2 limit, vcc up and en low (R-16)
  { figure = "clk_swing_mv", min = 300 },          # ring-driven outbuf, worse side (R-6)
  { figure = "clk_rise_ps", max = 50 }, { figure = "clk_fall_ps", max = 50 },
]

# R-7: the tuning bench's frequency at the loop's held band and voltage, against the loop's own
[signoff.cycles]
check = [ { figure = "tuning_vs_loop_pct", min = -1, max = 1 } ]

# R-6: the output clock of the locked loop, outbuf driven by the ring
[signoff.power]
check = [ { figure = "clk_swing_mv", min = 300 } ]
