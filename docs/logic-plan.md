# Coedra logic: the plan it is to be built to (not built yet)

The SystemVerilog logic (rtl/, one module a file: regs, seq, band_search, kv_cal, icp_trim,
lock_detect, ref_monitor, top) is not built yet. This page holds the rules that reviews have
added to the architecture's plan (section 5, logic) so that the logic is built to them; each rule's
case stands on signoff/pending until a test shows it.

- Sequencer: off; bias wait (128 reference cycles) with preset on and pump and FVC disabled; band
  search; Kv calibration; acquire; locked. Loss of lock, loss of reference, or a write of M while
  enabled restarts from search; no band fits, or no lock within 12 us, ends in a flagged failure.
- Restart through the preset wait (a second review's case 2): every restart (loss of lock, loss of
  reference, a write of M) enters search only through a preset wait as long as the preset buffer's
  specified settling from 0 V to vmid (1 us, the bias wait's length), never straight into the
  8-cycle settling of the first count, because the control node may have leaked towards 0 V while
  the reference was away. Each change of vsel (Kv calibration's vlo and vhi) is followed by the same
  wait, unless bias_gen's buffer is specified and shown by the preset bench to settle a 0.4 V step
  within the calibration's allowance (the bench prints `step_settle_ns`: 289..594 ns over the three
  corners in the first cut, so the wait stays).
- The band register holds band 0 until vcc is up (the oscillator's bank bottom plates follow the
  outputs up while vcc ramps with a bit set; oscillator notes).
- Band search, Kv calibration, lock detector and reference monitor: as in the architecture
  section 5 and design-review findings DR-2, DR-5, DR-7 and DR-8.
