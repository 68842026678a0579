# div: the chain's operating point did not converge with divm in it

What failed: the divider bench's first deck stopped at the initial operating point (gmin and source
stepping failed, NaN in every node). The CML dividers alone, and divm alone, converged.

Cause: the TSPC flip-flops of tspc_div23 have dynamic nodes that float at DC (stage 1 with the
clock high and its pull-down off, and the held stage 3). divm alone converged only by source
stepping, and source stepping failed once the kit's HBTs were in the same deck.

Fix: the bench sets `.options rshunt=1e8` (100 Mohm from every node to ground; with a few fF on a
node that is 0.5 us, under 2 % droop on the longest TSPC hold, 8 ns). 1 Gohm converged at first and
failed again after a small change in cml2cmos, so the margin is the larger shunt. Any deck that
holds divm (the whole loop too) needs the same option or a DC path of its own.
