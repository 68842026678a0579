# dlf: proportional step below Q/(Cs+Ch)

What failed (open): a 75 uA x 100 ps packet onto vs gives a step on vctrl after pt of 1.051 mV at tt
against Q/(Cs+Ch) = 1.25 mV (ratio 0.84), 0.93 at ff_cold and 0.69 at ss_hot (preset bench).

Cause: about 0.5 pF of switch parasitics on each of vs and vctrl (junctions, overlaps and the
dummies' channels of the wide transmission gates), seen as the vs step right after the packet
(2.14 mV, 3.5 pF). At ss_hot add wcs cmim (+10%) and a pt switch not settled in 1.5 ns with the
slow gate edges that the glitch fix needs (about 10% left).

Fix to come: shrink Cs and Ch cmim so that each node totals 3 pF once the pump's and the FVC's
output capacitance on vs are known; a faster pt driver at ss_hot only if the spur allows (or a pt
phase of 2 ns). The loop model should take the measured step, not the plan's.
