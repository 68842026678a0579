# logic: lock in 12 us against the 9.8 us budget

What failed: the logic bench locks each M in 12.0 to 12.7 us from enable (LOGIC_JOBS=2 python3
benches/logic.py at commit 8c441ac), and the model bench in 12.65 to 12.76 us at three corners
(python3 benches/model.py at commit e4412bb), against the 9.8 us of the lock-time budget
(architecture, section 5). The row's 15 us is met with 2.2 us to spare.

Cause: the budget gave the Kv calibration 2.3 us and the servo wait 0.5 us, before the restart
rule (the second reading's case 2) put a preset wait as long as the vpre buffer's settling before
every count that follows a change of vsel. That wait is 128 cycles (1.02 us; the buffer settles
in 902 ns at ss_hot, preset bench). The calibration pays it twice (vlo, vhi: 4.1 us with its two
128-cycle counts) and the return to vmid once more before the servo's 64 cycles (1.5 us).

Fix: none taken; the waits are what case 2 and R-11 ask for. A faster vpre buffer, with
PRESET_WAIT lowered to its settling, is the lever if the margin is needed.
