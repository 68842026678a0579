# Model detector: the cell's reset is faster than its clock

What failed: the detector's delays fitted from the transistor cell in lock at tt give up rising
250 ps after ref and a 209 ps pulse, so pfd_x's trst (pulse width less tck) would be -41 ps.
pfd_x clears each flip-flop tck after its reset, and a negative trst makes the reset gate's delay
negative (the step bench's fit gave -37 ps at tt and -86 ps at ss_hot).

Cause: in the cell the clock reaches the flip-flop through two input inverters and the TSPC
stages, while the reset acts on the flip-flop's last stage through one gate and the rppd. pfd_x
has one delay for both paths.

Fix: where the width is under tck plus a gate, the model bench holds trst at a gate and 1 ps and
sets tck so that the pulses end where the cell's do (219 ps and 21 ps at tt). The phases start
from that end, so the loop's timing holds; up rises 31 ps early and the pulse is 31 ps wider than
the cell's at tt, which moves no charge in the model at equal widths.
