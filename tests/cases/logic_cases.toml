# The logic bench's cases (benches/logic.py): the nominal model, a typical set typed by hand, and
# each case's changes to it and its longest run. A run ends earlier, once the host has ended its
# program. The host's programs are in the logic bench's wrapper (one a case number); the stimulus
# of each case is in the model loop's library.

# Nominal model, SI units (architecture, section 6; delays from the model's parameter file)
[model]
vdd = 1.2
# bank law: band 23 at 3.5 GHz at vmid, about 4.4 % a band (1.30 to 4.94 GHz)
bank_a = 202.5e-12
bank_b = 7.67e-12
bank_c = 0.342e-12
kr1 = 0.27
kr2 = 0.0
# pump: 10 uA + 4 uA x trim; FVC source icp / 50
icp0 = 10e-6
icp_w0 = 4e-6
icp_w1 = 8e-6
icp_w2 = 16e-6
icp_w3 = 32e-6
icp_w4 = 64e-6
fvc_ratio = 50.0
tpi = 2e-9
fvc_serr = 0.0
# filter
cs = 2e-12
ch = 2e-12
cf = 2.1e-12
cc = 150e-12
ron = 300.0
# preset levels and the buffer's output resistance
vmid = 0.6
vlo = 0.4
vhi = 0.8
rvpre = 1000.0
# detector and dlf_phase
pfd_tck = 188e-12
pfd_trst = 151e-12
ph_tff = 150e-12
ph_ts = 167e-12
ph_tpt = 1111e-12
ph_tgap1 = 260e-12
ph_tp1 = 1448e-12
ph_tgap2 = 261e-12
ph_tp2 = 1462e-12
ph_tclr = 100e-12
# tuning current's start-up, fast-charged through the bias wait
start_d0 = 0.3
start_tau = 150e-9

# Cases. t_stop: longest run (s); bank_scale: every bank term times this; model: figures
# changed; target: the loop-gain target the host writes for M = 7 (checked in Python only).
[case.m4]
t_stop = 16.5e-6

[case.m5]
t_stop = 16.5e-6

[case.m6]
t_stop = 16.5e-6

[case.m7]
t_stop = 16.5e-6

# band 0 at 3.5 GHz at vmid
[case.band_bottom]
t_stop = 16.5e-6
bank_scale = 0.37157

# band 31 at 3.5 GHz at vmid
[case.band_top]
t_stop = 16.5e-6
bank_scale = 1.41093

# band 0 15 % above 3.5 GHz: no band fits
[case.below_band0]
t_stop = 12.5e-6
bank_scale = 0.32311

# band 31 15 % below 3.5 GHz: no band fits
[case.above_band31]
t_stop = 12.5e-6
bank_scale = 1.62257

# Kv count about 6: trim clamped at 31
[case.kv_low]
t_stop = 16.5e-6
model = { kr1 = 0.12 }

# Kv count about 56 with a target of 140: trim clamped at 0
[case.kv_high]
t_stop = 16.5e-6
model = { kr1 = 1.1 }
target = 140

# Kv count about 1: calibration fails
[case.kv_fail]
t_stop = 14.5e-6
model = { kr1 = 0.02 }

# leakage out of vs, one sine period of 4 us, about +/-150 ps of static offset at trim 20
[case.offset_sweep]
t_stop = 20.5e-6

[case.ref_step]
t_stop = 18e-6

# the oscillator 20 % faster: out of the band's reach, a new search
[case.relock]
t_stop = 33.5e-6

[case.ref_loss]
t_stop = 17.5e-6

[case.m_refused]
t_stop = 17e-6

[case.restart]
t_stop = 30.5e-6

[case.lock_poll]
t_stop = 30.5e-6

[case.disable_noref]
t_stop = 17.5e-6

[case.enable_noref]
t_stop = 7.5e-6

# the reference stopped 3 us in lock, then back with enable still high
[case.ref_return]
t_stop = 33.5e-6
