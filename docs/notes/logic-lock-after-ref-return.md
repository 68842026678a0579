# logic: lock read 1 just after the reference returned

What failed: the reference stopped while locked and came back with enable still set. STATUS read
lock 1 for a few hclk cycles although the sequencer had already gone to WAIT and was about to search
again. In the logic bench's ref_return case (hclk about 50 MHz) the host read 0x0609 with the
sequencer in WAIT, and the loop relocked 12 us later.

Cause: while the reference is away the ref domain is frozen and STATUS masks lock with no reference.
The monitor clears no reference a few divided edges after the reference returns, before the ref
domain has acted on the loss. The host then showed its copy of the last snapshot, which was taken
before the loss, and the first snapshots taken on the return still read LOCKED.

Fix: regs.sv keeps host lock clear from no reference until a snapshot arrives whose lock bit is 0.
A sequencer that was running always passes through WAIT when the reference returns, so such a
snapshot follows within a few cycles. The ref_return case reads STATUS on every hclk cycle from the
stop to the relock and fails on lock read before the sequencer is back in LOCKED.
